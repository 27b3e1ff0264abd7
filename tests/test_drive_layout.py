import klayout.db as kdb
import pytest

from badger_sizer import cell_rows, design, drive_layout, extracted, layout, netlist, rows, tiler, wires
from badger_sizer.cell_rows import PlacementError
from conftest import ROOT, built, with_cell_device

TWINS = [("inp", "inn"), ("gn_p", "gn_n"), ("gp_p", "gp_n"), ("d_p", "d_n")]


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "design/image_filter.toml")


def with_drive_device(loaded, name, **changes):
    return with_cell_device(loaded, "drive", name, **changes)


def built_capacitors(loaded):
    """The capacitors as `badger-sizer layout` drew them, their shapes read back from the build."""
    def generate(unit):
        cell = layout.unit_cell_name(unit)
        return cell, layout.read_unit_shape(built(f"build/layout/{cell}_shape.gds"))

    return drive_layout.capacitor_list(loaded, generate)


def handmade_capacitors(loaded):
    shape = tiler.UnitShape((-8930, -8200, 8930, 8200), (-8730, -8000, 7270, 8000), (-2295, -7805, 835, 7805),
                            (8430, -8140, 8910, 8140))
    return drive_layout.capacitor_list(loaded, lambda unit: ("mim", shape))


# PAIR ORDER

def centroid(placed, device):
    centres = [(x0 + x1) / 2 for x0, x1, finger in placed.gates if finger.device == device]
    return sum(centres) / len(centres)


@pytest.mark.parametrize("group", sorted(cell_rows.DRIVE_PAIRS))
def test_each_pair_row_is_common_centroid_between_dummies(loaded, group):
    plus, minus = cell_rows.DRIVE_PAIRS[group]
    source = cell_rows.drive_nets(plus)[2]
    for row in cell_rows.drive_groups(loaded.circuit)[group]:
        dummies = [row.islands[0], row.islands[-1]]
        for dummy in dummies:
            assert [finger.device for finger in dummy.fingers] == ["dummy"]
            # tied off wholly: gate and both stripes on the pair's source
            assert {finger.gate for finger in dummy.fingers} | set(dummy.nets) == {source}
        devices = [[finger.device for finger in island.fingers] for island in row.islands[1:-1]]
        half = len(devices[0])
        assert devices == [[plus] * half, [minus] * half, [minus] * half, [plus] * half]
        placed = rows.place_row(rows.Sheet(), row, 0, 0)
        assert centroid(placed, plus) == pytest.approx(centroid(placed, minus), abs=1)


def test_drawn_pairs_keep_their_order(loaded):
    cell = drive_layout.drive(loaded, handmade_capacitors(loaded))
    for group, (plus, minus) in cell_rows.DRIVE_PAIRS.items():
        for order in cell.order[group]:
            assert order[0] == order[-1] == "dummy"
            inner = order[1:-1]
            quarter = len(inner) // 4
            assert inner == [plus] * quarter + [minus] * 2 * quarter + [plus] * quarter


# EVERY DEVICE AS THE DESIGN FILE GIVES IT

def test_finger_counts_and_sizes_follow_the_design(loaded):
    drive, cmfb = loaded.circuit.drive.devices, loaded.circuit.cmfb
    expected = {"MNP": drive["pair_n"], "MNN": drive["pair_n"], "MPP": drive["pair_p"], "MPN": drive["pair_p"],
                "MLP": drive["load"], "MLN": drive["load"], "MTN": drive["tail_n"], "MTP": drive["tail_p"],
                "MLT": drive["load_tail"], "MBNP": drive["bias_n"], "MBNN": drive["bias_n"],
                "MBPP": drive["bias_p"], "MBPN": drive["bias_p"],
                "MSP": cmfb["sense"], "MRP": cmfb["sense"], "MSN": cmfb["sense"], "MRN": cmfb["sense"],
                "MTCP": cmfb["tail"], "MTCN": cmfb["tail"], "MMD": cmfb["mirror"], "MMO": cmfb["mirror"]}
    counted = {}
    for group in cell_rows.drive_groups(loaded.circuit).values():
        for row in group:
            for finger in (finger for island in row.islands for finger in island.fingers):
                counted[finger.device] = counted.get(finger.device, 0) + 1
                if finger.device in expected:
                    transistor = expected[finger.device]
                    assert (finger.length or row.length) == round(transistor.l_um * 1000), finger.device
                    assert row.width == round(transistor.w_um * 1000), finger.device
                    assert row.kind == transistor.device, finger.device
    counted.pop("dummy")
    assert counted == {name: transistor.fingers for name, transistor in expected.items()}


@pytest.mark.parametrize("name, changes, device", [
    ("pair_p", {"fingers": 273}, "drive.MPP"),
    ("pair_n", {"l_um": 0.152}, "drive.MNP"),
    ("load", {"fingers": 1}, "drive.MLP"),
    ("tail_n", {"w_um": 0.3}, "drive.MTN"),
])
def test_unplaceable_drive_is_refused_naming_the_device(loaded, name, changes, device):
    with pytest.raises(PlacementError, match=device.replace(".", r"\.")):
        cell_rows.drive_groups(with_drive_device(loaded, name, **changes).circuit)


def test_long_devices_fold_into_rows_no_longer_than_the_span(loaded):
    changed = with_drive_device(loaded, "tail_p", fingers=900)
    tails = cell_rows.drive_groups(changed.circuit)["tail_p"]
    assert len(tails) > 1
    assert max(row.span() for row in tails) <= cell_rows.DRIVE_ROW_SPAN
    assert sum(len(row.order()) for row in tails) == 900


def test_pmos_rows_stand_in_the_well_and_nmos_rows_outside(loaded):
    sheet = drive_layout.drive(loaded, handmade_capacitors(loaded)).sheet
    (well,) = [box for box in sheet.boxes if box.layer == "nwell"]

    def inside(box):
        return well.x0 <= box.x0 and box.x1 <= well.x1 and well.y0 <= box.y0 and box.y1 <= well.y1

    assert all(inside(box) for box in sheet.boxes if box.layer == "pdiff")
    assert not any(inside(box) for box in sheet.boxes if box.layer == "ndiff")


# DRAWN JUNCTIONS

def test_drawn_diffusions_of_a_pair_device_by_hand(loaded):
    # six fingers of MNP in two blocks of three, sn d_n sn d_n each: one end and one inner stripe of
    # each net per block, the inner one wholly MNP's because both its neighbours are MNP fingers
    changed = with_drive_device(loaded, "pair_n", fingers=6)
    found = cell_rows.diffusions(changed, "drive")["MNP"]
    assert found["sn"] == pytest.approx([4 * 0.29, 4 * 2 * 1.29])
    assert found["d_n"] == pytest.approx([4 * 0.29, 4 * 2 * 1.29])
    assert "dummy" not in cell_rows.diffusions(changed, "drive")


def test_every_drawn_device_has_its_drain_and_source(loaded):
    found = cell_rows.diffusions(loaded, "drive")
    assert set(found["MTP"]) == {"vdd", "sp"}
    assert set(found["MLN"]) == {"d_n", "sl"}
    assert set(found["MBPN"]) == {"vbp", "gp_n"}


def drain_and_source_areas(text):
    found = {}
    for words in extracted.subcircuits(text)["drive"][1]:
        nets = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if nets[-1] in extracted.MODELS:
            for net, key in ((nets[0], "ad"), (nets[2], "as")):
                found[net] = found.get(net, 0.0) + float(sizes[key])
    return found


def test_netlist_diffusions_are_those_magic_extracts(loaded):
    # the dummies' nets (sn, sp, sl) are left out, because Magic gives one shorted dummy the whole area of
    # its node once more
    nets = ("d_p", "d_n", "gn_p", "gn_n", "gp_p", "gp_n", "control", "mirror", "cp", "cn", "vdd", "vss")
    drawn = drain_and_source_areas(netlist.drive(loaded))
    found = drain_and_source_areas(built("build/extracted/drive.spice").read_text())
    assert {net: round(found[net], 4) for net in nets} == {net: round(drawn[net], 4) for net in nets}


# WIRING

def test_no_two_nets_touch_in_the_placement(loaded):
    assert rows.shorts(drive_layout.drive(loaded, handmade_capacitors(loaded)).sheet) == []


def probed_lengths(gds, cell_name, probes):
    """Length of each net found under a point on a conductor, as wires.net_lengths measures a labelled net."""
    drawing, cell = wires.read_cell(gds, cell_name)
    netlist, regions = wires.trace(drawing, cell)
    traced = {pair: regions[name] for name, pair in wires.CONDUCTORS.items()}
    lengths = {}
    for net, (conductor, x, y) in probes.items():
        found = netlist.probe_net(regions[conductor], kdb.DPoint(x / 1000, y / 1000))
        assert found is not None, net
        total = 0.0
        for number, datatype, width_nm in wires.ROUTING.values():
            shapes = netlist.shapes_of_net(found, traced[(number, datatype)], True)
            total += shapes.merged().area() * drawing.dbu ** 2 / (width_nm / 1000)
        lengths[net] = total
    return lengths


@pytest.mark.parametrize("plus, minus", TWINS)
def test_differential_wires_match_on_the_gds(loaded, plus, minus):
    cell = drive_layout.drive(loaded, built_capacitors(loaded))
    probes = {}
    for net in (plus, minus):
        spine = max((box for box in cell.sheet.boxes if box.layer == "m3" and box.net == net),
                    key=lambda box: box.y1 - box.y0)
        probes[net] = ("met3", (spine.x0 + spine.x1) // 2, (spine.y0 + spine.y1) // 2)
    lengths = probed_lengths(built("build/layout/drive.gds"), "drive", probes)
    assert lengths[plus] > 0
    assert wires.mismatch(lengths, plus, minus) <= 0.02


def test_ports_are_labelled_and_match_their_measured_length(loaded):
    lengths = wires.net_lengths(built("build/layout/drive.gds"), "drive", ["inp", "inn", "d_p", "d_n"])
    assert wires.mismatch(lengths, "inp", "inn") <= 0.02
    assert wires.mismatch(lengths, "d_p", "d_n") <= 0.02
    drawing = kdb.Layout()
    drawing.read(str(built("build/layout/drive.gds")))
    top = drawing.cell("drive")
    names = set()
    for text, _, _ in wires.labels_of(drawing, top):
        names.add(text)
    assert names == set(netlist.PORTS["drive"])
