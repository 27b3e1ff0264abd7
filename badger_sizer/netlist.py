from dataclasses import replace
from pathlib import Path

from . import cell_rows
from . import design as designs
from . import tiler
from .cell_rows import INTEGRATORS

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


# TRANSCONDUCTORS

MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
DIFFUSION_UM = 0.29     # drain and source extension of each finger, as in the gm/ID tables
CELLS = ("gm_unit", "integrator_x", "integrator_out", "drive", "bias", "image_filter")
PORTS = {
    "gm_unit": ("inp", "inn", "outp", "outn", "vtail", "vcasn", "vss"),
    "integrator_x": ("d_p", "d_n", "out_p", "out_n", "x_p", "x_n", "sense_p", "sense_n",
                     "vtail", "vcasn", "vcasp", "vcm", "vcmfb", "vdd", "vss"),
    "integrator_out": ("x_p", "x_n", "fb_p", "fb_n", "out_p", "out_n", "sense_p", "sense_n",
                       "vtail", "vcasn", "vcasp", "vcm", "vcmfb", "vdd", "vss"),
    "drive": ("inp", "inn", "d_p", "d_n", "sense_p", "sense_n", "vbn", "vbp", "vrn", "vrp", "vtp", "vtl",
              "vcm", "vcmfb", "vdd", "vss"),
    "bias": ("iref", *(f"trim{bit}" for bit in range(cell_rows.BIAS_BITS)), "vtail", "vcasn", "vcasp", "vcm", "vcmfb",
             "vbn", "vbp", "vtp", "vtl", "vdd", "vss"),
    "image_filter": ("inp", "inn", "outp", "outn", "iref", *(f"trim{bit}" for bit in range(cell_rows.BIAS_BITS)),
                     "vdd", "vss"),
}


def transistor(name, drain, gate, source, bulk, device: designs.Transistor, drawn=None):
    """One instance of nf fingers. drawn gives {net: [area, perimeter]} of the layout's stripes; without it
    every finger has its own drain and source, as in the gm/ID tables."""
    width = device.w_um * device.fingers
    if drawn is None:
        area = DIFFUSION_UM * width
        perimeter = 2 * (device.w_um + DIFFUSION_UM) * device.fingers
        sizes = (area, area, perimeter, perimeter)
    else:
        sizes = (drawn[drain][0], drawn[source][0], drawn[drain][1], drawn[source][1])
    return (f"X{name} {drain} {gate} {source} {bulk} {MODELS[device.device]} l={device.l_um:g} w={width:g} "
            f"nf={device.fingers} ad={sizes[0]:.4g} as={sizes[1]:.4g} pd={sizes[2]:.4g} ps={sizes[3]:.4g}")


def _header(name, design):
    return [f"* {name}", f"* written by badger-sizer netlist from {design.path}",
            f".subckt {name} {' '.join(PORTS[name])}"]


def gm_unit(design: designs.Design):
    unit = _circuit(design).gm_unit
    drawn = cell_rows.diffusions(design, "gm_unit")
    lines = _header("gm_unit", design)
    lines.append("* a rise of inp over inn draws current from outn; each pair finger has its own cascode "
                 "finger and node, diffusions as drawn")
    pair, cascode = (replace(unit[name], fingers=1) for name in ("pair", "cascode"))
    for letter in cell_rows.stack_fingers(unit["pair"].fingers):
        lines += [
            transistor(f"M1{letter}", f"a_n{letter}", "inp", "tail", "vss", pair, drawn[f"M1{letter}"]),
            transistor(f"M2{letter}", f"a_p{letter}", "inn", "tail", "vss", pair, drawn[f"M2{letter}"]),
            transistor(f"M3{letter}", "outn", "vcasn", f"a_n{letter}", "vss", cascode, drawn[f"M3{letter}"]),
            transistor(f"M4{letter}", "outp", "vcasn", f"a_p{letter}", "vss", cascode, drawn[f"M4{letter}"]),
        ]
    lines += [transistor("M5", "tail", "vtail", "vss", "vss", unit["tail"], drawn["M5"]), ".ends gm_unit"]
    return "\n".join(lines) + "\n"


def _load_and_cmfb(node, circuit, drawn):
    """Cascoded PMOS loads on both sides of a node, and the node's common-mode loop."""
    load, cmfb = circuit.load, circuit.cmfb
    capacitor = cmfb[f"compensation_{node}"]
    size = f"w={capacitor.w_um:g} l={capacitor.l_um:g}"
    return [
        "* loads",
        transistor("MLP", "lp", "control", "vdd", "vdd", load["source"], drawn["MLP"]),
        transistor("MLN", "ln", "control", "vdd", "vdd", load["source"], drawn["MLN"]),
        transistor("MCP", f"{node}_p", "vcasp", "lp", "vdd", load["cascode"], drawn["MCP"]),
        transistor("MCN", f"{node}_n", "vcasp", "ln", "vdd", load["cascode"], drawn["MCN"]),
        "* common-mode feedback: a rise of the sensed common mode raises the load gates",
        transistor("MSP", "mirror", "sense_p", "sp", "vss", cmfb["sense"], drawn["MSP"]),
        transistor("MRP", "control", "vcm", "sp", "vss", cmfb["sense"], drawn["MRP"]),
        transistor("MTP", "sp", "vcmfb", "vss", "vss", cmfb["tail"], drawn["MTP"]),
        transistor("MSN", "mirror", "sense_n", "sn", "vss", cmfb["sense"], drawn["MSN"]),
        transistor("MRN", "control", "vcm", "sn", "vss", cmfb["sense"], drawn["MRN"]),
        transistor("MTN", "sn", "vcmfb", "vss", "vss", cmfb["tail"], drawn["MTN"]),
        transistor("MMD", "mirror", "mirror", "vdd", "vdd", cmfb["mirror"], drawn["MMD"]),
        transistor("MMO", "control", "mirror", "vdd", "vdd", cmfb["mirror"], drawn["MMO"]),
        "* Miller compensation of the common-mode loop",
        f"XCCP {node}_p control {MIM} {size}",
        f"XCCN {node}_n control {MIM} {size}",
    ]


def integrator(name, design: designs.Design):
    circuit = _circuit(design)
    node, about, transconductors = INTEGRATORS[name]
    lines = _header(name, design) + [f"* {about}"]
    for gm, inputs, outputs in transconductors:
        lines += [f"XG{gm[2]}_{index} {inputs} {outputs} vtail vcasn vss gm_unit"
                  for index in range(circuit.integrators[gm])]
    if node == "x" and circuit.lead is not None:
        size = f"w={circuit.lead.w_um:g} l={circuit.lead.l_um:g}"
        lines += ["* phase lead beside gm1: node D to node X, bottom plate on D",
                  f"XCFP x_p d_p {MIM} {size}", f"XCFN x_n d_n {MIM} {size}"]
    lines += _load_and_cmfb(node, circuit, cell_rows.diffusions(design, name))
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def integrator_x(design: designs.Design):
    return integrator("integrator_x", design)


def integrator_out(design: designs.Design):
    return integrator("integrator_out", design)


# DRIVE

def drive(design: designs.Design):
    circuit = _circuit(design)
    if circuit.drive is None:
        raise designs.DesignError(f"{design.path}: no drive sized yet; run badger-sizer size")
    cell = circuit.drive
    drawn = cell_rows.diffusions(design, "drive")
    lines = _header("drive", design) + ["* input coupling: bottom plates on the input, top plates on the gates"]
    for side, (plus, minus) in (("n", ("gn_p", "gn_n")), ("p", ("gp_p", "gp_n"))):
        coupling = cell.coupling[side]
        size = f"w={coupling.unit.w_um:g} l={coupling.unit.l_um:g}"
        lines += [f"XC{side.upper()}P{index} {plus} inp {MIM} {size}" for index in range(coupling.count)]
        lines += [f"XC{side.upper()}N{index} {minus} inn {MIM} {size}" for index in range(coupling.count)]
    lines.append("* gate bias in triode, pairs in current reuse, self-connected load; a rise of inp over inn raises d_p over d_n")
    for name, drain, gate, source, bulk, key in cell_rows.DRIVE_TRANSISTORS:
        lines.append(transistor(name, drain, gate, source, bulk, cell.devices[key], drawn.get(name)))
    lines.append("* common-mode feedback of node D: a rise of the sensed common mode raises the NMOS tail's gate")
    for name, drain, gate, source, bulk, key in cell_rows.DRIVE_CMFB:
        lines.append(transistor(name, drain, gate, source, bulk, circuit.cmfb[key], drawn.get(name)))
    size = f"w={cell.compensation.w_um:g} l={cell.compensation.l_um:g}"
    lines += ["* Miller compensation of the common-mode loop", f"XCCP d_p control {MIM} {size}",
              f"XCCN d_n control {MIM} {size}", ".ends drive"]
    return "\n".join(lines) + "\n"


# BIAS

def bias(design: designs.Design):
    circuit = _circuit(design)
    if circuit.bias_cell is None:
        raise designs.DesignError(f"{design.path}: no bias cell sized yet; run badger-sizer size")
    cell = circuit.bias_cell
    drawn = cell_rows.diffusions(design, "bias")
    lines = _header("bias", design) + [
        "* iref is drawn out of the cell. The DAC's branches copy the reference a finger a unit, and the",
        "* base and each bit whose trim input is high flow into the master tail, which sets vtail. Every",
        "* other output is a replica of the device that it biases, fed by an untrimmed PTAT copy."]
    for name, drain, gate, source, bulk, key in cell_rows.BIAS_TRANSISTORS:
        lines.append(transistor(name, drain, gate, source, bulk, cell.devices[key], drawn.get(name)))
    lines.append(".ends bias")
    return "\n".join(lines) + "\n"


# BLOCK

TRIMS = " ".join(f"trim{bit}" for bit in range(cell_rows.BIAS_BITS))
BIASES = "vtail vcasn vcasp vcm vcmfb"
# instance: (cell, nets in the order of its ports)
BLOCK = {
    "xb": ("bias", f"iref {TRIMS} {BIASES} vbn vbp vtp vtl vdd vss"),
    "xd": ("drive", "inp inn d_p d_n d_p d_n vbn vbp vdd vss vtp vtl vcm vcmfb vdd vss"),
    "xx": ("integrator_x", f"d_p d_n outp outn x_p x_n x_p x_n {BIASES} vdd vss"),
    "xc1": ("cap_array_c1", "x_p x_n vss"),
    "xo": ("integrator_out", f"x_p x_n outp outn outp outn outp outn {BIASES} vdd vss"),
    "xc2": ("cap_array_c2", "outp outn d_p d_n vss"),
}


def image_filter(design: designs.Design):
    _circuit(design)
    lines = _header("image_filter", design) + [
        "* node D between the drive and C2, node X on C1, node out at the outputs; each CMFB senses its own node",
        "* and the drive's triode gate biases sit at the rails"]
    for instance, (cell, nets) in BLOCK.items():
        ports = ARRAYS[cell]["ports"] if cell in ARRAYS else PORTS[cell]
        if len(nets.split()) != len(ports):
            raise designs.DesignError(f"image_filter: {len(nets.split())} nets for the {len(ports)} ports of {cell}")
        lines.append(f"{instance} {nets} {cell}")
    lines.append(".ends image_filter")
    return "\n".join(lines) + "\n"


def _circuit(design):
    if design.circuit is None:
        raise designs.DesignError(f"{design.path}: no transconductors sized yet; run badger-sizer size")
    return design.circuit


WRITERS = {"gm_unit": gm_unit, "integrator_x": integrator_x, "integrator_out": integrator_out, "drive": drive,
           "bias": bias, "image_filter": image_filter}


def write(design: designs.Design, out_dir, cells=designs.ARRAYS):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in cells:
        path = out_dir / f"{name}.spice"
        path.write_text(WRITERS[name](design) if name in WRITERS else cap_array(name, design))
        written.append(path)
    return written
