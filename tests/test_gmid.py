import math
import re
import stat

import numpy as np
import pytest
from scipy import constants

from badger_sizer import gmid, gmid_study, kit, spice
from conftest import ROOT

TABLES = ROOT / "build" / "gmid"
SMALL = gmid.Grid(lengths=(0.5, 0.75, 1.0), vgs_step=0.3, vds_step=0.6, vsb=(0.0, 0.4), noise_vgs_stride=2,
                  noise_vds=(0.6, 1.2), noise_decades=(1e6, 1e8))


@pytest.fixture(scope="module")
def tables():
    if not any(TABLES.glob("*.npz")):
        pytest.fail(f"{TABLES} holds no tables; run make sweep first")
    return gmid.Tables(TABLES)


# SECOND SIMULATION
# The points lie between grid points in L, VGS, VDS and VSB. The direct decks load the kit's whole
# corner section and measure the gate capacitance from the AC gate current, not from the model's
# charge derivatives.

POINTS = {
    "tt": (27.0, {"nfet": (0.42, 0.7375, 0.825, 0.3), "pfet": (0.42, 0.9375, 0.825, 0.3)}),
    "ss": (85.0, {"nfet": (0.6, 0.8125, 0.525, 0.25), "pfet": (0.6, 1.0125, 0.525, 0.25)}),
    "ff": (0.0, {"nfet": (1.2, 0.6625, 0.275, 0.1), "pfet": (1.2, 1.0625, 0.575, 0.1)}),
}
AC_HZ = 1e6


WIDTH = gmid.Grid().width
DIFFUSION = gmid.DIFFUSION_UM * WIDTH
PERIMETER = 2 * (WIDTH + gmid.DIFFUSION_UM)


def device_line(name, drain, gate, body, device, length):
    return (f"{name} {drain} {gate} 0 {body} sky130_fd_pr__{device}_01v8 l={length} w={WIDTH:g} nf=1 "
            f"ad={DIFFUSION:g} as={DIFFUSION:g} "
            f"pd={PERIMETER:g} ps={PERIMETER:g}")


def direct_deck(corner, temperature, points):
    lines = ["direct operating points", f".lib {kit.model_library()} {corner}", f".temp {temperature:g}"]
    prints = []
    for device, (length, vgs, vds, vsb) in points.items():
        sign = 1 if device == "nfet" else -1
        lines += [f"vd_{device} d_{device} 0 {sign * vds}",
                  f"vg_{device} g_{device} 0 {sign * vgs} ac 1",
                  f"vb_{device} b_{device} 0 {-sign * vsb}",
                  device_line(f"x_{device}", f"d_{device}", f"g_{device}", f"b_{device}", device, length)]
        device_name = f"@m.x_{device}.msky130_fd_pr__{device}_01v8"
        prints += [f"echo {device}_id = $&i(vd_{device})",
                   f"echo {device}_gm = $&{device_name}[gm]",
                   f"echo {device}_gds = $&{device_name}[gds]",
                   f"echo {device}_vdsat = $&{device_name}[vdsat]"]
    lines += [".control", "op", *prints, f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for device in points:
        lines += [f"let gate_{device} = imag(i(vg_{device}))", f"echo {device}_gate = $&gate_{device}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    folder = tmp_path_factory.mktemp("direct")
    figures = {}
    for corner, (temperature, points) in POINTS.items():
        figures[corner] = spice.run(direct_deck(corner, temperature, points), folder / corner, "direct",
                                    expect=[f"{device}_{name}" for device in points
                                            for name in ("id", "gm", "gds", "gate", "vdsat")])
    return figures


@pytest.mark.parametrize("corner", POINTS)
@pytest.mark.parametrize("device", gmid.DEVICES)
def test_lookup_against_direct_operating_point(tables, direct, corner, device):
    temperature, points = POINTS[corner]
    length, vgs, vds, vsb = points[device]
    figures = direct[corner]
    width = WIDTH
    simulated = {"id": abs(figures[f"{device}_id"]) / width, "gm": figures[f"{device}_gm"] / width,
                 "gds": figures[f"{device}_gds"] / width,
                 "cgg": abs(figures[f"{device}_gate"]) / (2 * math.pi * AC_HZ) / width}
    simulated["ft"] = simulated["gm"] / (2 * math.pi * simulated["cgg"])
    # vdsat belongs to the device and is not scaled by the width
    simulated["vdsat"] = figures[f"{device}_vdsat"]
    limits = {"id": 0.01, "gm": 0.01, "gds": 0.03, "cgg": 0.03, "ft": 0.03, "vdsat": 0.02}
    at = dict(l=length, vgs=vgs, vds=vds, vsb=vsb, corner=corner, temperature=temperature)
    errors = {name: tables.lookup(device, name, **at) / simulated[name] - 1 for name in limits}
    assert all(abs(errors[name]) <= limits[name] for name in limits), errors


BETWEEN = {13.5: {"nfet": (0.5, 0.75, 0.6, 0.2), "pfet": (0.5, 0.95, 0.6, 0.2)},
           56.0: {"nfet": (0.5, 0.75, 0.6, 0.2), "pfet": (0.5, 0.95, 0.6, 0.2)}}


@pytest.mark.parametrize("temperature", BETWEEN)
def test_lookup_between_swept_temperatures(tables, tmp_path, temperature):
    points = BETWEEN[temperature]
    figures = spice.run(direct_deck("tt", temperature, points), tmp_path, "between",
                        expect=[f"{device}_{name}" for device in points for name in ("id", "gm")])
    for device, (length, vgs, vds, vsb) in points.items():
        at = dict(l=length, vgs=vgs, vds=vds, vsb=vsb, corner="tt", temperature=temperature)
        assert tables.lookup(device, "id", **at) == pytest.approx(abs(figures[f"{device}_id"]) / WIDTH, rel=0.01)
        assert tables.lookup(device, "gm", **at) == pytest.approx(figures[f"{device}_gm"] / WIDTH, rel=0.01)


# The table's gds is the model's channel conductance. At the drain terminal the slope of the substrate
# current adds to it, most in weak inversion at high VDS, as at this point.
TERMINAL_POINT = (1.25, 0.85, 1.2, 0.0)    # pfet at ff, 0 C, on grid points


def test_gds_against_the_drain_terminal_conductance(tables, tmp_path):
    length, vgs, vds, vsb = TERMINAL_POINT
    deck = "\n".join([
        "drain terminal conductance", f".lib {kit.model_library()} ff", ".temp 0",
        f"vd d 0 {-vds} ac 1", f"vg g 0 {-vgs}", f"vb b 0 {vsb}",
        device_line("x1", "d", "g", "b", "pfet", length),
        ".control", "ac lin 1 1k 1k", "let conductance = real(i(vd))", "echo terminal = $&conductance",
        ".endc", ".end"]) + "\n"
    figures = spice.run(deck, tmp_path, "terminal", expect=["terminal"])
    table = tables.lookup("pfet", "gds", l=length, vgs=vgs, vds=vds, vsb=vsb, corner="ff", temperature=0.0)
    assert table == pytest.approx(abs(figures["terminal"]) / WIDTH, rel=0.03)


NOISE_POINT = (0.42, 0.775, 0.45, 0.3)    # L, VGS, VDS, VSB of the nfet, between noise grid points


def test_noise_factor_against_direct_noise_run(tables, tmp_path):
    length, vgs, vds, vsb = NOISE_POINT
    deck = "\n".join([
        "direct drain noise", f".lib {kit.model_library()} tt", ".temp 85",
        f"vd d 0 {vds}", f"vg g 0 {vgs} ac 1", f"vb b 0 {-vsb}",
        device_line("x1", "d", "g", "b", "nfet", length),
        # the drain current through vd, as a voltage across 1 ohm
        "hsense sense 0 vd 1",
        ".control", "op", "echo gm = $&@m.x1.msky130_fd_pr__nfet_01v8[gm]",
        "noise v(sense) vg lin 1 100meg 100meg", "setplot noise1", "echo density = $&onoise_spectrum",
        ".endc", ".end"]) + "\n"
    figures = spice.run(deck, tmp_path, "noise", expect=["gm", "density"])
    kelvin = 85 + constants.zero_Celsius
    direct_factor = figures["density"] ** 2 / (4 * constants.k * kelvin * figures["gm"])
    table = tables.lookup("nfet", "noise_factor", l=length, vgs=vgs, vds=vds, vsb=vsb, corner="tt",
                          temperature=85.0, frequency=1e8)
    assert abs(table / direct_factor - 1) <= 0.05, (table, direct_factor)


# REFUSALS

@pytest.mark.parametrize("change, message", [
    (dict(l=0.149), "L"), (dict(l=2.01), "L"), (dict(vds=1.801), "VDS"), (dict(vds=0.04), "VDS"),
    (dict(vgs=1.81), "VGS"), (dict(vsb=0.81), "VSB"), (dict(vsb=-0.01), "VSB"),
    (dict(temperature=85.5), "temperature"), (dict(temperature=-1.0), "temperature"),
    (dict(corner="sf"), "no table"),
])
def test_point_outside_the_grid_is_refused(tables, change, message):
    at = dict(l=0.5, vgs=0.8, vds=0.9, vsb=0.2, corner="tt", temperature=27.0)
    at.update(change)
    with pytest.raises(gmid.GmidError, match=message):
        tables.lookup("nfet", "id", **at)


def test_grid_edges_are_answered(tables):
    for at in (dict(l=0.15, vgs=1.8, vds=1.8, vsb=0.8, temperature=0.0),
               dict(l=2.0, vgs=0.0, vds=0.05, vsb=0.0, temperature=85.0)):
        assert tables.lookup("nfet", "id", corner="tt", **at) > 0


def test_gm_id_out_of_reach_is_refused(tables):
    with pytest.raises(gmid.GmidError, match="gm/ID 40"):
        tables.lookup("nfet", "vgs", l=0.5, gm_id=40.0, vds=0.9, vsb=0.0)
    with pytest.raises(gmid.GmidError, match="gm/ID 1"):
        tables.lookup("nfet", "vgs", l=0.5, gm_id=1.0, vds=0.9, vsb=0.0)


def test_noise_needs_a_swept_frequency(tables):
    with pytest.raises(gmid.GmidError, match="no noise at 5e\\+07"):
        tables.lookup("nfet", "noise_factor", l=0.5, vgs=0.8, vds=0.9, corner="tt", temperature=85.0,
                      frequency=5e7)


def test_gm_id_lookup_lands_on_the_value_asked(tables):
    vgs = tables.lookup("pfet", "vgs", l=0.6, gm_id=12.0, vds=0.6, vsb=0.1, corner="ss", temperature=85.0)
    ratio = tables.lookup("pfet", "gm_id", l=0.6, vgs=vgs, vds=0.6, vsb=0.1, corner="ss", temperature=85.0)
    assert ratio == pytest.approx(12.0, rel=1e-5)


def test_gm_id_lookup_takes_the_fall_into_strong_inversion(tables):
    # gm/ID of the short pfet dips to 14.0 near 0.35 V and peaks again at 15.1 near 0.56 V
    at = dict(l=0.15, vds=0.9, vsb=0.0, corner="tt", temperature=27.0)
    assert tables.lookup("pfet", "gm_id", vgs=0.35, **at) < 14.5 < tables.lookup("pfet", "gm_id", vgs=0.56, **at)
    assert tables.lookup("pfet", "vgs", gm_id=14.5, **at) > 0.56


# TABLE FILES

def small_arrays(grid, scale=1.0):
    shape = (len(grid.lengths), len(grid.vgs), len(grid.vds), len(grid.vsb))
    noise_shape = (len(grid.lengths), len(grid.noise_vgs), len(grid.noise_vds), len(grid.vsb),
                   len(grid.frequencies))
    arrays = {name: np.full(shape, scale) for name in gmid.QUANTITIES}
    arrays["noise"] = np.full(noise_shape, 1e-24)
    arrays["noise_factor"] = np.full(noise_shape, 1.0)
    return arrays


def small_header(grid, temperature=27.0):
    job = gmid.Job("nfet", "tt", temperature)
    return gmid.header(job, grid, "sky130", "ngspice-test")


def test_table_round_trip(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    gmid.write_table(path, small_header(SMALL), small_arrays(SMALL))
    table = gmid.read_table(path)
    assert table.header["ngspice"] == "ngspice-test"
    assert table.header["kit"] == "sky130A"
    assert table.header["grid"]["l_um"] == list(SMALL.lengths)


def test_truncated_table_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    gmid.write_table(path, small_header(SMALL), small_arrays(SMALL))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(gmid.GmidError, match="nfet_tt_27C.npz: not a readable table"):
        gmid.read_table(path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    path.write_bytes(b"PK\x03\x04" + bytes(range(256)) * 8)
    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.read_table(path)


def test_table_without_header_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    np.savez(path, **small_arrays(SMALL))
    with pytest.raises(gmid.GmidError, match="no header"):
        gmid.read_table(path)


@pytest.mark.parametrize("version", [1, 3])
def test_table_of_another_format_fails(tmp_path, version):
    path = tmp_path / "nfet_tt_27C.npz"
    head = {**small_header(SMALL), "format": version}
    arrays = small_arrays(SMALL)
    if version == 1:
        del arrays["vdsat"]
        head["units"] = {name: unit for name, unit in head["units"].items() if name != "vdsat"}
    gmid.write_table(path, head, arrays)
    with pytest.raises(gmid.GmidError, match=f"table format {version}, not 2; run badger-sizer sweep again"):
        gmid.read_table(path)


def test_table_without_vdsat_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    arrays = small_arrays(SMALL)
    del arrays["vdsat"]
    gmid.write_table(path, small_header(SMALL), arrays)
    with pytest.raises(gmid.GmidError, match="no array vdsat"):
        gmid.read_table(path)


def test_table_with_a_short_array_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    arrays = small_arrays(SMALL)
    arrays["gm"] = arrays["gm"][:, :-1]
    gmid.write_table(path, small_header(SMALL), arrays)
    with pytest.raises(gmid.GmidError, match="array gm has shape"):
        gmid.read_table(path)


def test_table_with_a_garbled_header_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    np.savez(path, header=np.array("{not json"), **small_arrays(SMALL))
    with pytest.raises(gmid.GmidError, match="unreadable header"):
        gmid.read_table(path)


def test_tables_on_different_grids_fail(tmp_path):
    gmid.write_table(tmp_path / "nfet_tt_27C.npz", small_header(SMALL), small_arrays(SMALL))
    other = gmid.Grid(lengths=(0.5, 1.0), vgs_step=0.3, vds_step=0.6, vsb=(0.0, 0.4), noise_vds=(0.6, 1.2))
    gmid.write_table(tmp_path / "nfet_tt_85C.npz", small_header(other, 85.0), small_arrays(other))
    with pytest.raises(gmid.GmidError, match="different grids"):
        gmid.Tables(tmp_path)


def test_missing_table_folder_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no tables"):
        gmid.Tables(tmp_path)


# LOOKUP AGAINST A HAND CALCULATION
# ID = (VGS + 0.1)^2 L^-1 (1 + VDS/10) exp(-VSB) has gm/ID = 2/(VGS + 0.1) everywhere, and its
# vdsat is the overdrive VGS + 0.1.

def analytic_table(folder, temperature, scale=1.0):
    grid = gmid.Grid(lengths=(0.5, 0.75, 1.0), vgs_step=0.1, vds_step=0.1, vsb=(0.0, 0.2, 0.4, 0.6),
                     noise_vgs_stride=2, noise_vds=(0.4, 0.8, 1.2, 1.6), noise_decades=(1e6, 1e8))
    length, vgs, vds, vsb = np.meshgrid(grid.lengths, grid.vgs, grid.vds, grid.vsb, indexing="ij")
    current = scale * (vgs + 0.1) ** 2 / length * (1 + vds / 10) * np.exp(-vsb)
    arrays = small_arrays(grid)
    arrays["id"] = current
    arrays["gm"] = 2 * current / (vgs + 0.1)
    arrays["gds"] = current / (10 + vds)
    arrays["vdsat"] = vgs + 0.1
    path = folder / f"nfet_tt_{temperature:g}C.npz"
    gmid.write_table(path, small_header(grid, temperature), arrays)
    return grid


def test_lookup_reproduces_an_analytic_device(tmp_path):
    analytic_table(tmp_path, 27.0)
    tables = gmid.Tables(tmp_path)
    at = dict(l=0.6, vds=0.75, vsb=0.3, corner="tt", temperature=27.0)
    expected = (0.65 + 0.1) ** 2 / 0.6 * 1.075 * math.exp(-0.3)
    assert tables.lookup("nfet", "id", vgs=0.65, **at) == pytest.approx(expected, rel=2e-3)
    assert tables.lookup("nfet", "vgs", gm_id=4.0, **at) == pytest.approx(0.4, abs=1e-4)
    assert tables.lookup("nfet", "gm_id", vgs=0.9, **at) == pytest.approx(2.0, rel=1e-3)
    assert tables.lookup("nfet", "vdsat", gm_id=4.0, **at) == pytest.approx(0.5, rel=1e-3)
    assert tables.lookup("nfet", "vdsat", vgs=0.65, **at) == pytest.approx(0.75, rel=1e-3)


def test_current_is_solved_for_vgs(tmp_path):
    analytic_table(tmp_path, 27.0)
    tables = gmid.Tables(tmp_path)
    current = (0.55 + 0.1) ** 2 / 0.75 * 1.06 * math.exp(-0.2)
    assert tables.vgs_for_current("nfet", "tt", 27.0, 0.75, 0.6, 0.2, current) == pytest.approx(0.55, abs=1e-4)
    for outside in (0.5 * (0.1 ** 2) / 0.75, 2 * (1.9 ** 2) / 0.75 * 1.06):
        with pytest.raises(gmid.GmidError, match="ID per um"):
            tables.vgs_for_current("nfet", "tt", 27.0, 0.75, 0.6, 0.2, outside)


def test_temperature_is_interpolated_through_the_logarithms(tmp_path):
    analytic_table(tmp_path, 0.0, scale=1.0)
    analytic_table(tmp_path, 80.0, scale=3.0)
    tables = gmid.Tables(tmp_path)
    at = dict(l=0.75, vgs=0.5, vds=0.8, vsb=0.2, corner="tt")
    cold = tables.lookup("nfet", "id", temperature=0.0, **at)
    # a straight line in ln T (kelvin) through log 1 and log 3
    share = math.log(293.15 / 273.15) / math.log(353.15 / 273.15)
    assert tables.lookup("nfet", "id", temperature=20.0, **at) == pytest.approx(3 ** share * cold, rel=1e-6)
    assert tables.lookup("nfet", "id", temperature=80.0, **at) == pytest.approx(3.0 * cold, rel=1e-6)
    analytic_table(tmp_path, 40.0, scale=2.0)
    tables = gmid.Tables(tmp_path)
    # a parabola in ln T through log 1, log 2 and log 3 at 0, 40 and 80 C
    x = [math.log(celsius + 273.15) for celsius in (0.0, 40.0, 80.0)]
    at_20 = math.log(293.15)
    weights = [math.prod((at_20 - x[other]) / (x[index] - x[other]) for other in range(3) if other != index)
               for index in range(3)]
    expected = math.exp(sum(weight * math.log(value) for weight, value in zip(weights, (1, 2, 3))))
    assert 0.3 < weights[1] < 0.9 and weights[2] < 0
    assert tables.lookup("nfet", "id", temperature=20.0, **at) == pytest.approx(expected * cold, rel=1e-6)


# SWEEP JOBS

def test_pool_gives_the_same_tables_in_both_orders(tmp_path):
    pair = [gmid.Job("nfet", "tt", 27.0), gmid.Job("pfet", "ss", 85.0)]
    first = gmid.sweep(pair, SMALL, tmp_path / "first", workers=2)
    second = gmid.sweep(pair[::-1], SMALL, tmp_path / "second", workers=2)
    assert [path.name for path in first] == ["nfet_tt_27C.npz", "pfet_ss_85C.npz"]
    for path in first:
        one, other = gmid.read_table(path), gmid.read_table(tmp_path / "second" / path.name)
        assert one.header == other.header
        assert one.arrays.keys() == other.arrays.keys()
        for name in one.arrays:
            assert np.array_equal(one.arrays[name], other.arrays[name]), name


def test_nokit_fails_before_running(tmp_path, capsys):
    out = tmp_path / "tables"
    assert gmid.main(["--kit", "nokit", "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def fake_ngspice(folder, body):
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : fake'; exit 0; fi\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_crashing_job_fails_and_is_named(tmp_path):
    ngspice = fake_ngspice(tmp_path, "kill -SEGV $$\n")
    with pytest.raises(gmid.GmidError, match="job pfet_ff_0C: ngspice crashed with signal 11"):
        gmid.sweep([gmid.Job("pfet", "ff", 0.0)], SMALL, tmp_path / "out", workers=1, ngspice=ngspice)


def test_job_with_an_ngspice_error_fails_and_is_named(tmp_path, monkeypatch):
    real = gmid.deck

    def broken(job, grid, kit="sky130"):
        return real(job, grid, kit).replace("sky130_fd_pr__nfet_01v8 l=0.75", "sky130_fd_pr__nfet_nokit l=0.75")

    monkeypatch.setattr(gmid, "deck", broken)
    with pytest.raises(gmid.GmidError, match="job nfet_tt_27C: ngspice"):
        gmid.sweep([gmid.Job("nfet", "tt", 27.0)], SMALL, tmp_path / "out", workers=1)


def test_job_that_leaves_a_vector_out_fails_and_is_named(tmp_path, monkeypatch):
    real = gmid.deck
    dropped = "@m.x1_1.msky130_fd_pr__pfet_01v8[gds]"

    def short(job, grid, kit="sky130"):
        return real(job, grid, kit).replace(f" {dropped}", "")

    monkeypatch.setattr(gmid, "deck", short)
    with pytest.raises(gmid.GmidError, match=re.escape(f"job pfet_tt_27C: dc.raw has no vector {dropped}")):
        gmid.sweep([gmid.Job("pfet", "tt", 27.0)], SMALL, tmp_path / "out", workers=1)


def test_job_whose_saves_are_refused_fails_and_is_named(tmp_path):
    # ngspice then saves its default vectors and goes on
    body = "echo 'save: too many args.'\ntouch dc.raw\n"
    with pytest.raises(gmid.GmidError, match="job nfet_tt_27C: ngspice said 'save: too many args.'"):
        gmid.sweep([gmid.Job("nfet", "tt", 27.0)], SMALL, tmp_path / "out", workers=1,
                   ngspice=fake_ngspice(tmp_path, body))


def test_job_with_an_empty_raw_file_fails_and_is_named(tmp_path):
    body = "touch dc.raw\n"
    with pytest.raises(gmid.GmidError, match="job nfet_tt_27C"):
        gmid.sweep([gmid.Job("nfet", "tt", 27.0)], SMALL, tmp_path / "out", workers=1,
                   ngspice=fake_ngspice(tmp_path, body))


@pytest.mark.parametrize("change, message", [
    (dict(lengths=(0.5, 1.0, 0.75)), "lengths must rise"),
    (dict(vsb=(0.0,)), "VSB values"),
    (dict(vgs_step=0.7), "does not divide"),
    (dict(noise_vds=(0.3,)), "noise VDS 0.3 V"),
    (dict(noise_vds=(1.2, 0.6)), "noise VDS values must rise"),
    (dict(noise_decades=(1e6, 5e7)), "not a decade"),
])
def test_unusable_grid_fails(change, message):
    fields = {name: getattr(SMALL, name) for name in SMALL.__dataclass_fields__}
    with pytest.raises(gmid.GmidError, match=message):
        gmid.Grid(**{**fields, **change}).check()


def test_job_listed_twice_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="listed twice"):
        gmid.sweep([gmid.Job("nfet", "tt", 27.0)] * 2, SMALL, tmp_path / "out", workers=1)


def test_header_without_a_key_fails(tmp_path):
    path = tmp_path / "nfet_tt_27C.npz"
    head = small_header(SMALL)
    del head["ngspice"]
    gmid.write_table(path, head, small_arrays(SMALL))
    with pytest.raises(gmid.GmidError, match="the header has no ngspice"):
        gmid.read_table(path)


def test_grid_without_a_bin_edge_fails(tmp_path):
    grid = gmid.Grid(lengths=(0.4, 0.6), vgs_step=0.3, vds_step=0.6, vsb=(0.0, 0.4), noise_vds=(0.6,))
    with pytest.raises(gmid.GmidError, match="bin edge 0.5 um"):
        gmid.sweep([gmid.Job("nfet", "tt", 27.0)], grid, tmp_path / "out", workers=1)


# STUDY PICKS

def drift_study(spans):
    study = gmid_study.Study(headers={}, curves={}, noise={}, drift={}, drift_lengths={}, exponents={})
    for corner, span in zip(gmid.CORNERS, spans):
        study.drift[corner] = {"span": np.asarray(span, dtype=float)}
    return study


def test_smallest_drift_in_both_orders(monkeypatch):
    monkeypatch.setattr(gmid_study, "GM_ID", np.array([8.0, 10.0, 12.0]))
    rising = drift_study([[-3.0, 0.5, 2.0]] * 3)
    falling = drift_study([[2.0, -0.5, -3.0]] * 3)
    assert gmid_study.smallest_drift(rising, "tt") == (10.0, 0.5)
    assert gmid_study.smallest_drift(falling, "tt") == (10.0, -0.5)


def test_drift_budget_band_needs_every_corner(monkeypatch):
    monkeypatch.setattr(gmid_study, "GM_ID", np.array([8.0, 10.0, 12.0, 14.0]))
    study = drift_study([[3.0, 1.0, 1.9, 0.2], [2.5, 2.01, 1.0, 0.0], [0.0, 0.0, -2.0, -1.0]])
    assert gmid_study.within_budget(study) == (12.0, 14.0)
    study = drift_study([[3.0, 1.0, 1.9, 2.1], [2.5, 2.01, 1.0, 0.0], [0.0, 0.0, -2.0, -1.0]])
    assert gmid_study.within_budget(study) == (12.0, 12.0)
    study = drift_study([[3.0] * 4] * 3)
    assert gmid_study.within_budget(study) is None


def test_drift_budget_band_is_the_widest_run(monkeypatch):
    monkeypatch.setattr(gmid_study, "GM_ID", np.array([8.0, 10.0, 12.0, 14.0, 16.0, 18.0]))
    split = [1.0, 3.0, 1.0, 1.5, 0.5, 2.5]
    assert gmid_study.within_budget(drift_study([split] * 3)) == (12.0, 16.0)
    assert gmid_study.within_budget(drift_study([split[::-1]] * 3)) == (10.0, 14.0)


# KIT FILES

def test_corner_library_reads_the_continuous_fet_files():
    lines = kit.fet_library("ss")
    assert any(line.endswith("continuous/parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    assert not any("corners/" in line for line in lines)
    assert ".param corner_factor=1" in lines


def test_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="unknown transistor corner 'xx'"):
        kit.fet_library("xx")


def fake_kit(root, section, models=""):
    combined = root / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(section)
    (combined / "continuous" / "models_fet.spice").write_text(models)


def test_corner_section_without_the_fet_models_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, ".lib tt\n.include continuous/parameters_fet_tt.spice\n"
                       ".include continuous/models_global.spice\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="does not include continuous/models_fet.spice"):
        kit.fet_library("tt")
    with pytest.raises(kit.KitError, match="no section ff"):
        kit.fet_library("ff")


def test_length_bins_of_the_kit():
    assert kit.length_bins("sky130_fd_pr__nfet_01v8")[:6] == [0.15, 0.18, 0.25, 0.5, 1.0, 2.0]


def test_model_without_length_bins_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, "", ".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model nshort_model.1 nmos\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="has no length bins"):
        kit.length_bins("sky130_fd_pr__nfet_01v8")
    with pytest.raises(kit.KitError, match="no subcircuit sky130_fd_pr__pfet_01v8"):
        kit.length_bins("sky130_fd_pr__pfet_01v8")


# RAW FILES

RC_DECK = """rc low-pass
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
op
write op.raw v(out)
ac lin 3 100k 300k
write ac.raw v(out)
.endc
.end
"""


def test_raw_reader_against_an_rc_low_pass(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    ((_, op),) = spice.read_raw(tmp_path / "op.raw")
    assert op["v(out)"][0] == 0.0
    ((name, ac),) = spice.read_raw(tmp_path / "ac.raw")
    assert name.startswith("AC")
    frequency = ac["frequency"].real
    expected = 1 / (1 + 2j * math.pi * frequency * 1e3 * 1e-9)
    assert np.allclose(frequency, [100e3, 200e3, 300e3])
    assert np.allclose(ac["v(out)"], expected, rtol=1e-9)


def test_raw_file_cut_short_fails(tmp_path):
    spice.run(RC_DECK, tmp_path, "rc")
    data = (tmp_path / "ac.raw").read_bytes()
    (tmp_path / "ac.raw").write_bytes(data[:-8])
    with pytest.raises(spice.SpiceError, match="cut short"):
        spice.read_raw(tmp_path / "ac.raw")
    (tmp_path / "ac.raw").write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(spice.SpiceError, match="no binary section"):
        spice.read_raw(tmp_path / "ac.raw")
