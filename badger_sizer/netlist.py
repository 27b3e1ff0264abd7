from pathlib import Path

from . import design as designs
from . import tiler

MIM = "sky130_fd_pr__cap_mim_m3_1"

# top plate first, as the kit's model and Magic's extraction order them
ARRAYS = {
    "cap_array_c1": {"ports": ("x_p", "x_n", "vss"), "plus": ("x_p", "vss"), "minus": ("x_n", "vss")},
    "cap_array_c2": {"ports": ("out_p", "out_n", "d_p", "d_n", "vss"), "plus": ("out_p", "d_p"),
                     "minus": ("out_n", "d_n")},
}


def dummy_count(count):
    grid = tiler.with_ring(tiler.interleave(count))
    return sum(role in ("ring", "hole") for row in grid for role in row)


def cap_array(name, design: designs.Design):
    spec = ARRAYS[name]
    count = design.units_per_side[name]
    size = f"w={design.mim_unit.w_um:g} l={design.mim_unit.l_um:g}"
    lines = [
        f"* {name}: {count} MiM units per side and {dummy_count(count)} grounded dummies",
        f"* written by badger-sizer netlist from {design.path}",
        f".subckt {name} {' '.join(spec['ports'])}",
    ]
    for index in range(count):
        lines.append(f"XCP{index} {spec['plus'][0]} {spec['plus'][1]} {MIM} {size}")
    for index in range(count):
        lines.append(f"XCN{index} {spec['minus'][0]} {spec['minus'][1]} {MIM} {size}")
    for index in range(dummy_count(count)):
        lines.append(f"XCD{index} vss vss {MIM} {size}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write(design: designs.Design, out_dir, cells=designs.ARRAYS):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in cells:
        path = out_dir / f"{name}.spice"
        path.write_text(cap_array(name, design))
        written.append(path)
    return written
