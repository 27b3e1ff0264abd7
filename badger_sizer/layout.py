import subprocess
from pathlib import Path

from . import bias_layout
from . import block_layout
from . import design as designs
from . import drive_layout
from . import kit as kits
from . import placer
from . import tiler

DRAWN = placer.CELLS + ("drive", "bias")
BLOCK = "image_filter"

NETS = {
    "cap_array_c1": {"top_p": "x_p", "top_n": "x_n", "bottom_p": "vss", "bottom_n": "vss", "ground": "vss"},
    "cap_array_c2": {"top_p": "out_p", "top_n": "out_n", "bottom_p": "d_p", "bottom_n": "d_n", "ground": "vss"},
}


# Magic extracts met4 over the capm as coupling to the met3 plate, which the capm screens
# in silicon, so the top-plate contact covers only a fifth of the plate width.
CONTACT_COVER_PCT = 20


class LayoutError(Exception):
    pass


def unit_cell_name(unit: designs.MimUnit):
    return f"mim_unit_w{unit.w_um:g}_l{unit.l_um:g}".replace(".", "p")


def run_magic(script: Path, workdir: Path, kit="sky130"):
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kits.magicrc(kit)), script.name]
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=600)
    except FileNotFoundError as error:
        raise LayoutError("magic is not on PATH") from error
    log = workdir / (script.stem + ".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise LayoutError(f"magic failed on {script} (exit {result.returncode}); see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if line.startswith("Error") or "error while" in line.lower():
            raise LayoutError(f"magic reported '{line.strip()}' on {script}; see {log}")
    return result


def unit_script(unit: designs.MimUnit, cell):
    return "\n".join([
        "drc off",
        "cellname rename (UNNAMED) unit_holder",
        "load unit_holder",
        "box 0 0 0 0",
        f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 u0 w {unit.w_um:g} l {unit.l_um:g} nx 1 ny 1 ccov {CONTACT_COVER_PCT}",
        "set generated [lindex [cellname list children unit_holder] 0]",
        f"cellname rename $generated {cell}",
        f"load {cell}",
        f"save {cell}",
        f"gds write {cell}_shape.gds",
        "quit -noprompt",
    ]) + "\n"


def read_unit_shape(gds: Path) -> tiler.UnitShape:
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def boxes(layer, datatype):
        region = db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        region.merge()
        scale = layout.dbu * 1000
        return [tuple(round(value * scale) for value in (box.left, box.bottom, box.right, box.top))
                for box in (polygon.bbox() for polygon in region.each())]

    plates, caps, metals = boxes(70, 20), boxes(89, 44), boxes(71, 20)
    if len(plates) != 1 or len(caps) != 1 or len(metals) != 2:
        raise LayoutError(f"{gds}: the generated unit is not one plate, one capm and two met4 shapes")
    cap = caps[0]

    def over_cap(box):
        return box[0] < cap[2] and box[2] > cap[0] and box[1] < cap[3] and box[3] > cap[1]

    top_plate = [box for box in metals if over_cap(box)]
    strip = [box for box in metals if not over_cap(box)]
    if len(top_plate) != 1 or len(strip) != 1:
        raise LayoutError(f"{gds}: cannot tell the unit's top plate from its bottom-plate strip")
    return tiler.UnitShape(plates[0], cap, top_plate[0], strip[0])


def mim_cell(unit: designs.MimUnit, out_dir: Path, kit):
    """Generate one MiM cell in Magic and read its shape back."""
    cell = unit_cell_name(unit)
    script = out_dir / f"{cell}.tcl"
    script.write_text(unit_script(unit, cell))
    run_magic(script, out_dir, kit)
    return cell, read_unit_shape(out_dir / f"{cell}_shape.gds")


def _draw(cell: placer.Cell, out_dir: Path, kit, text=None):
    script = out_dir / f"{cell.name}.tcl"
    if text is None:
        labels = [(net, box) for net, box in cell.pins.items()]
        text = placer.magic_script(cell, labels)
    script.write_text(text)
    run_magic(script, out_dir, kit)
    if not (out_dir / f"{cell.name}.gds").is_file():
        raise LayoutError(f"magic wrote no {cell.name}.gds; see {out_dir / (cell.name + '.log')}")


def capacitors(name, design: designs.Design, out_dir: Path):
    """The integrator's MiM capacitors in the order they stand in their row, the lead capacitors outermost."""
    circuit = design.circuit
    node = "x" if name == "integrator_x" else "out"
    found = []
    if node == "x" and circuit.lead is not None:
        found.append(("XCFP", circuit.lead, "x_p", "d_p"))
    found.append(("XCCP", circuit.cmfb[f"compensation_{node}"], f"{node}_p", "control"))
    found.append(("XCCN", circuit.cmfb[f"compensation_{node}"], f"{node}_n", "control"))
    if node == "x" and circuit.lead is not None:
        found.append(("XCFN", circuit.lead, "x_n", "d_n"))
    drawn = []
    for device, unit, top, bottom in found:
        cell, shape = mim_cell(unit, out_dir, design.kit)
        drawn.append(placer.Capacitor(device, cell, shape, top, bottom))
    return drawn


def transconductors(design: designs.Design, out_dir: Path, cells):
    built = {}
    unit = placer.gm_unit(design)
    _draw(unit, out_dir, design.kit)
    built["gm_unit"] = unit
    for name in cells:
        if name == "gm_unit":
            continue
        if name == "bias":
            cell, names = bias_layout.bias(design)
            _draw(cell, out_dir, design.kit, bias_layout.magic_script(cell, names))
            built[name] = cell
            continue
        if name == "drive":
            cell = drive_layout.drive(design, drive_layout.capacitor_list(
                design, lambda mim_unit: mim_cell(mim_unit, out_dir, design.kit)))
        else:
            cell = placer.integrator(design, name, unit, capacitors(name, design, out_dir))
        _draw(cell, out_dir, design.kit)
        built[name] = cell
    return built


def build(design: designs.Design, out_dir: Path, cells=designs.ARRAYS):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    built = {}

    # the block is drawn from every one of its cells as this run builds them
    with_block = BLOCK in cells
    cells = [name for name in cells if name != BLOCK]
    if with_block:
        cells += [cell for cell in block_layout.CELLS if cell not in cells]

    drawn = [name for name in cells if name in DRAWN]
    if drawn:
        built.update(transconductors(design, out_dir, drawn))
    arrays = [name for name in cells if name not in DRAWN]
    if arrays:
        cell, unit = mim_cell(design.mim_unit, out_dir, design.kit)
    for name in arrays:
        array = tiler.tile(name, design.units_per_side[name], unit, NETS[name])
        script = out_dir / f"{name}.tcl"
        script.write_text(tiler.magic_script(array, cell))
        run_magic(script, out_dir, design.kit)
        if not (out_dir / f"{name}.gds").is_file():
            raise LayoutError(f"magic wrote no {name}.gds; see {out_dir / (name + '.log')}")
        built[name] = array
    if with_block:
        built[BLOCK] = filter_block(built, out_dir, design.kit)
    return built


def filter_block(built, out_dir: Path, kit):
    """image_filter from the cells in built, whose GDS this run wrote to out_dir."""
    drawn = block_layout.plan(built, out_dir)
    script = out_dir / f"{BLOCK}.tcl"
    script.write_text(block_layout.magic_script(drawn))
    run_magic(script, out_dir, kit)
    if not (out_dir / f"{BLOCK}.gds").is_file():
        raise LayoutError(f"magic wrote no {BLOCK}.gds; see {out_dir / (BLOCK + '.log')}")
    return block_layout.as_cell(drawn)
