import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bias as bias_cells
from . import design as designs
from . import drive as drives
from . import gmid
from . import kit as kits
from . import measure
from . import measured as measureds
from . import synthesis
# what the sizing of every cell shares, importable from here as before
from .devices import (COMMAND, PROCESS_CORNERS, ROOM, TEMPERATURES, VDD, Bias, Device, Lookup, Point, SizingError,
                      kelvin, ptat)
from .cell_rows import BIAS_SWITCHES
from .printing import fixed, significant
from .sizing_report import bench_values, report_rst
from .transconductors import (CASCODE_LAG_DEG, CASCODE_LENGTHS, CMFB_MIRROR_GM_ID, CMFB_MIRROR_LENGTH,
                              CMFB_SENSE_LENGTH, CMFB_TAIL_LENGTH, CMFB_TAIL_UA, LEAD_SIDE_UM, LOAD_CASCODE_GM_ID,
                              LOAD_CASCODE_LENGTH, LOAD_GM_ID, LOAD_LENGTH, QZ_MIN, SATURATION_MARGIN, TAIL_LENGTH,
                              Sizes, _even, _fingers_for, _tail_fingers, all_points, choose_bias, choose_pair,
                              compensation_ff, corner_codes, drawn_junctions, headroom, lead_ff, mim_side_um,
                              node_conductance, noise_factor, operating_point, trim_factors, worst_margin)

SYNTHESIZED = Path("design/synthesized.toml")


# SIZING

@dataclass
class Result:
    sizes: Sizes
    bias: Bias
    codes: dict
    compensation_um: dict
    node_ff: dict
    notch_hz: float
    c1_ff: float
    found: list
    conductance: dict
    noise: tuple
    input_ff: float
    load_gate: float
    lead_um: float = None       # side of the lead capacitor, None for no lead
    lead_ff: float = 0.0        # its nominal capacitance
    drive: drives.DriveSizes = None
    drive_margin: tuple = None  # least (margin V, device, corner, temperature) of the drive
    block_ma: dict = None       # the block's current at ss_high 85 C by part
    bias_cell: bias_cells.BiasSizes = None


def _synthesized(path):
    data = designs.read_toml(path, SizingError, "the synthesis result")
    try:
        units = {key: int(data["units"][key]) for key in ("gm1", "gm2", "gm3", "gm4", "c1", "c2")}
        return units, float(data["units"]["gm_unit_us"]), float(data["targets"]["zero_mhz"]) * 1e6, data
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: missing or garbled key {error}") from error


def _needed_gm(inputs, units):
    """gm over the unit that puts the pole back at each capacitor corner, as the synthesis trims."""
    counts = _counts(units)
    return {corner: float(synthesis.trim(inputs, counts, corner)[0]) for corner in synthesis.CAP_CORNERS}


def size(tables, inputs, synthesized=SYNTHESIZED, corners=None, measured_drive=None):
    """measured_drive, the drive of the design measured, gives the gates' wiring: (design drive, measured drive)."""
    units, unit_us, notch_hz, _ = _synthesized(synthesized)
    corners = corners or _corners(inputs)
    finger = float(next(iter(next(iter(tables.tables.values())).values())).header["width_um"])
    per_node = {"x": units["gm1"] + units["gm2"], "out": units["gm3"] + units["gm4"]}

    # pair at the inversion level of least PTAT drift
    gm_id, pair, current, drift = choose_pair(tables, unit_us, 1.15, finger)

    # cascode: the longest whose node lags at most CASCODE_LAG_DEG at 100 MHz
    look = Lookup(tables, "tt", ROOM)
    for length in CASCODE_LENGTHS:
        cascode = Device("nfet", length, pair.fingers, finger)
        upper = look.point(cascode, current, 0.5, 0.6)
        lower = look.point(pair, current, 0.3, 0.35)
        drain, source = drawn_junctions(pair, cascode)
        node_f = (tables.lookup("nfet", "cdb", l=pair.length, vgs=lower.vgs, vds=0.3, vsb=0.35) * drain
                  + tables.lookup("nfet", "cgd", l=pair.length, vgs=lower.vgs, vds=0.3, vsb=0.35)) * pair.width
        node_f += (tables.lookup("nfet", "cgs", l=length, vgs=upper.vgs, vds=0.5, vsb=0.6)
                   + tables.lookup("nfet", "csb", l=length, vgs=upper.vgs, vds=0.5, vsb=0.6) * source) * cascode.width
        lag = math.degrees(math.atan(1e8 * 2 * math.pi * node_f / (upper.gm + upper.gmb)))
        if lag <= CASCODE_LAG_DEG:
            break
    else:
        raise SizingError(f"no cascode length keeps the lag of its node within {CASCODE_LAG_DEG} degrees")

    # tail: fingers for Vdsat at most TAIL_VDSAT at 85 C on the top code, filled in below
    load_current = max(per_node.values()) * current
    sizes = Sizes(
        unit_us=unit_us, gm_id=gm_id, unit_current=current, pair=pair, cascode=cascode,
        tail=Device("nfet", TAIL_LENGTH, 1, finger),
        load=Device("pfet", LOAD_LENGTH, _even(_fingers_for(tables, "pfet", LOAD_LENGTH, load_current, LOAD_GM_ID,
                                                            finger, 0.3)), finger),
        load_cascode=Device("pfet", LOAD_CASCODE_LENGTH, _even(_fingers_for(tables, "pfet", LOAD_CASCODE_LENGTH,
                                                                            load_current, LOAD_CASCODE_GM_ID, finger,
                                                                            0.35, 0.3)), finger),
        cmfb_sense=Device("nfet", CMFB_SENSE_LENGTH, 2, finger),
        cmfb_mirror=Device("pfet", CMFB_MIRROR_LENGTH, _fingers_for(tables, "pfet", CMFB_MIRROR_LENGTH, CMFB_TAIL_UA * 1e-6,
                                                                    CMFB_MIRROR_GM_ID, finger, 0.9), finger),
        cmfb_tail=Device("nfet", CMFB_TAIL_LENGTH, 1, finger),
        units_per_node=per_node, drift=drift)
    bias = Bias(1.15, 0.0, 0.0)
    sizes.trim_factor, sizes.nominal_code = trim_factors(tables, sizes, bias)
    sizes.tail = _tail_fingers(tables, sizes.tail, 2 * current * sizes.trim_factor[-1])
    _quantize(sizes)
    sizes.cmfb_tail = _tail_fingers(tables, sizes.cmfb_tail, CMFB_TAIL_UA * 1e-6)

    # codes, biases, then the codes again at the chosen common mode
    needed = _needed_gm(inputs, units)
    codes = corner_codes(tables, sizes, bias, corners, needed)
    bias = choose_bias(tables, sizes, codes, corners)
    bias = Bias(bias.vcm, min(bias.vcasn, bias_cells.VCASN_HIGHEST), bias.vcasp)
    sizes.trim_factor, sizes.nominal_code = trim_factors(tables, sizes, bias)
    _quantize(sizes)
    codes = corner_codes(tables, sizes, bias, corners, needed)
    sizes.bias = bias

    # checks from the tables at every corner and both temperatures
    found = all_points(tables, sizes, bias, codes, corners)
    table = headroom(found)
    try:
        measure.check_saturation(table, table, SATURATION_MARGIN)
    except measure.MeasureError as error:
        raise SizingError(str(error)) from error
    c1_ff = units["c1"] * inputs.unit_ff["nom"]
    budget = 2 * math.pi * notch_hz * c1_ff * 1e-15 / QZ_MIN
    conductance = {}
    for corner, temperature, node, points, _ in found:
        value = node_conductance(points, per_node[node])
        conductance[(corner, temperature, node)] = value
        if node == "x" and value >= budget:
            raise SizingError(f"node X conductance {value * 1e6:.2f} uS at {corner} {temperature:g} C is not "
                              f"below wz C1/{QZ_MIN:g} = {budget * 1e6:.2f} uS")

    # compensation of the common-mode loops on each node's capacitance
    capacitance = synthesis.capacitances(inputs, _counts(units))
    node_ff = {"x": float((capacitance[0] + capacitance[2])[0]) * 1e15,
               "out": float((capacitance[1] + capacitance[3])[0]) * 1e15}
    compensation = {node: mim_side_um(value) for node, value in compensation_ff(tables, sizes, node_ff).items()}
    noise = noise_factor(tables, sizes, bias, codes["tt"], per_node["x"])
    points, nodes = operating_point(tables, sizes, "tt", ROOM, sizes.nominal_code, bias, per_node["x"])

    # phase lead beside gm1, from the effective zero Q measured on the cells
    try:
        cells = measureds.load(inputs.measured_path)
    except measureds.MeasuredError as error:
        raise SizingError(str(error)) from error
    lead = lead_ff(cells, unit_us * 1e-6, units["gm1"], notch_hz)
    lead_um = None
    if lead > 0:
        lead_um = mim_side_um(lead)
        if lead_um < LEAD_SIDE_UM:
            raise SizingError(f"a lead of {lead:.1f} fF needs a MiM side of {lead_um:g} um, below the "
                              f"kit generator's {LEAD_SIDE_UM:g} um")
        lead = kits.mim_law("nom").unit_ff(lead_um, lead_um)

    # the drive, for the synthesis's gmd and gL on node D's capacitance
    gmd_ms, gl_ms = _drive_targets(synthesized)
    cmfb = {"sense": sizes.cmfb_sense, "mirror": sizes.cmfb_mirror, "tail": sizes.cmfb_tail, "tail_ua": CMFB_TAIL_UA}
    gain = 10 ** (inputs.drive_gain_db / 20) * (inputs.coupling_ratio + 1) / inputs.coupling_ratio
    node_d_ff = float((capacitance[1] + capacitance[4])[0]) * 1e15
    wiring = {"n": 0.0, "p": 0.0}
    if measured_drive is not None and None not in measured_drive:
        drawn, gates = measured_drive
        wiring = {side: max(0.0, getattr(gates, f"cin_{side}_ff") - drawn.cin_ff[side]) for side in wiring}
    drive = drives.size(tables, gmd_ms, gl_ms, inputs.coupling_ratio, gain, bias.vcm, cmfb, node_d_ff, wiring)
    drive_margin = drives.check_headroom(drives.headroom(tables, drive, bias.vcm, cmfb))
    gm_unit = {"pair": sizes.pair, "cascode": sizes.cascode, "tail": sizes.tail}
    bias_cell, _ = bias_cells.size(tables, gm_unit, sizes.load_cascode, cmfb, drive, bias, current, sizes.trim_factor)
    block = block_current_ma(sizes, codes, drive, bias_cell)
    if sum(block.values()) > inputs.current_budget_ma:
        raise SizingError(f"the block draws {sum(block.values()):.2f} mA at {CURRENT_CORNER} "
                          f"{CURRENT_TEMPERATURE:g} C, over the {inputs.current_budget_ma:g} mA budget")
    return Result(sizes, bias, codes, compensation, node_ff, notch_hz, c1_ff, found, conductance, noise,
                  points["pair"].cgg * 1e15, nodes["control"], lead_um, lead, drive, drive_margin, block, bias_cell)


def _quantize(sizes):
    """The trim ladder as the bias cell's DAC makes it: whole units of the reference into the master tail."""
    _, _, sizes.trim_factor = bias_cells.ladder(sizes.trim_factor, sizes.unit_current, sizes.tail)
    sizes.nominal_code = int(np.argmin([abs(factor - 1) for factor in sizes.trim_factor]))


CURRENT_CORNER = "ss_high"
CURRENT_TEMPERATURE = 85.0


def block_current_ma(sizes, codes, drive, bias_cell):
    """Every tail at ss_high 85 C on its code, and the bias cell's supply current there."""
    scale = ptat(CURRENT_TEMPERATURE)
    units = sum(sizes.units_per_node.values())
    tail = 2 * sizes.unit_current * sizes.trim_factor[codes[CURRENT_CORNER]]
    cmfb = 2 * CMFB_TAIL_UA * 1e-6
    return {"integrators": (units * tail + 2 * cmfb) * scale * 1e3,
            "drive": (2 * drive.pair_p_ua * 1e-6 + cmfb) * scale * 1e3,
            "bias cell": bias_cell.current_ua(codes[CURRENT_CORNER], CURRENT_TEMPERATURE) * 1e-3}


def _drive_targets(path):
    data = designs.read_toml(path, SizingError, "the synthesis result")
    try:
        return float(data["drive"]["gmd_ms"]), float(data["drive"]["gl_ms"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"{path}: missing or garbled key drive.{error}") from error


def _counts(units):
    return synthesis.Counts(*(np.atleast_1d(float(value)) for value in (
        units["gm1"], units["gm2"], units["gm4"], units["c1"], units["c2"], 0.0, 0.0)))


def _corners(inputs):
    data = designs.read_toml(inputs.path.parent.parent / "signoff/image_filter.limits.toml", SizingError, "the limits")
    return list(data.get("corner", []))


# DESIGN FILE

def _number_list(values, digits):
    rows = [", ".join(fixed(value, digits) for value in values[start:start + 8]) for start in range(0, len(values), 8)]
    return "[\n    " + ",\n    ".join(rows) + ",\n]"


def design_toml(result, inputs, design, synthesized=SYNTHESIZED):
    sizes, bias = result.sizes, result.bias
    units, _, _, _ = _synthesized(synthesized)
    worst_margin_v, where = worst_margin(result.found)
    worst_x = max(value for (corner, temperature, node), value in result.conductance.items() if node == "x")
    tail_ua = [sizes.unit_current * 2 * factor * 1e6 for factor in sizes.trim_factor]
    side_x, side_out = (significant(result.compensation_um[node]) for node in ("x", "out"))
    drift = ", ".join(f"{corner} = {fixed(100 * value, 2)}" for corner, value in sizes.drift.items())
    lines = [
        f"# Generated by `{COMMAND}` from {synthesized}, {inputs.path} and the gm/ID tables. "
        "Do not edit: run the command.",
        "",
        f'kit = "{design.kit}"',
        "",
        "[mim_unit]",
        f"w_um = {significant(design.mim_unit.w_um)}",
        f"l_um = {significant(design.mim_unit.l_um)}",
        "",
        "[cap_array_c1]",
        f"units_per_side = {units['c1']}",
        "",
        "[cap_array_c2]",
        f"units_per_side = {units['c2']}",
        "",
        "[gm_unit]    # NMOS pair, NMOS cascodes, NMOS tail",
        f"gm_us = {significant(sizes.unit_us)}           # each pair device, tt 27 C, at current_ua",
        f"gm_id = {significant(sizes.gm_id)}",
        f"current_ua = {fixed(sizes.unit_current * 1e6, 3)}    # each pair device at 27 C for the unit gm",
        f"pair = {sizes.pair.toml()}",
        f"cascode = {sizes.cascode.toml()}",
        f"tail = {sizes.tail.toml()}",
        "",
        "[integrators]    # gm_unit instances",
        f"gm1 = {units['gm1']}",
        f"gm2 = {units['gm2']}",
        f"gm3 = {units['gm3']}",
        f"gm4 = {units['gm4']}",
        "",
        *(["[lead]    # MiM from each side of node D to the same side of node X, beside gm1, "
           "centred on the measured zero Q",
           f"capacitor = {{w_um = {fixed(result.lead_um, 2)}, l_um = {fixed(result.lead_um, 2)}}}    "
           f"# {fixed(result.lead_ff, 1)} fF nominal",
           ""] if result.lead_um is not None else []),
        "[load]    # each side of node X and node out, gate driven by the node's CMFB",
        f"source = {sizes.load.toml()}",
        f"cascode = {sizes.load_cascode.toml()}",
        "",
        "[cmfb]    # two NMOS sense pairs against vcm, PMOS mirror, Miller capacitors to the amplifier output",
        f"tail_ua = {significant(CMFB_TAIL_UA)}           # each sense pair at 27 C, untrimmed PTAT",
        f"sense = {sizes.cmfb_sense.toml()}",
        f"mirror = {sizes.cmfb_mirror.toml()}",
        f"tail = {sizes.cmfb_tail.toml()}",
        f"compensation_x = {{w_um = {side_x}, l_um = {side_x}}}",
        f"compensation_out = {{w_um = {side_out}, l_um = {side_out}}}",
        "",
        "[bias]    # the replicas of the bias cell make these at tt 27 C",
        f"vcm = {fixed(bias.vcm, 3)}",
        f"vcasn = {fixed(bias.vcasn, 3)}",
        f"vcasp = {fixed(bias.vcasp, 3)}",
        "",
        "[trim]    # one code per corner, the same at 0 and 85 C; currents at 27 C, PTAT",
        f"nominal_code = {sizes.nominal_code}",
        "codes = {" + ", ".join(f"{name} = {code}" for name, code in result.codes.items()) + "}    # from the tables",
        f"tail_ua = {_number_list(tail_ua, 3)}",
        "",
        *drive_toml(result.drive),
        *bias_toml(result.bias_cell),
        "[devices]",
        "triode = [" + ", ".join(f'"drive.{name}"' for name in DRIVE_TRIODE) + ",\n          "
        + ", ".join(f'"bias.x{name.lower()}"' for name in BIAS_SWITCHES)
        + "]    # CELL.DEVICE: the drive's gate biases, the DAC's switches",
        "",
        "[figures]    # from the tables, every corner of the specification at 0 and 85 C on its code",
        f"notch_mhz = {fixed(result.notch_hz / 1e6, 2)}      # design notch, from the synthesis",
        f"node_x_ff = {fixed(result.node_ff['x'], 1)}     # C1 and the rest of node X, nominal",
        f"node_out_ff = {fixed(result.node_ff['out'], 1)}  # C2, C3 and the load, nominal",
        f"input_ff = {fixed(result.input_ff, 2)}        # gate capacitance of one gm_unit input, tt 27 C",
        f"drift_pct = {{{drift}}}    # gm, 0 to 85 C, PTAT current",
        f"node_x_us = {fixed(worst_x * 1e6, 3)}       # largest conductance of node X",
        f"qz_loss = {fixed(2 * math.pi * result.notch_hz * result.c1_ff * 1e-15 / worst_x, 1)}    # wz C1 over it, no lag",
        f"saturation_margin_mv = {fixed(worst_margin_v * 1e3, 0)}    # {where}",
        f"load_gate_v = {fixed(result.load_gate, 3)}    # tt 27 C, set by the CMFB",
        f"noise_factor = {{pair = {fixed(result.noise[0], 2)}, load = {fixed(result.noise[1], 2)}}}"
        "    # 100 MHz, 85 C, tt",
        f"drive_margin_mv = {fixed(result.drive_margin[0] * 1e3, 0)}    # drive {result.drive_margin[1]} at "
        f"{result.drive_margin[2]} {fixed(result.drive_margin[3], 0)} C",
        f"block_ma = {fixed(sum(result.block_ma.values()), 2)}    # {CURRENT_CORNER} {fixed(CURRENT_TEMPERATURE, 0)} C: "
        + ", ".join(f"{name} {fixed(value, 2)}" for name, value in result.block_ma.items()),
    ]
    return "\n".join(lines) + "\n"


DRIVE_TRIODE = ("xmbnp", "xmbnn", "xmbpp", "xmbpn")


def bias_toml(cell):
    voltages = ", ".join(f"{name} = {fixed(value, 3)}" for name, value in cell.voltages.items())
    return [
        "[bias_cell]    # PTAT mirrors from iref, the trim DAC into the master tail, replicas of every bias",
        f"reference_ua = {significant(bias_cells.REFERENCE_UA)}    # iref at 27 C, PTAT, drawn out of the cell",
        f"base_units = {cell.base_units}    # DAC units on at every code; bit k adds 2^k",
        f"master_ratio = {fixed(cell.master_ratio, 4)}    # master tail current over one gm_unit tail's",
        f"voltages = {{{voltages}}}    # the replicas' outputs at tt 27 C from the tables",
        *(f"{name} = {device.toml()}" for name, device in cell.devices.items()),
        "",
    ]


def drive_toml(drive):
    def mim(side_um, count=None):
        text = f"w_um = {fixed(side_um, 2)}, l_um = {fixed(side_um, 2)}"
        return "{" + text + ("" if count is None else f", count = {count}") + "}"

    return [
        "[drive]    # MiM coupling, NMOS and PMOS pairs in current reuse, self-connected NMOS load, CMFB of node D",
        f"gmd_ms = {fixed(drive.gmd_ms, 2)}      # both pairs of one side from their gates, tt 27 C",
        f"gl_ms = {fixed(drive.gl_ms, 2)}       # the load and every output at node D, per side",
        f"pair_n_ua = {fixed(drive.pair_n_ua, 1)}    # each NMOS pair device at 27 C, PTAT",
        f"load_ua = {fixed(drive.load_ua, 1)}      # each load device; the PMOS pair carries both",
        f"vbn = {fixed(drive.vbn, 3)}        # NMOS pair gates",
        f"vsp = {fixed(drive.vsp, 3)}        # PMOS pair source, held by the gate replica",
        *(f"{name} = {device.toml()}" for name, device in drive.devices().items()),
        f"cin_ff = {{n = {fixed(drive.cin_ff['n'], 1)}, p = {fixed(drive.cin_ff['p'], 1)}}}    "
        "# gates of one side from the tables, Miller included",
        f"wiring_ff = {{n = {fixed(drive.wiring_ff['n'], 1)}, p = {fixed(drive.wiring_ff['p'], 1)}}}    "
        "# on the gates, from the drive measured",
        f"coupling_n = {mim(*drive.coupling['n'])}    # to the NMOS gates",
        f"coupling_p = {mim(*drive.coupling['p'])}    # to the PMOS gates",
        f"compensation = {mim(drive.compensation_um)}",
        "",
    ]


def main(argv):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--inputs", default=str(synthesis.DEFAULT_PATH))
    parser.add_argument("--synthesized", default=str(SYNTHESIZED))
    parser.add_argument("--tables", default=str(gmid.DEFAULT_FOLDER))
    parser.add_argument("--out", default=str(designs.DEFAULT_PATH))
    parser.add_argument("--report", help="also write the sizing notes, such as doc/sizing.rst")
    parser.add_argument("--benches", help="values.csv of a signoff run, for the notes")
    parser.add_argument("--run", default="", help="words that name the signoff run")
    args = parser.parse_args(argv)
    try:
        inputs = synthesis.load(args.inputs, root=".")
        design = designs.load(inputs.path.parent.parent / "design/image_filter.toml")
        measured_drive = None
        if design.circuit is not None and design.circuit.drive is not None:
            measured_drive = (design.circuit.drive, measureds.load(inputs.measured_path).drive)
        result = size(gmid.Tables(args.tables), inputs, Path(args.synthesized), measured_drive=measured_drive)
        text = design_toml(result, inputs, design, Path(args.synthesized))
        report = args.report and report_rst(result, gmid.Tables(args.tables),
                                            bench_values(args.benches) if args.benches else None, args.run)
    except (SizingError, synthesis.SynthesisError, designs.DesignError, gmid.GmidError, kits.KitError,
            measureds.MeasuredError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    if report:
        Path(args.report).write_text(report + "\n")
        print(f"wrote {args.report}")
    return 0
