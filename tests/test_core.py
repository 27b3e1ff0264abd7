import dataclasses
import math
import subprocess

import numpy as np
import pytest
from scipy import constants
from scipy.optimize import brentq

from badger_sizer import design, drive, gmid, kit, measure, measured, spice
from badger_sizer.devices import ptat
from conftest import ROOT, built, matches_committed, signoff_run

CONFIG = "signoff/image_filter.toml"
COMPARED = ("ss_low", 0.0)      # the point where the effective zero Q is held against the core's fit
POINTS = 10                     # five corners at 0 and 85 C
SHOWN_BY = {"integrator": "integrator_qz_effective", "core": "core_zero_q", "drive": "drive_current"}


def simulated(bench, *options):
    """Every corner and temperature of one bench, on the extracted cells unless told --schematic.

    The values of a whole signoff run serve when CI names one and it holds the bench at every point.
    """
    run = signoff_run()
    if run is not None and not options:
        path = run / "spec" / "values.csv"
        values = measured.read_values(path)
        if len(values.get(SHOWN_BY[bench], {})) == POINTS:
            return path, values
    for path in ("build/netlist/integrator_x.spice", "build/layout/integrator_x.gds", "build/layout/cap_array_c1.gds"):
        built(path)
    result = subprocess.run(["signoff", "sim", CONFIG, bench, *options], cwd=ROOT, capture_output=True, text=True,
                            timeout=1200)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    path = ROOT / f"build/signoff/image_filter.sim.{bench}/spec/values.csv"
    return path, measured.read_values(path)


@pytest.fixture(scope="module")
def integrator():
    return simulated("integrator")


@pytest.fixture(scope="module")
def core():
    return simulated("core")


@pytest.fixture(scope="module")
def drive_bench():
    return simulated("drive")


@pytest.fixture(scope="module")
def schematic(integrator, core):
    """Both benches on the cells' schematic; after the extracted runs, whose folders these take over."""
    return simulated("integrator", "--schematic"), simulated("core", "--schematic")


@pytest.fixture(scope="module")
def filter_design():
    return design.load(ROOT / "design/image_filter.toml")


def test_measured_file_is_what_a_fresh_run_writes(integrator, core, drive_bench, filter_design):
    (path, values), (core_path, core_values), (drive_path, drive_values) = integrator, core, drive_bench
    fresh = measured.toml_text(measured.from_values(values, core_values, filter_design, path, core_path,
                                                    drive_values, drive_path))
    matches_committed("design/measured.toml", fresh, "make measured")


def single(values, row, key):
    found = values[row][key]
    assert len(found) == 1, (row, key)
    return found[0]


def test_effective_zero_q_against_the_core_fit_on_the_schematic(schematic):
    (_, integrator_values), (_, core_values) = schematic
    effective = single(integrator_values, "integrator_qz_effective", COMPARED)
    fitted = single(core_values, "core_zero_q", COMPARED)
    assert math.copysign(1, effective) == math.copysign(1, fitted)
    assert effective == pytest.approx(fitted, rel=0.2)


@pytest.mark.xfail(strict=True, reason="listed miss in tests/misses.md: the effective zero Q against the core's fit "
                                       "with the bias cell in the benches")
def test_effective_zero_q_against_the_core_fit(integrator, core):
    effective = single(integrator[1], "integrator_qz_effective", COMPARED)
    fitted = single(core[1], "core_zero_q", COMPARED)
    print(f"1000/Qz at {COMPARED[0]} {COMPARED[1]:g} C: effective {1e3 / effective:.2f}, core {1e3 / fitted:.2f}")
    assert math.copysign(1, effective) == math.copysign(1, fitted)
    assert effective == pytest.approx(fitted, rel=0.2)


def test_every_core_notch_lies_inside_its_window_at_the_fitted_zero(core, filter_design):
    _, values = core
    low, high = measure.notch_window(filter_design.circuit.notch_mhz * 1e6)
    notches = values["core_notch_frequency"]
    assert len(notches) == 10
    for where in notches:
        notch_mhz = single(values, "core_notch_frequency", where)
        assert low / 1e6 < notch_mhz < high / 1e6, where
        assert single(values, "core_zero", where) == pytest.approx(notch_mhz, rel=0.01), where
        assert single(values, "core_notch_depth", where) > 0, where


# LAG OF AN NGSPICE TRANSCONDUCTOR WITH A KNOWN SECOND POLE

LAG_DECK = """* transconductor of 500 uS with a second pole at 2 GHz into an AC short, and a lead of 42.5 fF
vdp d_p 0 dc 0 ac 0.5
vdn d_n 0 dc 0 ac 0.5 180
* first stage: 1 mS into 1 kohm and 79.577 fF, a pole at 2 GHz
g1p a_p 0 d_p 0 -1m
r1p a_p 0 1k
c1p a_p 0 79.577f
g1n a_n 0 d_n 0 -1m
r1n a_n 0 1k
c1n a_n 0 79.577f
* second stage: 0.5 mS from the first into the short
g2p 0 x_p a_p 0 0.5m
g2n 0 x_n a_n 0 0.5m
vxp x_p 0 0
vxn x_n 0 0
* the same with a lead capacitor from each side of the drive to the short
g3p 0 y_p a_p 0 0.5m
g3n 0 y_n a_n 0 0.5m
cfp d_p y_p 42.5f
cfn d_n y_n 42.5f
vyp y_p 0 0
vyn y_n 0 0
.control
ac lin 381 10meg 200meg
write lag.raw v(d_p) v(d_n) i(vxp) i(vxn) i(vyp) i(vyn)
.endc
.end
"""


@pytest.fixture(scope="module")
def lag_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lag")
    spice.run(LAG_DECK, folder, "lag")
    return spice.read_raw(folder / "lag.raw")[-1][1]


def test_lag_of_a_2_ghz_pole_simulated_in_ngspice(lag_raw):
    freq = np.real(lag_raw["frequency"])
    drive = lag_raw["v(d_p)"] - lag_raw["v(d_n)"]
    current = lag_raw["i(vxp)"] - lag_raw["i(vxn)"]
    for at_hz in (62.38e6, 70e6, 100e6):
        assert measure.lag_deg(freq, current, drive, at_hz) == pytest.approx(
            math.degrees(math.atan(at_hz / 2e9)), abs=0.05)


def test_lead_simulated_in_ngspice_reads_negative(lag_raw):
    freq = np.real(lag_raw["frequency"])
    drive = lag_raw["v(d_p)"] - lag_raw["v(d_n)"]
    current = lag_raw["i(vyp)"] - lag_raw["i(vyn)"]
    at_hz = 62.38e6
    lead = math.atan(2 * math.pi * at_hz * 42.5e-15 / 0.5e-3)
    assert measure.lag_deg(freq, current, drive, at_hz) == pytest.approx(
        math.degrees(math.atan(at_hz / 2e9) - lead), abs=0.05)
    assert measure.lag_deg(freq, current, drive, at_hz) < 0


# THE DRIVE AGAINST HAND FIGURES FROM THE TABLES

HAND_AT = ("tt", 0.0)


@pytest.fixture(scope="module")
def drive_hand(filter_design, drive_bench):
    """The drive's pairs and load at tt from the tables, and the dividers of the drawn Cc over the sized gates.

    The bias cell's tail copies set the drive's current, so the pairs and the load take the current that
    the bench measured at HAND_AT, in the sizing's proportion."""
    circuit = filter_design.circuit
    tables = gmid.Tables(ROOT / "build/gmid")
    sizes = drive.sizes_from_design(circuit)
    scale = ptat(HAND_AT[1])
    pairs_ua = single(drive_bench[1], "drive_current", HAND_AT) - 2 * circuit.cmfb_tail_ua * scale
    ratio = pairs_ua / (2 * sizes.pair_p_ua * scale)
    sizes = dataclasses.replace(sizes, pair_n_ua=sizes.pair_n_ua * ratio, load_ua=sizes.load_ua * ratio)
    law = kit.mim_law("nom")
    coupling = {side: part.count * law.unit_ff(part.unit.w_um, part.unit.l_um)
                for side, part in circuit.drive.coupling.items()}
    gates = {side: circuit.drive.cin_ff[side] + circuit.drive.wiring_ff[side] for side in coupling}
    dividers = {side: coupling[side] / (coupling[side] + gates[side]) for side in coupling}
    found = {}
    for temperature in (0.0, 85.0):
        points, _ = drive.operating_point(tables, sizes, "tt", temperature, circuit.bias["vcm"],
                                          drive.cmfb_from_design(circuit))
        found[temperature] = points
    return tables, sizes, coupling, dividers, found


def test_drive_gain_against_gm_times_divider_over_node_d(drive_bench, drive_hand):
    """gmd Cc/(Cc + Cin) over the admittance of node D, with gm from the tables, catches a lost divider."""
    _, values = drive_bench
    _, _, _, dividers, points = drive_hand
    at = points[HAND_AT[1]]
    transconductance = at["pair_n"].gm * dividers["n"] + at["pair_p"].gm * dividers["p"]
    node = complex(single(values, "drive_gd", HAND_AT), single(values, "drive_bd", HAND_AT)) * 1e-3
    hand = float(measure.db(transconductance / abs(node)))
    assert single(values, "drive_gain", HAND_AT) == pytest.approx(hand, abs=0.4)


def test_drive_noise_against_its_devices_noise_factors(drive_bench, drive_hand):
    """Pairs and load, each 4kT gamma gm with gamma from the tables at 100 MHz, over the transconductance."""
    _, values = drive_bench
    tables, sizes, _, dividers, points = drive_hand
    temperature = 85.0
    at = points[temperature]
    sources = 0.0
    for name in ("pair_n", "pair_p", "load"):
        device, point = getattr(sizes, name), at[name]
        gamma = tables.lookup(device.kind, "noise_factor", l=device.length, vgs=point.vgs,
                              vds=min(max(point.vds, 0.1), 1.8), vsb=point.vsb, corner="tt", temperature=temperature,
                              frequency=1e8)
        sources += gamma * point.gm
    transconductance = at["pair_n"].gm * dividers["n"] + at["pair_p"].gm * dividers["p"]
    # both halves, independent, referred to the differential input
    hand = math.sqrt(2 * 4 * constants.k * (temperature + 273.15) * sources) / transconductance * 1e9
    assert single(values, "drive_noise", ("tt", temperature)) == pytest.approx(hand, rel=0.15)


def test_coupling_corner_against_the_triode_resistance(drive_bench, drive_hand, filter_design):
    """The higher of the two gates' corners, from the triode device's resistance in the tables and Cc."""
    _, values = drive_bench
    tables, sizes, coupling, _, _ = drive_hand
    for temperature in (0.0, 85.0):
        # the triode devices' sources at the gate biases that the bias cell made in the bench
        at = ("tt", temperature)
        look = drive.Lookup(tables, "tt", temperature)
        current = sizes.pair_p_ua * 1e-6 * ptat(temperature)
        vbp = single(values, "drive_vbp", at)
        source = brentq(lambda vsp: vsp - drive.replica_vsg(look, sizes.pair_p, current, vsp) - vbp, 1.2, 1.75)
        biased = dataclasses.replace(sizes, vbn=single(values, "drive_vbn", at), vsp=source)
        hand = max(drive.coupling_corner_hz(tables, biased, side, coupling[side], "tt", temperature)
                   for side in coupling) / 1e6
        ratio = single(values, "drive_coupling", ("tt", temperature)) / hand
        assert 1 / 1.5 < ratio < 1.5, (temperature, ratio)
