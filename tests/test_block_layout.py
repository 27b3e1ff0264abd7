import dataclasses
import json
import re
import shutil
import subprocess

import klayout.db as kdb
import pytest

from badger_sizer import bias_layout, block_layout, design, drive_layout, layout, netlist, placer, tiler, wires
from conftest import ROOT, built, signoff_run

GDS = "build/layout/image_filter.gds"
PAIRS = [("d_p", "d_n"), ("x_p", "x_n"), ("outp", "outn"), ("inp", "inn")]

# The cells' own wiring of each pair is matched within 2 % by their tests, and the block draws both wires of
# a pair the same: the trunks span the same levels and the node D straps start together. What is left is the
# spacing between the two node D climbs and, in the whole nets, the turns of the CMFB sense wires.
MISMATCH = 0.01


def generate(unit):
    """A MiM unit's cell and shape as `badger-sizer layout` drew them, read back from the build."""
    cell = layout.unit_cell_name(unit)
    return cell, layout.read_unit_shape(built(f"build/layout/{cell}_shape.gds"))


def cells_of(loaded):
    """Every cell of the block as layout.build makes it, without running Magic again."""
    folder = built(GDS).parent
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(layout, "mim_cell", lambda unit, out_dir, kit: generate(unit))
        found = {"gm_unit": placer.gm_unit(loaded)}
        for name in ("integrator_x", "integrator_out"):
            found[name] = placer.integrator(loaded, name, found["gm_unit"], layout.capacitors(name, loaded, folder))
    found["drive"] = drive_layout.drive(loaded, drive_layout.capacitor_list(loaded, generate))
    found["bias"], _ = bias_layout.bias(loaded)
    _, unit = generate(loaded.mim_unit)
    for name in design.ARRAYS:
        found[name] = tiler.tile(name, loaded.units_per_side[name], unit, layout.NETS[name])
    return found


@pytest.fixture(scope="module")
def loaded():
    return design.load(ROOT / "design/image_filter.toml")


@pytest.fixture(scope="module")
def cells(loaded):
    return cells_of(loaded)


@pytest.fixture(scope="module")
def block(cells):
    return block_layout.Plan(cells, built(GDS).parent).build()


def top_cell():
    drawing = kdb.Layout()
    drawing.read(str(built(GDS)))
    return drawing, drawing.cell("image_filter")


def magic_file():
    return built("build/layout/image_filter.mag").read_text()


# OUTLINE AND CELLS

def test_area_is_the_outline_of_the_plan(block):
    # the area by hand is the width times the height of the outer ring, which is the top cell's bounding box
    _, top = top_cell()
    box = top.dbbox()
    assert (round(box.width() * 1000), round(box.height() * 1000)) == (block.width, block.height)
    area = box.width() * box.height()
    assert area < 0.3e6, "over the stretch row of 0.3 mm2"
    assert sum(placed.dbbox().area() for placed in top.each_inst()) < area


@pytest.fixture(scope="module")
def area_figure(tmp_path_factory):
    """signoff's image_filter.area_um2: from CI's signoff run, or from an LVS run of its own."""
    run = signoff_run()
    if run is None:
        run = tmp_path_factory.mktemp("lvs")
        result = subprocess.run(["signoff", "run", "signoff/image_filter.toml", "--only", "lvs", "--out", str(run)],
                                cwd=ROOT, capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return json.loads((run / "report.json").read_text())["figures"]["image_filter.area_um2"]


def test_area_figure_against_the_drawn_outline(area_figure):
    # by hand: the outer ring's corners, read from the GDS, width times height
    _, top = top_cell()
    box = top.dbbox()
    assert area_figure == pytest.approx(box.width() * box.height(), rel=1e-4)


def test_every_cell_is_placed_once_under_its_schematic_name():
    found = dict((name, cell) for cell, name in re.findall(r"^use (\S+)\s+(\S+)$", magic_file(), re.MULTILINE))
    assert found == {instance: cell for instance, (cell, _) in netlist.BLOCK.items()}
    _, top = top_cell()
    placed = [instance.cell.name for instance in top.each_inst()]
    assert sorted(placed) == sorted(cell for cell, _ in netlist.BLOCK.values())


def test_ports_are_labelled_on_metal_in_the_subckt_order():
    ports = re.findall(r"^rlabel (metal\d) .* (\S+)\nport (\d+) ", magic_file(), re.MULTILINE)
    assert [name for _, name, _ in ports] == list(netlist.PORTS["image_filter"])
    assert [int(index) for _, _, index in ports] == list(range(1, len(ports) + 1))
    drawing, top = top_cell()
    on_metal = {text for text, _, _ in wires.labels_of(drawing, top)}
    assert set(netlist.PORTS["image_filter"]) <= on_metal


def test_inner_nets_carry_plain_labels():
    text = magic_file()
    for net in block_layout.INNER:
        assert re.search(rf"^rlabel metal\d .* {net}$", text, re.MULTILINE), net
        assert not re.search(rf"^rlabel metal\d .* {net}\nport ", text, re.MULTILINE), net


# WIRING

@pytest.mark.parametrize("own", [False, True], ids=["whole nets", "block wiring"])
def test_differential_wires_are_equally_long(own):
    lengths = block_layout.wire_lengths(built(GDS), [net for pair in PAIRS for net in pair], own=own)
    for plus, minus in PAIRS:
        assert lengths[plus] > 0
        assert wires.mismatch(lengths, plus, minus) <= MISMATCH, (plus, minus, lengths[plus], lengths[minus])


def test_block_wires_clear_every_other_net(block):
    assert block.check() == []


def test_clearance_check_finds_shorts_and_near_misses(block):
    trunk = next(box for box in block.boxes if box.layer == "m4" and box.net == "x_p" and box.y1 - box.y0 > 50000)
    middle = (trunk.y0 + trunk.y1) // 2
    index = block.index
    across = (trunk.x0 - 2000, middle, trunk.x1 + 2000, middle + 400)
    assert index.conflicts("m4", across, "vss")
    # the same net touching is one wire, but 0.1 um apart it breaks the spacing rule all the same
    assert not index.conflicts("m4", (trunk.x1, middle, trunk.x1 + 200, middle + 400), "x_p")
    assert index.conflicts("m4", (trunk.x1 + 100, middle, trunk.x1 + 250, middle + 400), "x_p")


# INPUTS

def test_missing_cell_is_refused(cells):
    partial = {name: cell for name, cell in cells.items() if name != "cap_array_c2"}
    with pytest.raises(block_layout.BlockError, match="cap_array_c2"):
        block_layout.Plan(partial, built(GDS).parent)


def test_garbled_gds_is_refused(cells, tmp_path):
    for cell in block_layout.CELLS:
        shutil.copy(built(f"build/layout/{cell}.gds"), tmp_path)
    (tmp_path / "drive.gds").write_bytes(b"not a stream file")
    with pytest.raises(block_layout.BlockError, match="drive"):
        block_layout.Plan(cells, tmp_path)


def test_pin_off_its_metal_is_refused(cells):
    moved = dict(cells)
    bias = cells["bias"]
    pins = dict(bias.pins)
    pins["iref"] = dataclasses.replace(pins["iref"], x0=pins["iref"].x0 - 50000, x1=pins["iref"].x1 - 50000)
    moved["bias"] = dataclasses.replace(bias, pins=pins)
    with pytest.raises(block_layout.BlockError, match="iref"):
        block_layout.Plan(moved, built(GDS).parent)


def test_half_the_c1_units_still_give_a_clear_block(loaded, cells, tmp_path):
    # the half_units fault draws C1 with half its units; the block must still be drawn from that array
    counts = dict(loaded.units_per_side)
    counts["cap_array_c1"] //= 2
    halved = dataclasses.replace(loaded, units_per_side=counts)
    for cell in block_layout.CELLS:
        shutil.copy(built(f"build/layout/{cell}.gds"), tmp_path)
    smaller = layout.build(halved, tmp_path, ["cap_array_c1"])["cap_array_c1"]
    found = dict(cells, cap_array_c1=smaller)
    drawn = block_layout.Plan(found, tmp_path).build()
    assert drawn.check() == []
    assert len([unit for unit in smaller.units if unit.role in ("+", "-")]) == counts["cap_array_c1"] * 2
