import klayout.db as kdb
import pytest

from badger_sizer import bias_layout, cell_rows, design, extracted, netlist, rows
from badger_sizer.cell_rows import PlacementError
from conftest import ROOT, built, with_cell_device


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "design/image_filter.toml")


def sizes(loaded):
    """{device: Transistor} of the bias cell, by the netlist's names."""
    return {name: loaded.circuit.bias_cell.devices[key] for name, *_, key in cell_rows.BIAS_TRANSISTORS}


def with_bias_device(loaded, key, **changes):
    return with_cell_device(loaded, "bias_cell", key, **changes)


# MATCHED ROWS

def centroids(mirror_rows):
    """{device: (x um, row)} of the fingers of rows drawn right-aligned, as the cell stacks them."""
    found = {}
    for index, row in enumerate(mirror_rows):
        placed = rows.place_row(rows.Sheet(), row, -row.span(), 0)
        for x0, x1, finger in placed.gates:
            found.setdefault(finger.device, []).append(((x0 + x1) / 2000, index))
    return {device: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for device, points in found.items()}


def test_every_copy_of_the_reference_shares_its_rows(loaded):
    reference, branches, feeds = cell_rows.bias_mirrors(loaded.circuit)["iref"]
    assert reference == ("MR",)
    assert set(branches) == {"MDB", *(f"MD{bit}" for bit in range(cell_rows.BIAS_BITS))}
    assert set(feeds) == {"MFC", "MFL", "MFN"}
    counted = {}
    for row in cell_rows.bias_groups(loaded.circuit)["mirror_iref"]:
        order = row.order()
        assert order[0] == order[-1] == "dummy"
        for device in order:
            counted[device] = counted.get(device, 0) + 1
    counted.pop("dummy")
    fingers = {name: transistor.fingers for name, transistor in sizes(loaded).items()}
    assert counted == {name: fingers[name] for name in (*reference, *branches, *feeds)}


def test_reference_stands_among_the_dac_branches(loaded):
    _, branches, _ = cell_rows.bias_mirrors(loaded.circuit)["iref"]
    orders = [row.order() for row in cell_rows.bias_groups(loaded.circuit)["mirror_iref"]]
    holding = [index for index, order in enumerate(orders) if "MR" in order]
    assert any(device in branches for device in orders[min(holding) - 1])
    assert any(device in branches for device in orders[max(holding) + 1])
    for index in holding:
        order = orders[index]
        first = order.index("MR")
        last = len(order) - 1 - order[::-1].index("MR")
        assert any(device in branches for device in order[:first])
        assert any(device in branches for device in order[last + 1:])


def test_dac_branches_centre_on_the_reference(loaded):
    _, branches, _ = cell_rows.bias_mirrors(loaded.circuit)["iref"]
    found = centroids(cell_rows.bias_groups(loaded.circuit)["mirror_iref"])
    slot = 2 * (loaded.circuit.bias_cell.devices["reference"].l_um + rows.STRIPE / 1000)
    x, y = found["MR"]
    for device in (device for device in branches if sizes(loaded)[device].fingers >= 4):
        assert abs(found[device][0] - x) < slot, device
        assert abs(found[device][1] - y) < 1, device


def test_master_tail_is_folded_like_gm_units_tail(loaded):
    _, unit_tails = cell_rows.gm_unit_rows(loaded.circuit)
    unit = unit_tails[0]
    master = cell_rows.bias_groups(loaded.circuit)["master"]
    tails = [row for row in master if "MMT" in row.order()]
    islands = [island for row in tails for island in row.islands]
    for row in tails:
        assert (row.kind, row.length, row.width) == (unit.kind, unit.length, unit.width)
    for island in islands:
        assert 0 < len(island.fingers) <= cell_rows.TAIL_ROW_FINGERS
        assert {(finger.device, finger.gate, finger.length) for finger in island.fingers} == {("MMT", "vtail", 0)}
        assert island.nets == tuple("vss" if index % 2 == 0 else "mt" for index in range(len(island.fingers) + 1))
        assert island.bare == unit.islands[0].bare
    assert sum(len(island.fingers) for island in islands) == loaded.circuit.bias_cell.devices["master_tail"].fingers
    # the pair copy stands amid the tail rows
    index = next(index for index, row in enumerate(master) if "MMP" in row.order())
    assert 0 < index < len(master) - 1


def test_a_master_tail_unlike_gm_units_is_refused(loaded):
    with pytest.raises(PlacementError, match=r"bias\.MMT"):
        cell_rows.bias_groups(with_bias_device(loaded, "master_tail", l_um=1.0).circuit)


# LABELS

def test_every_net_is_labelled_and_the_ports_are_pins():
    drawing = kdb.Layout()
    drawing.read(str(built("build/layout/bias.gds")))
    top = drawing.cell("bias")
    # met3 labels, and the pin shapes that Magic writes under the ports' labels
    labels = top.shapes(drawing.find_layer(70, 5)).each(kdb.Shapes.STexts)
    texts = [(shape.text_string, shape.text_pos) for shape in labels]
    pins = kdb.Region(top.shapes(drawing.find_layer(70, 16)))
    nets = {net for _, *terminals, _ in cell_rows.BIAS_TRANSISTORS for net in terminals}

    def on_pin(where):
        return not pins.interacting(kdb.Region(kdb.Box(where, where).enlarged(1))).is_empty()

    assert {text for text, _ in texts} == nets
    assert {text for text, where in texts if on_pin(where)} == set(netlist.PORTS["bias"])


def test_no_two_nets_touch_in_the_placement(loaded):
    cell, _ = bias_layout.bias(loaded)
    assert rows.shorts(cell.sheet) == []


# DRAWN JUNCTIONS

def diffusion_areas(text):
    """{(gate, drain and source): {net: area}} of every transistor, its fingers summed."""
    found = {}
    for words in extracted.subcircuits(text)["bias"][1]:
        nets = [word for word in words[1:] if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        drain, gate, source = nets[:3]
        areas = found.setdefault((gate, frozenset((drain, source))), {})
        for net, key in ((drain, "ad"), (source, "as")):
            areas[net] = areas.get(net, 0.0) + float(sizes[key])
    return found


@pytest.mark.parametrize("device", ["MR", "MD0", "MD3", "MDB", "MMT", "MMP", "MNW", "MBN", "MKN"])
def test_drawn_junctions_are_those_magic_extracts(loaded, device):
    drain, gate, source = cell_rows.bias_nets(device)
    key = (gate, frozenset((drain, source)))
    drawn = diffusion_areas(netlist.bias(loaded))[key]
    found = diffusion_areas(built("build/extracted/bias.spice").read_text())[key]
    assert found == pytest.approx(drawn, rel=1e-3)
