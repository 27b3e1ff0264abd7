import dataclasses

import pytest

from badger_sizer import cell_rows, design, placer, rows, wires
from badger_sizer.design import Transistor
from conftest import ROOT, built

PAIRS = {"gm_unit": ("outp", "outn"), "integrator_x": ("x_p", "x_n"), "integrator_out": ("out_p", "out_n")}
INPUTS = {"integrator_x": ("d_p", "d_n"), "integrator_out": ("x_p", "x_n")}


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "design/image_filter.toml")


def with_device(loaded, group, name, **changes):
    """A copy of the design with one transistor of a group changed."""
    circuit = loaded.circuit
    devices = dict(getattr(circuit, group))
    devices[name] = dataclasses.replace(devices[name], **changes)
    return dataclasses.replace(loaded, circuit=dataclasses.replace(circuit, **{group: devices}))


# PAIR ORDER

def device(name):
    """The netlist device of a finger: M1A and M1B are fingers of M1."""
    return name[:2] if name[:2] in ("M1", "M2", "M3", "M4") else name


def centroid(placed, name):
    centres = [(x0 + x1) / 2 for x0, x1, finger in placed.gates if device(finger.device) == name]
    return sum(centres) / len(centres)


@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_pair_is_common_centroid_with_a_dummy_at_each_end(fingers):
    row = rows.Row("nfet", 445, 1000, cell_rows.stack_islands(fingers, 445, 250))
    order = [device(name) for name in row.order()]
    pair = [name for name in order if name in ("M1", "M2", "dummy")]
    assert pair[0] == pair[-1] == "dummy"
    assert "dummy" not in pair[1:-1]
    assert pair[1:-1] == ["M1", "M2", "M2", "M1"] * (fingers // 2)
    assert [name for name in order if name in ("M3", "M4")] == ["M3", "M4", "M4", "M3"] * (fingers // 2)
    assert order.count("M1") == order.count("M2") == order.count("M3") == order.count("M4") == fingers
    placed = rows.place_row(rows.Sheet(), row, 0, 0)
    assert centroid(placed, "M1") == pytest.approx(centroid(placed, "M2"), abs=1)
    assert centroid(placed, "M3") == pytest.approx(centroid(placed, "M4"), abs=1)


def test_drawn_gm_unit_has_the_common_centroid_order(loaded):
    cell = placer.gm_unit(loaded)
    fingers = loaded.circuit.gm_unit["pair"].fingers
    assert cell.order["pair"] == ["dummy"] + ["M1", "M2", "M2", "M1"] * (fingers // 2) + ["dummy"]


def test_each_cascode_node_is_a_bare_stripe_between_its_pair_and_cascode_gates():
    islands = cell_rows.stack_islands(4, 445, 250)
    assert [island.fingers[0].device for island in (islands[0], islands[-1])] == ["dummy", "dummy"]
    ends = {}
    for island in islands[1:-1]:
        for index, net in enumerate(island.nets):
            touching = {island.fingers[side].device for side in (index - 1, index) if 0 <= side < len(island.fingers)}
            own = net.startswith(("a_n", "a_p"))
            assert (index in island.bare) == own
            if own:
                # a node of its own: one pair finger and the cascode finger of the same letter
                letter = net[3:]
                assert touching == ({f"M1{letter}", f"M3{letter}"} if net.startswith("a_n")
                                    else {f"M2{letter}", f"M4{letter}"})
            if net in ("outn", "outp"):
                assert {device(name) for name in touching} == {"outn": {"M3"}, "outp": {"M4"}}[net]
                ends[net] = ends.get(net, 0) + (index in (0, len(island.nets) - 1))
    # both outputs end their islands alike
    assert ends["outn"] == ends["outp"]


# EVERY DEVICE AS THE DESIGN FILE GIVES IT

@pytest.mark.parametrize("cell", ["gm_unit", "integrator_x", "integrator_out"])
def test_finger_counts_and_sizes_follow_the_design(loaded, cell):
    circuit = loaded.circuit
    if cell == "gm_unit":
        stack, tails = cell_rows.gm_unit_rows(circuit)
        expected = {"M1": circuit.gm_unit["pair"], "M2": circuit.gm_unit["pair"], "M3": circuit.gm_unit["cascode"],
                    "M4": circuit.gm_unit["cascode"], "M5": circuit.gm_unit["tail"]}
        drawn = [stack, *tails]
    else:
        drawn = [*cell_rows.load_rows(circuit, cell), *cell_rows.cmfb_rows(circuit.cmfb, cell)]
        expected = {"MLP": circuit.load["source"], "MLN": circuit.load["source"], "MCP": circuit.load["cascode"],
                    "MCN": circuit.load["cascode"], "MSP": circuit.cmfb["sense"], "MRP": circuit.cmfb["sense"],
                    "MSN": circuit.cmfb["sense"], "MRN": circuit.cmfb["sense"], "MTP": circuit.cmfb["tail"],
                    "MTN": circuit.cmfb["tail"], "MMD": circuit.cmfb["mirror"], "MMO": circuit.cmfb["mirror"]}
    counted = {}
    for row in drawn:
        for finger in (finger for island in row.islands for finger in island.fingers):
            name = device(finger.device) if cell == "gm_unit" else finger.device
            counted[name] = counted.get(name, 0) + 1
            if name in expected:
                assert (finger.length or row.length) == round(expected[name].l_um * 1000), name
                assert row.width == round(expected[name].w_um * 1000), name
    counted.pop("dummy", None)
    assert counted == {name: device.fingers for name, device in expected.items()}


# REFUSED DESIGNS

@pytest.mark.parametrize("group, name, changes, device", [
    ("gm_unit", "pair", {"fingers": 3}, "gm_unit.M1"),
    ("gm_unit", "pair", {"l_um": 0.444}, "gm_unit.M1"),
    ("gm_unit", "cascode", {"fingers": 1}, "gm_unit.M3"),
    ("gm_unit", "tail", {"w_um": 0.3}, "gm_unit.M5"),
    ("gm_unit", "tail", {"fingers": 0}, "gm_unit.M5"),
])
def test_unplaceable_gm_unit_is_refused_naming_the_device(loaded, group, name, changes, device):
    with pytest.raises(placer.PlacementError, match=device.replace(".", r"\.")):
        placer.gm_unit(with_device(loaded, group, name, **changes))


@pytest.mark.parametrize("group, name, changes, device", [
    ("load", "cascode", {"fingers": 85}, "integrator_x.MCP"),
    ("load", "source", {"l_um": 0.5003}, "integrator_x.MLP"),
    ("cmfb", "sense", {"fingers": 0}, "integrator_x.MSP"),
])
def test_unplaceable_integrator_is_refused_naming_the_device(loaded, group, name, changes, device):
    with pytest.raises(placer.PlacementError, match=device.replace(".", r"\.")):
        cell_rows.load_rows(with_device(loaded, group, name, **changes).circuit, "integrator_x")
        cell_rows.cmfb_rows(with_device(loaded, group, name, **changes).circuit.cmfb, "integrator_x")


@pytest.mark.parametrize("fingers, folded", [(1, [1]), (8, [8]), (9, [3, 3, 3]), (21, [7, 7, 7]), (25, [5] * 5)])
def test_tail_folds_into_an_odd_number_of_rows(loaded, fingers, folded):
    assert [len(island.fingers) for island in cell_rows.tail_rows(fingers)] == folded
    cell = placer.gm_unit(with_device(loaded, "gm_unit", "tail", fingers=fingers))
    assert sum(len(row) for row in cell.order["tail"]) == fingers


# DRAWN JUNCTIONS

def test_junctions_share_inner_stripes_by_hand():
    # S D S of one device, 1 um fingers: two end stripes of source, one shared drain
    island = cell_rows.device_island("MA", "g", 2, "s", "d")
    found = rows.junctions([island], 1.0)["MA"]
    assert found["s"] == pytest.approx([2 * 0.29, 2 * 2 * 1.29])
    assert found["d"] == pytest.approx([0.29, 2 * 1.29])


def test_stack_junctions_by_hand():
    found = rows.junctions(cell_rows.stack_islands(2, 445, 250), 1.0)
    # each bare cascode node, 0.21 um wide, is shared by a pair finger and its cascode finger
    assert found["M1A"]["a_nA"] == pytest.approx([0.105, 1.21])
    assert found["M3A"]["a_nA"] == pytest.approx([0.105, 1.21])
    assert found["M2B"]["a_pB"][0] == pytest.approx(0.105)
    # every cascode finger owns an end drain: outn at the ends, outp at the break in the middle
    assert found["M3A"]["outn"][0] == found["M3B"]["outn"][0] == pytest.approx(0.29)
    assert found["M4A"]["outp"][0] == found["M4B"]["outp"][0] == pytest.approx(0.29)
    # each tail stripe is shared by an M1 and an M2 finger
    assert found["M1A"]["tail"][0] == found["M2A"]["tail"][0] == pytest.approx(0.145)


# WIRING

@pytest.mark.parametrize("cell", ["gm_unit", "integrator_x", "integrator_out"])
def test_no_two_nets_touch_in_the_placement(loaded, cell, tmp_path):
    unit = placer.gm_unit(loaded)
    if cell == "gm_unit":
        sheet = unit.sheet
    else:
        shape = (-4930, -4200, 4930, 4200), (-4730, -4000, 3270, 4000), (-1495, -3805, 35, 3805), (4430, -4140, 4910, 4140)
        from badger_sizer import tiler
        caps = [placer.Capacitor("XCCP", "c", tiler.UnitShape(*shape), f"{cell[11:]}_p", "control"),
                placer.Capacitor("XCCN", "c", tiler.UnitShape(*shape), f"{cell[11:]}_n", "control")]
        sheet = placer.integrator(loaded, cell, unit, caps).sheet
    assert rows.shorts(sheet) == []


def test_the_short_check_sees_two_nets_too_close():
    sheet = rows.Sheet()
    sheet.add("m1", 0, 0, 1000, 230, "a")
    sheet.add("m1", 0, 230 + 139, 1000, 600, "b")
    assert len(rows.shorts(sheet)) == 1
    sheet.boxes[-1] = rows.Box("m1", 0, 230 + 140, 1000, 600, "b")
    assert rows.shorts(sheet) == []


@pytest.mark.parametrize("dx, dy, close", [(98, 98, True), (100, 100, False), (0, 139, True), (140, 0, False)])
def test_the_short_check_measures_corners_as_the_crow_flies(dx, dy, close):
    # met1 spacing 140 nm: corners 98 nm apart both ways are 138.6 nm apart, 100 nm both ways 141.4
    sheet = rows.Sheet()
    sheet.add("m1", 0, 0, 500, 500, "a")
    sheet.add("m1", 500 + dx, 500 + dy, 1000, 1000, "b")
    assert bool(rows.shorts(sheet)) == close


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_differential_wires_match_on_the_gds(cell):
    plus, minus = PAIRS[cell]
    lengths = wires.net_lengths(built(f"build/layout/{cell}.gds"), cell, [plus, minus])
    assert lengths[plus] > 0
    assert wires.mismatch(lengths, plus, minus) <= 0.02


@pytest.mark.parametrize("cell", sorted(INPUTS))
def test_input_wires_match_on_the_gds(cell):
    plus, minus = INPUTS[cell]
    lengths = wires.net_lengths(built(f"build/layout/{cell}.gds"), cell, [plus, minus])
    assert wires.mismatch(lengths, plus, minus) <= 0.02
