import dataclasses
import os
import re
import tomllib

import numpy as np
import pytest

from badger_sizer import bench, bias, design, gmid, kit, netlist, sizing, spice, transconductors
from conftest import ROOT, matches_committed

SETTING = bench.Setting("tt", "nom", 27.0, 1.8, None, None, None)

DESIGN = ROOT / "design/image_filter.toml"
MODEL = "msky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def tables():
    return gmid.Tables(ROOT / "build/gmid")


@pytest.fixture(scope="module")
def committed():
    return design.load(DESIGN), tomllib.loads(DESIGN.read_text())


@pytest.fixture(scope="module")
def sizes(committed):
    # current_ua gives the unit gm at VDS 0.3 V, so the nominal code's factor is close to 1, not exactly 1
    return transconductors.sizes_from_design(committed[0].circuit)


@pytest.fixture(scope="module")
def corners():
    return tomllib.loads((ROOT / "signoff/image_filter.limits.toml").read_text())["corner"]


def test_trim_table_is_the_sizing_of_the_committed_pair(tables, sizes, committed):
    factors, _ = transconductors.trim_factors(tables, sizes, sizes.bias)
    # the bias cell's DAC makes the nearest ladder of whole units
    _, _, factors = bias.ladder(factors, sizes.unit_current, sizes.tail)
    assert int(np.argmin([abs(factor - 1) for factor in factors])) == sizes.nominal_code
    assert np.array(factors) == pytest.approx(sizes.trim_factor, abs=1e-4)
    assert 2 * sizes.unit_current * factors[-1] * 1e6 == pytest.approx(committed[0].circuit.tail_ua[-1], abs=1e-3)


# SECOND SIMULATION
# One deck holds two copies of the cell. x1 takes its tail gate from the copy of the tail that the
# benches bias it with. x2 has the tail replaced by an ideal source of the same current, which
# checks the tables apart from the mirror.

def operating_point_deck(loaded, tail_a):
    circuit = loaded.circuit
    cell = netlist.gm_unit(loaded)
    ideal = cell.replace(".subckt gm_unit ", ".subckt gm_unit_ideal ").replace(".ends gm_unit", ".ends gm_unit_ideal")
    ideal = re.sub(r"^XM5 .*$", f"ITAIL tail vss {tail_a:.6e}", ideal, flags=re.MULTILINE)
    assert ideal.count("ITAIL") == 1
    ports = " ".join(netlist.PORTS["gm_unit"])
    vcm = circuit.bias["vcm"]
    lines = [
        "gm_unit operating point against the sizing", spice.library_line("tt"), ".temp 27", cell, ideal,
        "vss vss 0 0", *(f"v{node} {node} 0 {vcm:g}" for node in ("inp", "inn", "outp", "outn")),
        f"vcasn vcasn 0 {circuit.bias['vcasn']:g}",
        f"vcm vcm 0 {vcm:g}", f"itail 0 vtail {tail_a:.6e}",
        # a copy of the tail under a copy of the pair at twice its width, as the bias cell's master
        netlist.transistor("BP", "vtail", "vcm", "tail_copy", "vss",
                           dataclasses.replace(circuit.gm_unit["pair"], fingers=2 * circuit.gm_unit["pair"].fingers)),
        netlist.transistor("BT", "tail_copy", "vtail", "vss", "vss", circuit.gm_unit["tail"]),
        f"x1 {ports} gm_unit", f"x2 {ports} gm_unit_ideal",
        ".control", "op",
    ]
    # M1 is written a finger per instance, each over its own cascode finger
    letters = "abcdefgh"[:circuit.gm_unit["pair"].fingers]
    for case, instance in (("mirror", "x1"), ("ideal", "x2")):
        for name in ("id", "gm", "gds"):
            total = " + ".join(f"@m.{instance}.xm1{letter}.{MODEL}[{name}]" for letter in letters)
            lines += [f"let {case}_{name} = {total}", f"echo {case}_{name} = $&{case}_{name}"]
    lines += [f"echo tail_vds = $&@m.x1.xm5.{MODEL}[vds]", f"echo copy_vds = $&@m.xbt.{MODEL}[vds]",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def simulated(committed, tmp_path_factory):
    loaded, data = committed
    tail_a = loaded.circuit.tail_ua[data["trim"]["nominal_code"]] * 1e-6
    return spice.run(operating_point_deck(loaded, tail_a), tmp_path_factory.mktemp("gm_unit"), "gm_unit",
                     expect=[f"{case}_{name}" for case in ("mirror", "ideal") for name in ("id", "gm", "gds")])


@pytest.mark.parametrize("case", [
    "ideal",
    "mirror",
])
def test_pair_against_ngspice(tables, sizes, simulated, case):
    points, _ = transconductors.operating_point(tables, sizes, "tt", 27.0, sizes.nominal_code, sizes.bias,
                                                sizes.units_per_node["x"])
    pair = points["pair"]
    predicted = {"id": pair.current, "gm": pair.gm, "gds": pair.gds}
    errors = {name: value / simulated[f"{case}_{name}"] - 1 for name, value in predicted.items()}
    assert all(abs(error) <= 0.03 for error in errors.values()), (errors, simulated)


# TRIM SEARCH

GM_OF_CODE = np.linspace(90e-6, 160e-6, transconductors.CODES)
STEP = GM_OF_CODE[1] - GM_OF_CODE[0]


@pytest.mark.parametrize("needed, message", [
    (GM_OF_CODE[0] - 0.01 * STEP, "outside the trim range"),
    (GM_OF_CODE[-1] + 0.01 * STEP, "outside the trim range"),
    (GM_OF_CODE[0], "end code 0"),
    (GM_OF_CODE[-1], "end code 63"),
    (GM_OF_CODE[0] + 0.4 * STEP, "end code 0"),
])
def test_trim_code_refuses_the_ends(needed, message):
    with pytest.raises(sizing.SizingError, match=message) as error:
        transconductors.trim_code("ss_high", GM_OF_CODE, needed)
    assert "corner ss_high" in str(error.value)


@pytest.mark.parametrize("needed, code", [
    (GM_OF_CODE[1], 1),
    (GM_OF_CODE[0] + 0.6 * STEP, 1),
    (GM_OF_CODE[-2], 62),
    (GM_OF_CODE[-1] - 0.6 * STEP, 62),
    (GM_OF_CODE[30] + 0.4 * STEP, 30),
])
def test_trim_code_just_inside(needed, code):
    assert transconductors.trim_code("tt", GM_OF_CODE, needed) == code


@pytest.mark.parametrize("gm_of_code", [
    np.concatenate([GM_OF_CODE[:10], GM_OF_CODE[9:-1]]),
    GM_OF_CODE[::-1],
], ids=["flat step", "falling"])
def test_trim_code_refuses_a_gm_that_does_not_rise(gm_of_code):
    with pytest.raises(sizing.SizingError, match="corner ff_low: gm does not rise"):
        transconductors.trim_code("ff_low", gm_of_code, GM_OF_CODE[30])


@pytest.mark.parametrize("factor", [0.7, 1.3])
def test_corner_codes_fail_naming_the_first_corner(tables, sizes, corners, factor):
    needed = {cap: factor for cap in ("nom", "high", "low")}
    with pytest.raises(sizing.SizingError, match=f"^corner {corners[0]['name']} needs gm .* outside the trim range"):
        transconductors.corner_codes(tables, sizes, sizes.bias, corners, needed)


# COMMITTED DESIGN

@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    previous = os.getcwd()
    os.chdir(ROOT)
    try:
        assert sizing.main(["--out", str(out / "image_filter.toml"), "--report", str(out / "sizing.rst")]) == 0
    finally:
        os.chdir(previous)
    return out


def test_committed_design_is_a_fresh_sizing(fresh):
    text = (fresh / "image_filter.toml").read_text()
    assert text.splitlines()[0].startswith(f"# Generated by `{sizing.COMMAND}`")
    matches_committed("design/image_filter.toml", text, sizing.COMMAND)


def before_benches(text):
    # the bench table comes from a signoff run that no test repeats
    lines = text.splitlines()
    assert lines.count("Benches") <= 1
    return "\n".join(lines[1:lines.index("Benches")] if "Benches" in lines else lines[1:]) + "\n"


def test_committed_notes_are_a_fresh_sizing_up_to_the_benches(fresh):
    assert "\nBenches\n" in (ROOT / "doc/sizing.rst").read_text()
    matches_committed("doc/sizing.rst", (fresh / "sizing.rst").read_text(), f"{sizing.COMMAND} --report",
                      before_benches)


def test_committed_design_carries_the_synthesized_counts(root):
    loaded = design.load(root / "design/image_filter.toml")
    units = tomllib.loads((root / "design/synthesized.toml").read_text())["units"]
    assert loaded.circuit.integrators == {key: units[key] for key in ("gm1", "gm2", "gm3", "gm4")}
    assert loaded.units_per_side == {"cap_array_c1": units["c1"], "cap_array_c2": units["c2"]}


def edited(root, tmp_path, pattern, replacement):
    text, count = re.subn(pattern, replacement, (root / "design/image_filter.toml").read_text(), count=1,
                          flags=re.MULTILINE)
    assert count == 1
    path = tmp_path / "image_filter.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("pattern, replacement, key", [
    (r"^pair = .*\n", "", "gm_unit.pair"),
    (r"^(pair = .*fingers = )\d+", r"\g<1>2.5", "gm_unit.pair.fingers"),
    (r'^(pair = \{device = )"nfet"', r'\1"nokit"', "gm_unit.pair.device"),
    (r"^(pair = .*l_um = )[\d.]+", r"\g<1>0.14", "gm_unit.pair.l_um"),
    (r"^(tail_ua = \[\n    )[\d.]+", r"\g<1>0.000", "trim.tail_ua"),
    (r"^codes = \{tt = \d+", "codes = {tt = 63", "trim.codes"),
    (r"^codes = \{tt = \d+", "codes = {tt = 0", "trim.codes"),
    (r"^codes = .*\n", "", "trim.codes"),
    (r"^codes = .*", 'codes = "tt 28"', "trim.codes"),
    (r"^codes = \{tt = \d+", 'codes = {tt = "28"', "trim.codes"),
    (r"^triode = \[[^\]]*\]", 'triode = "none"', "devices.triode"),
    (r"^current_ua = .*\n", "", "gm_unit.current_ua"),
    (r"^(tail_ua = \[\n    )[\d.]+", r"\g<1>99.000", "trim.tail_ua"),
    (r"^nominal_code = \d+", "nominal_code = 64", "trim.nominal_code"),
], ids=["no pair", "half finger", "unknown device", "short pair", "zero tail", "last code", "first code",
        "no codes", "codes string", "code string", "triode string", "no unit current", "falling tail",
        "nominal code outside"])
def test_bad_circuit_names_file_and_key(root, tmp_path, pattern, replacement, key):
    path = edited(root, tmp_path, pattern, replacement)
    with pytest.raises(design.DesignError) as error:
        design.load(path)
    assert str(path) in str(error.value)
    assert f"key {key}" in str(error.value)


@pytest.mark.parametrize("code", [1, 62])
def test_codes_next_to_the_ends_load(root, tmp_path, code):
    path = edited(root, tmp_path, r"^codes = \{tt = \d+", f"codes = {{tt = {code}")
    assert design.load(path).circuit.codes["tt"] == code


# FIGURES AGAINST HAND CALCULATIONS

def point(gm, gds, gmb):
    return sizing.Point(vgs=0.7, vds=0.3, vsb=0.0, current=1e-5, gm=gm * 1e-6, gds=gds * 1e-6, gmb=gmb * 1e-6)


def test_node_conductance_against_hand_formula():
    points = {"pair": point(120, 2, 25), "cascode": point(100, 3, 20),
              "load": point(150, 5, 30), "load_cascode": point(200, 4, 40)}
    # 10 x 2 x 3 / (100 + 20 + 3 + 2) + 5 x 4 / (200 + 40 + 4 + 5), uS
    assert transconductors.node_conductance(points, 10) * 1e6 == pytest.approx(10 * 6 / 125 + 20 / 249, rel=1e-9)


class FixedTables:
    """Figures per um of width that depend on the device type alone."""
    FIGURES = {"nfet": {"gm": 40e-6, "gds": 1e-6, "gmb": 8e-6, "vdsat": 0.10, "cgg": 2e-15},
               "pfet": {"gm": 30e-6, "gds": 2e-6, "gmb": 6e-6, "vdsat": 0.12, "cgg": 3e-15}}

    def lookup(self, kind, quantity, **at):
        return self.FIGURES[kind][quantity]

    def vgs_for_current(self, kind, *at):
        return 0.7


def test_compensation_puts_the_second_pole_at_its_factor(sizes):
    found = transconductors.compensation_ff(FixedTables(), sizes, {"x": 700.0, "out": 3900.0})
    gs = 40e-6 * sizes.cmfb_sense.width
    gm = 30e-6 * sizes.load.width
    gates = 3e-15 * (2 * sizes.load.width + sizes.cmfb_mirror.width)
    for node, capacitance in (("x", 700e-15), ("out", 3900e-15)):
        miller = found[node] * 1e-15
        second_pole = gm * miller / (gates * capacitance + miller * (gates + capacitance))
        assert second_pole / (gs / miller) == pytest.approx(transconductors.COMPENSATION_FACTOR, rel=1e-6)
    assert found["out"] > found["x"] > 0


@pytest.mark.parametrize("asked_ff", [85.0, 240.0])
def test_mim_side_gives_the_asked_capacitance(asked_ff):
    side = transconductors.mim_side_um(asked_ff)
    assert kit.mim_law("nom").unit_ff(side, side) == pytest.approx(asked_ff, rel=0.005)


def test_trim_table_rises_in_equal_steps(committed):
    tail_ua = np.array(committed[0].circuit.tail_ua)
    assert len(tail_ua) == transconductors.CODES
    steps = np.diff(tail_ua)
    # each entry is rounded to 1 nA
    assert steps == pytest.approx((tail_ua[-1] - tail_ua[0]) / (transconductors.CODES - 1), abs=1.5e-3)
    assert steps.min() > 0


@pytest.mark.parametrize("code, ratio", [(0, transconductors.TRIM_GM[0]),
                                         (transconductors.CODES - 1, transconductors.TRIM_GM[1])])
def test_trim_ends_give_the_gm_range(tables, sizes, code, ratio):
    gm = transconductors.unit_gm(tables, sizes, "tt", 27.0, sizes.trim_factor[code], sizes.bias)
    assert gm / (sizes.unit_us * 1e-6) == pytest.approx(ratio, rel=0.01)


def test_stated_saturation_margin(tables, sizes, committed, corners):
    loaded, data = committed
    stated = data["figures"]["saturation_margin_mv"]
    assert stated >= transconductors.SATURATION_MARGIN * 1e3
    found = transconductors.all_points(tables, sizes, sizes.bias, loaded.circuit.codes, corners)
    assert transconductors.worst_margin(found)[0] * 1e3 == pytest.approx(stated, abs=1)


def tail_vdsat(tables, tail, current, corner):
    return sizing.Lookup(tables, corner, 85.0).point(tail, current * sizing.ptat(85.0), 0.3, 0.0).vdsat


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_tail_saturation_voltage_on_the_top_code(tables, sizes, committed, corner):
    top = committed[0].circuit.tail_ua[-1] * 1e-6
    assert tail_vdsat(tables, sizes.tail, top, corner) <= transconductors.TAIL_VDSAT


def test_tail_has_the_fewest_fingers(tables, sizes, committed):
    top = committed[0].circuit.tail_ua[-1] * 1e-6
    narrower = dataclasses.replace(sizes.tail, fingers=sizes.tail.fingers - 1)
    assert max(tail_vdsat(tables, narrower, top, corner) for corner in sizing.PROCESS_CORNERS) > transconductors.TAIL_VDSAT


def test_worst_margin_takes_the_smallest_in_either_order():
    low = {"pair": sizing.Point(0.8, 0.30, 0.3, 1e-5, vdsat=0.20), "tail": sizing.Point(0.6, 0.30, 0.0, 2e-5, vdsat=0.10)}
    high = {"pair": sizing.Point(0.8, 0.40, 0.3, 1e-5, vdsat=0.20), "tail": sizing.Point(0.6, 0.35, 0.0, 2e-5, vdsat=0.10)}
    one, other = ("ss_high", 0.0, "x", low, {}), ("ff_low", 85.0, "out", high, {})
    for found in ([one, other], [other, one]):
        margin, where = transconductors.worst_margin(found)
        assert margin == pytest.approx(0.10)
        assert where == "pair of node x at ss_high 0 C"
