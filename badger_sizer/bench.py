import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import design as designs
from . import extracted
from . import kit as kits
from . import measure
from . import model
from . import netlist
from . import spice
from .devices import ptat
from .cell_rows import BIAS_BITS as BITS

BENCHES = ("integrator", "cmfb", "op", "core", "drive", "front", "trim", "ac")
FOLDER = Path("benches")
TRIM = Path("design/trim.toml")
MIXER_FF = 150.0                # load of each output side
INTEGRATOR_HZ = (70e6, 100e6)   # as thesis table 3.4.7 at the ends of our range
CORE_SWEEP = (6001, 30e6, 150e6)   # points, start and stop of the core bench's linear sweep
FIT_HZ = (40e6, 120e6)          # the zero and pole are fitted over this span
CAP_CORNERS = {"typ": "nom", "high": "high", "low": "low"}    # signoff's names, the kit's law
QZ_PRINTED = 1e6                # a zero Q beyond this prints as this, with its sign
DRIVE_SWEEP = (81, 90e6, 106e6)     # the drive bench's linear sweeps about the carrier
AC_SWEEP = (701, 50e6, 120e6)       # the ac bench's coarse sweep, and a finer one over the notch window
WINDOW_STEP_HZ = 20e3
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Setting:
    corner: str
    cap: str            # nom, high or low
    temperature: float
    vdd: float
    header: Path
    netlist: Path
    folder: Path
    seed: int = 0       # a mismatch sample's, 0 for none


def from_environment(environment=os.environ):
    """The corner and files that signoff gives a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs the benches")
    try:
        temperature, vdd = float(environment["SIGNOFF_TEMP"]), float(environment["SIGNOFF_VDD"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP or SIGNOFF_VDD is not a number: {error}") from error
    cap = environment.get("SIGNOFF_CAP") or "typ"
    if cap not in CAP_CORNERS:
        raise BenchError(f"SIGNOFF_CAP {cap!r} is none of {', '.join(CAP_CORNERS)}")
    seed = environment.get("SIGNOFF_SEED") or "0"
    if not seed.isdigit():
        raise BenchError(f"SIGNOFF_SEED {seed!r} is not a whole number")
    return Setting(environment["SIGNOFF_CORNER"], CAP_CORNERS[cap], temperature, vdd,
                   Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]),
                   Path(environment["SIGNOFF_DIR"]), int(seed))


def fill(template, values, name="deck"):
    """Put the values into a deck's {{name}} marks. A mark with no value, or a value with no mark, fails."""
    marks = set(PLACEHOLDER.findall(template))
    if marks - set(values):
        raise BenchError(f"{name}: no value for {', '.join(sorted(marks - set(values)))}")
    if set(values) - marks:
        raise BenchError(f"{name}: no mark for {', '.join(sorted(set(values) - marks))}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), template)


def trim_code(design, corner, trim_path=TRIM):
    """The corner's code from the trim table. A missing or garbled table, or a code outside 1 to 62, fails."""
    path = Path(trim_path)
    if not path.is_file():
        raise BenchError(f"{path}: no trim table; run make trim")
    codes = designs.read_toml(path, BenchError, "the trim table").get("codes")
    if not isinstance(codes, dict):
        raise BenchError(f"{path}: no table [codes]")
    if corner not in codes:
        raise BenchError(f"{path}: no trim code for corner {corner}")
    code, last = codes[corner], len(design.circuit.tail_ua) - 1
    if not isinstance(code, int) or isinstance(code, bool) or not 0 < code < last:
        raise BenchError(f"{path}: the code of corner {corner} is {code!r}, not a whole number from 1 to {last - 1}")
    return code


def bias_values(design, setting, code):
    """The supply, the PTAT reference and the trim levels of a code, for bias.inc."""
    cell = design.circuit.bias_cell
    if cell is None:
        raise BenchError(f"{design.path}: no bias cell sized yet; run badger-sizer size")
    if not 0 <= code < len(design.circuit.tail_ua):
        raise BenchError(f"trim code {code} is outside 0 to {len(design.circuit.tail_ua) - 1}")
    levels = {f"level{bit}": f"{setting.vdd:g}" if code >> bit & 1 else "0" for bit in range(BITS)}
    return {"vdd": f"{setting.vdd:g}", "iref_a": f"{cell.reference_ua * 1e-6 * ptat(setting.temperature):.6e}",
            **levels}


UNITS = 8      # gm_units on vtail in the trim bench


def code_sweep(design, setting):
    """Control lines that set every code in turn and print the gm_unit's tail current and gm at each."""
    lines = ["* every code"]
    for code in range(len(design.circuit.tail_ua)):
        lines += [f"alterparam level{bit} = {setting.vdd:g}" if code >> bit & 1 else f"alterparam level{bit} = 0"
                  for bit in range(BITS)]
        lines += ["reset", "op", f"let tail_{code} = -(i(vop) + i(von)) / {UNITS}", f"print tail_{code}", "ac lin 1 1k 1k",
                  f"let gm_{code} = mag(i(vop) - i(von)) / {UNITS}", f"print gm_{code}"]
    return "\n".join(lines)


def node_loads(design):
    """Gate capacitance that the other transconductors put on each node, and the mixer on out, per side."""
    circuit = design.circuit
    gates = circuit.input_ff
    return {"x_gates_ff": f"{circuit.integrators['gm3'] * gates:.2f}",
            "out_gates_ff": f"{(circuit.integrators['gm2'] + circuit.integrators['gm4']) * gates + MIXER_FF:.2f}",
            "d_gates_ff": f"{circuit.integrators['gm1'] * gates + circuit.lead_ff:.2f}"}


def deck(name, design, setting, folder=FOLDER):
    code = trim_code(design, setting.corner)
    path = Path(folder)
    bias = setting.folder / "bias.inc"
    bias.write_text(fill((path / "bias.inc").read_text(), bias_values(design, setting, code), "bias.inc"))
    merged = setting.folder / MERGED
    try:
        text = setting.netlist.read_text()
        if name == "cmfb":
            text = break_loops(extracted.merge_fingers(extracted.flatten(text, BLOCK_CELL)))
        else:
            text = extracted.merge_fingers(text)
    except OSError as error:
        raise BenchError(f"netlist {setting.netlist}: {error.strerror}") from error
    except extracted.NetlistError as error:
        raise BenchError(f"netlist {setting.netlist}: {error}") from error
    merged.write_text(text)
    values = {"header": setting.header, "netlist": merged, "bias": bias,
              "vcm": f"{design.circuit.bias['vcm']:g}", **node_loads(design)}
    loads = ("x_gates_ff", "out_gates_ff", "d_gates_ff")
    if name in ("core", "front"):
        points, start, stop = CORE_SWEEP
        values.update(mixer_ff=f"{MIXER_FF:g}", points=points, start_hz=f"{start:g}", stop_hz=f"{stop:g}")
        del values["vcm"]
    if name == "front":
        values["vdd"] = f"{setting.vdd:g}"
    if name == "drive":
        values.update(mixer_ff=f"{MIXER_FF:g}", vdd=f"{setting.vdd:g}")
        del values["vcm"]
    if name == "op":
        values["prints"] = "\n".join(f"print @m.{device}[vds] @m.{device}[vdsat]" for device in saturated(design, text, code))
        del values["vcm"]
    if name in ("ac", "cmfb"):
        values["mixer_ff"] = f"{MIXER_FF:g}"
        del values["vcm"]
    if name == "ac":
        points, start, stop = AC_SWEEP
        low, high = measure.notch_window(design.circuit.notch_mhz * 1e6)
        values.update(points=points, start_hz=f"{start:g}", stop_hz=f"{stop:g}", window_low_hz=f"{low:.6g}",
                      window_high_hz=f"{high:.6g}", window_points=round((high - low) / WINDOW_STEP_HZ) + 1)
    if name == "trim":
        values.update(vdd=f"{setting.vdd:g}", codes=code_sweep(design, setting) if not setting.seed else "")
        del values["vcm"]
    if name == "integrator":
        loads = ("d_gates_ff",)
    for key in loads:
        del values[key]
    return fill((path / f"{name}.sp").read_text(), values, f"{name}.sp")


# DEVICES OF THE BLOCK

BLOCK = "xf"                # the block's instance in the ac, op and cmfb benches
BLOCK_CELL = "image_filter"
MERGED = "cells.merged.spice"
BIAS_OUTPUTS = ("vtail", "vcasn", "vcasp", "vcm", "vcmfb", "vbn", "vbp", "vtp", "vtl")
FOUND_BY_GATE = ("drive.", "bias.")
# the drive's gate bias devices sit on the rails in the block, and the DAC's switches on vdd and the trim inputs
TRIODE_GATES = ("vdd", "vss", *(f"trim{bit}" for bit in range(BITS)))
RAILS = ("vdd", "vss")


def cell_text(design):
    return "\n".join(netlist.WRITERS[name](design) for name in netlist.CELLS)


def block_devices(design, text=None):
    """Every transistor of the block as the block benches place it, from the netlist simulated.

    Without a text the netlister's own cells are read, so the list follows every cell as it is written.
    """
    text = cell_text(design) if text is None else text
    try:
        return extracted.devices(text, BLOCK_CELL, BLOCK)
    except extracted.NetlistError as error:
        raise BenchError(str(error)) from error


def devices(design, text=None):
    """(path in the block, ngspice's model instance in the block benches) of every transistor."""
    return [(device.path, device.probe) for device in block_devices(design, text)]


def saturated(design, text=None, code=None):
    """ngspice's names of the devices meant to be saturated: all but the design's triode list, the dummies
    and, at a trim code, the DAC branches that it switches off.

    Extraction renames every device of the block, so the triode devices are found by their gates: the
    drive's gate biases on the rails and the DAC's switches on vdd and the trim inputs. There must be as
    many of them as the triode list names, and each switch that a code turns off marks its branch.
    """
    triode = [name.lower() for name in design.circuit.triode]
    outside = [name for name in triode if not name.startswith(FOUND_BY_GATE)]
    if outside:
        raise BenchError(f"the design's triode device {outside[0]} is in neither the drive nor the bias cell, and "
                         "the extracted block does not name its devices")
    found = [device for device in block_devices(design, text) if not extracted.shorted(device)]
    by_gate = [device for device in found if device.nets[1] in TRIODE_GATES]
    if len(by_gate) != len(triode):
        raise BenchError(f"the block has {len(by_gate)} devices gated by a rail or a trim input in the netlist "
                         f"simulated and {len(triode)} in the design's triode list")
    off = set()
    for bit in range(BITS):
        if code is None or code >> bit & 1:
            continue
        switches = [device for device in by_gate if device.nets[1] == f"trim{bit}"]
        branches = {net for device in switches for net in (device.nets[0], device.nets[2])} - {"vtail"}
        if len(switches) != 1 or len(branches) != 1:
            raise BenchError(f"trim{bit} gates {len(switches)} switches on {len(branches)} branches in the netlist "
                             "simulated, not one")
        off |= branches
    return [device.probe for device in found
            if device not in by_gate and not off & {device.nets[0], device.nets[2]}]


def gm1_tails(design, text=None):
    """The tails under the gm1 pairs of integrator_x, found by their nets."""
    inputs = set(netlist.BLOCK["xx"][1].split()[:2])
    found = block_devices(design, text)
    sources = {net for device in found if device.nets[1] in inputs for net in (device.nets[0], device.nets[2])}
    sources -= set(RAILS)
    tails = [device.probe for device in found
             if device.nets[1] == "vtail" and {device.nets[0], device.nets[2]} & sources]
    if not tails:
        raise BenchError("no tail under a gm1 pair in the netlist simulated")
    return tails


# COMMON-MODE LOOPS OF THE BLOCK

LOOPS = {"x": ("x_p", "x_n", "sx_p", "sx_n"), "out": ("outp", "outn", "so_p", "so_n"),
         "d": ("d_p", "d_n", "sd_p", "sd_n")}      # loop: its node and its sense inputs
# Below a few kHz the loops of X and out, broken one at a time, feel each other through gm2 and gm3: each has a
# right-half-plane pole there and a phase near 180 degrees. The bench's sweep starts above it, where every loop
# integrates.
LOOP_GAIN_HZ = 10e3
LOOP_START_DEG = -90
# the ports that the cmfb bench adds to the block, in the order of its deck
LOOP_PORTS = ("x_p", "x_n", "d_p", "d_n", "sx_p", "sx_n", "so_p", "so_n", "sd_p", "sd_n")


def break_loops(text):
    """The flat block with the gates of each common-mode sense pair moved to sense nets of their own.

    The sense devices are the NMOS whose gate is on a loop's node and whose drain feeds a diode-connected
    PMOS, the CMFB's mirror. The nodes and the sense nets become ports, so that the bench closes each loop
    at DC and breaks it above.
    """
    cells = extracted.subcircuits(text)
    if BLOCK_CELL not in cells:
        raise BenchError(f"no subcircuit {BLOCK_CELL} in the netlist")
    ports, lines = cells[BLOCK_CELL]
    mosfets = []
    for words in lines:
        nets, model, _ = extracted._split(words)
        if model in extracted.MODELS and len(nets) == 4:
            mosfets.append((words[0], model, nets))
    diodes = {nets[1] for _, model, nets in mosfets if model.endswith("pfet_01v8") and nets[1] in (nets[0], nets[2])}
    moved, nets_seen = {}, {net for _, _, nets in mosfets for net in nets}
    for loop, (plus, minus, sense_plus, sense_minus) in LOOPS.items():
        for node, sense in ((plus, sense_plus), (minus, sense_minus)):
            if node not in nets_seen:
                raise BenchError(f"the block has no net {node}; label it in the top cell")
            found = [name for name, model, nets in mosfets if model.endswith("nfet_01v8") and nets[1] == node
                     and {nets[0], nets[2]} & diodes]
            if not found:
                raise BenchError(f"no common-mode sense device on {node} in the netlist simulated")
            moved.update({name: sense for name in found})
    taken = set(LOOP_PORTS) & set(ports)
    if taken:
        raise BenchError(f"the block already has a port {sorted(taken)[0]}")
    out = []
    for line in extracted._lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == BLOCK_CELL:
            line = " ".join(words + list(LOOP_PORTS))
        elif words[0] in moved:
            words[2] = moved[words[0]]
            line = " ".join(words)
        out.append(line)
    return "\n".join(out) + "\n"


# FIGURES

def _differences(raw, *pairs):
    """The frequencies of a raw file's last plot and v(plus) - v(minus) of each (plus, minus) pair."""
    vectors = spice.read_raw(raw)[-1][1]
    try:
        return np.real(vectors["frequency"]), [vectors[plus] - vectors[minus] for plus, minus in pairs]
    except KeyError as error:
        raise BenchError(f"{raw} has no vector {error}") from error


def _at(freq, values, at_hz):
    if not freq[0] <= at_hz <= freq[-1]:
        raise BenchError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz misses {at_hz:g} Hz")
    return np.interp(at_hz, freq, np.real(values)) + 1j * np.interp(at_hz, freq, np.imag(values))


def integrator_figures(folder, design, setting):
    figures = {}
    notch_hz = design.circuit.notch_mhz * 1e6
    runs = {1: ("gm1", "gm3"), 2: ("gm2", "gm4")}
    drives = {"gm1": ("v(d_p)", "v(d_n)"), "gm2": ("v(o_p)", "v(o_n)"),
              "gm3": ("v(i_p)", "v(i_n)"), "gm4": ("v(f_p)", "v(f_n)")}
    shorts = {"gm1": ("i(vxs_p)", "i(vxs_n)"), "gm2": ("i(vxs_p)", "i(vxs_n)"),
              "gm3": ("i(vos_p)", "i(vos_n)"), "gm4": ("i(vos_p)", "i(vos_n)")}
    for run, (on_x, on_out) in runs.items():
        raw = folder / f"integrator_{run}.raw"
        for name, node in ((on_x, ("v(x_p)", "v(x_n)")), (on_out, ("v(out_p)", "v(out_n)"))):
            sign = -1 if name in ("gm2", "gm4") else 1    # crossed outputs: the integrator's own sign taken out
            freq, (response, current, drive) = _differences(raw, node, shorts[name], drives[name])
            phase = np.degrees(np.unwrap(np.angle(sign * response)))
            for at_hz in INTEGRATOR_HZ:
                label = f"{at_hz / 1e6:.0f}"
                figures[f"{name}_gain_{label}_db"] = float(measure.db(_at(freq, sign * response, at_hz)))
                figures[f"{name}_phase_{label}_deg"] = float(np.interp(at_hz, freq, phase))

            # the same transconductor into an AC short
            for label, at_hz in (("notch", notch_hz), *((f"{at / 1e6:.0f}", at) for at in INTEGRATOR_HZ)):
                figures[f"{name}_lag_{label}_deg"] = measure.lag_deg(freq, current, drive, at_hz, sign)

    # node admittance per side: one ampere into each side in antiphase
    omega = 2 * math.pi * notch_hz
    freq, differences = _differences(folder / "integrator_3.raw", ("v(x_p)", "v(x_n)"), ("v(out_p)", "v(out_n)"))
    for node, difference in zip(("x", "out"), differences):
        admittance = _at(freq, 2 / difference, notch_hz)
        figures[f"g{node}_us"] = float(np.real(admittance)) * 1e6
        figures[f"c{node}_ff"] = float(np.imag(admittance)) / omega * 1e15
    unit = design.mim_unit
    c1_ff = design.units_per_side["cap_array_c1"] * kits.mim_law(setting.cap).unit_ff(unit.w_um, unit.l_um)
    if figures["gx_us"] <= 0:
        raise BenchError(f"node X conductance is {figures['gx_us']:.4g} uS at the notch, not above zero")
    figures["qz_loss"] = omega * c1_ff * 1e-15 / (figures["gx_us"] * 1e-6)
    effective = measure.effective_zero_q(figures["gx_us"] * 1e-6, figures["cx_ff"] * 1e-15, notch_hz,
                                         (figures["gm1_lag_notch_deg"], figures["gm3_lag_notch_deg"]))
    figures["qz_effective"] = min(max(effective, -QZ_PRINTED), QZ_PRINTED)
    figures["qz_magnitude"] = abs(figures["qz_effective"])
    return figures


def core_figures(folder, design):
    freq, (out, drive) = _differences(folder / "core.raw", ("v(out_p)", "v(out_n)"), ("v(d_p)", "v(d_n)"))
    response = out / drive
    gain = measure.db(response)
    found = measure.notch(freq, gain, measure.notch_window(design.circuit.notch_mhz * 1e6))
    span = (freq >= FIT_HZ[0]) & (freq <= FIT_HZ[1])
    try:
        pole, pole_q, zero, zero_q, _ = model.fitted_biquad(freq[span], response[span])
    except model.ModelError as error:
        raise BenchError(f"core: {error}") from error
    return {"notch_depth_db": found.depth_db, "notch_mhz": found.freq_hz / 1e6,
            "flatness_db": measure.flatness(freq, gain), "gain_98_db": measure.gain_at(freq, gain, measure.CARRIER_HZ),
            "zero_mhz": zero / 1e6, "zero_q": min(max(zero_q, -QZ_PRINTED), QZ_PRINTED),
            "pole_mhz": pole / 1e6, "pole_q": pole_q}


def _printed(log):
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def _vectors(raw):
    vectors = spice.read_raw(raw)[-1][1]
    if "frequency" not in vectors:
        raise BenchError(f"{raw} has no frequency")
    return np.real(vectors["frequency"]), vectors


def _difference(vectors, plus, minus, raw):
    try:
        return vectors[plus] - vectors[minus]
    except KeyError as error:
        raise BenchError(f"{raw} has no vector {error}") from error


def coupling_mhz(freq, gate):
    """Where a gate's gain first rises to 3 dB under its value at the top of the sweep."""
    gain = measure.db(gate)
    above = np.flatnonzero(gain >= gain[-1] - 3.0103)
    if not above.size or above[0] == 0:
        raise BenchError("the coupling sweep starts above the coupling corner")
    low, high = above[0] - 1, above[0]
    level = gain[-1] - 3.0103
    return float(np.exp(np.interp(level, [gain[low], gain[high]], np.log([freq[low], freq[high]])))) / 1e6


def drive_figures(folder, design, setting, log):
    """Gain into the core, the drive's own transconductance, divider, output admittance and noise."""
    omega = 2 * math.pi * measure.CARRIER_HZ
    raw = folder / "drive_input.raw"
    freq, vectors = _vectors(raw)
    loaded = _at(freq, _difference(vectors, "v(d_p)", "v(d_n)", raw), measure.CARRIER_HZ)
    alone = _at(freq, _difference(vectors, "v(e_p)", "v(e_n)", raw), measure.CARRIER_HZ)
    dividers = {gate: abs(_at(freq, _difference(vectors, f"v(xe.g{gate}_p)", f"v(xe.g{gate}_n)", raw),
                              measure.CARRIER_HZ)) for gate in ("n", "p")}
    raw = folder / "drive_node.raw"
    freq, vectors = _vectors(raw)
    # one ampere into each side in antiphase: the admittance of one side is 2 / v(difference)
    own = _at(freq, 2 / _difference(vectors, "v(e_p)", "v(e_n)", raw), measure.CARRIER_HZ)
    node = _at(freq, 2 / _difference(vectors, "v(d_p)", "v(d_n)", raw), measure.CARRIER_HZ)
    divider = sum(dividers.values()) / len(dividers)
    drawn = drawn_coupling_ff(design, setting.cap)
    raw = folder / "drive_coupling.raw"
    freq, vectors = _vectors(raw)
    corner = max(coupling_mhz(freq, _difference(vectors, f"v(xe.{gate}_p)", f"v(xe.{gate}_n)", raw))
                 for gate in ("gn", "gp"))
    raw = folder / "drive_noise.raw"
    freq, vectors = _vectors(raw)
    if "inoise_spectrum" not in vectors:
        raise BenchError(f"{raw} has no inoise_spectrum")
    printed = _printed(log)
    for name in ("i(vddd)", "v(vbn)", "v(vbp)"):
        if name not in printed:
            raise BenchError(f"ngspice printed no {name} in the drive bench")
    return {
        "gain_db": float(measure.db(loaded)),
        "gmd_ms": float(abs(alone * own)) / divider * 1e3,
        "divider_db": float(measure.db(divider)),
        "coupling_ratio": divider / (1 - divider),
        "cin_ff": sum(drawn.values()) * (1 / divider - 1),
        "cin_n_ff": drawn["n"] * (1 / dividers["n"] - 1),
        "cin_p_ff": drawn["p"] * (1 / dividers["p"] - 1),
        "coupling_mhz": corner,
        "gl_ms": float(np.real(own)) * 1e3,
        "cd_ff": float(np.imag(own)) / omega * 1e15,
        "gd_ms": float(np.real(node)) * 1e3,
        "bd_ms": float(np.imag(node)) * 1e3,
        "noise_nv": measure.band_rms(freq, np.real(vectors["inoise_spectrum"])) * 1e9,
        "current_ua": -printed["i(vddd)"] * 1e6,
        "vbn_v": printed["v(vbn)"],
        "vbp_v": printed["v(vbp)"],
    }


def drawn_coupling_ff(design, cap):
    """{gate: coupling capacitor of one side} by the kit's law at a cap corner."""
    law = kits.mim_law(cap)
    return {gate: part.count * law.unit_ff(part.unit.w_um, part.unit.l_um)
            for gate, part in design.circuit.drive.coupling.items()}


def front_figures(folder, design, log):
    raw = folder / "front.raw"
    freq, vectors = _vectors(raw)
    gain = measure.db(_difference(vectors, "v(out_p)", "v(out_n)", raw))
    found = measure.notch(freq, gain, measure.notch_window(design.circuit.notch_mhz * 1e6))
    raw = folder / "front_noise.raw"
    noise_freq, noise = _vectors(raw)
    if "inoise_spectrum" not in noise:
        raise BenchError(f"{raw} has no inoise_spectrum")
    printed = _printed(log)
    try:
        drive, x, out, bias = (-printed[f"i({source})"] for source in ("vddd", "vddx", "vddo", "vddb"))
    except KeyError as error:
        raise BenchError(f"ngspice printed no supply current {error}") from error
    return {"notch_depth_db": found.depth_db, "notch_mhz": found.freq_hz / 1e6,
            "notch_shift_pct": (found.freq_hz / (design.circuit.notch_mhz * 1e6) - 1) * 100,
            "flatness_db": measure.flatness(freq, gain), "gain_98_db": measure.gain_at(freq, gain, measure.CARRIER_HZ),
            "noise_nv": measure.band_rms(noise_freq, np.real(noise["inoise_spectrum"])) * 1e9,
            "drive_ua": drive * 1e6, "integrators_ua": (x + out) * 1e6, "bias_ua": bias * 1e6}


def trim_figures(design, setting, log):
    """The corner's code: the tail current, gm and bias outputs. Without a mismatch seed, also every code:
    the gm step and its spread, monotonicity and the range in gm about the nominal code."""
    printed = _printed(log)
    code = trim_code(design, setting.corner)
    try:
        figures = {"code": float(code), "tail_ua": printed["tail"] * 1e6, "gm_us": printed["gm"] * 1e6,
                   "bias_ua": -printed["i(vddb)"] * 1e6,
                   **{f"{net}_v": printed[f"v({net})"] for net in BIAS_OUTPUTS}}
    except KeyError as error:
        raise BenchError(f"ngspice printed no {error} in the trim bench") from error
    if setting.seed:
        return figures
    codes = len(design.circuit.tail_ua)
    try:
        tails = np.array([printed[f"tail_{index}"] for index in range(codes)])
        gms = np.array([printed[f"gm_{index}"] for index in range(codes)])
    except KeyError as error:
        raise BenchError(f"ngspice printed no {error} in the trim bench's code sweep") from error
    steps = (gms[1:] / gms[:-1] - 1) * 100
    nominal = gms[design.circuit.nominal_code]
    figures.update({
        "step_min_pct": float(steps.min()), "step_max_pct": float(steps.max()),
        "monotonic": float(np.all(np.diff(tails) > 0) and np.all(steps > 0)),
        "gm_low_pct": float((gms[0] / nominal - 1) * 100), "gm_high_pct": float((gms[-1] / nominal - 1) * 100),
        "tail_low_ua": float(tails[0] * 1e6), "tail_high_ua": float(tails[-1] * 1e6),
    })
    return figures


def cmfb_figures(folder):
    figures, margins = {}, []
    for node, (plus, minus, sense_plus, sense_minus) in LOOPS.items():
        vectors = spice.read_raw(folder / f"cmfb_{node}.raw")[-1][1]
        try:
            freq = np.real(vectors["frequency"])
            loop = -(vectors[f"v({plus})"] + vectors[f"v({minus})"]) / (vectors[f"v({sense_plus})"]
                                                                         + vectors[f"v({sense_minus})"])
        except KeyError as error:
            raise BenchError(f"cmfb_{node}.raw has no vector {error}") from error
        margin, crossing = measure.phase_margin(freq, loop, start_deg=LOOP_START_DEG)
        figures[f"pm_{node}_deg"] = margin
        figures[f"crossing_{node}_mhz"] = crossing / 1e6
        figures[f"loop_{node}_db"] = float(np.interp(np.log10(LOOP_GAIN_HZ), np.log10(freq), measure.db(loop)))
        margins.append(margin)
    return figures, margins


def op_figures(folder, design, log, text=None, code=None):
    printed = _printed(log)
    # Magic names either end of a finger its drain, so a finger may read a negative VDS
    rows = []
    chosen = saturated(design, text, code)
    for device in chosen:
        try:
            rows.append(f"{device} {abs(printed[f'@m.{device}[vds]']):.6e} {printed[f'@m.{device}[vdsat]']:.6e}")
        except KeyError as error:
            raise BenchError(f"ngspice printed no {error} in the op bench") from error
    path = folder / "op.txt"
    path.write_text("\n".join(rows) + "\n")
    point = measure.read_operating_point(path)
    margin, where = measure.saturation_margin(point, chosen)
    tail_margin, _ = measure.saturation_margin(point, gm1_tails(design, text))
    try:
        current = -printed["i(vdd)"]
        voltages = {f"{net}_v": printed[f"v({BLOCK}.{net})"] for net in BIAS_OUTPUTS}
    except KeyError as error:
        raise BenchError(f"ngspice printed no {error} in the op bench") from error
    return {"idd_ma": current * 1e3, "sat_margin_mv": margin * 1e3, "gm1_tail_margin_mv": tail_margin * 1e3,
            **voltages}, where


def ac_figures(folder, design):
    """Flatness, notch and image rejection of the block, from a coarse sweep and a fine one over the notch
    window."""
    freq, vectors = _vectors(folder / "ac.raw")
    raw_window = folder / "ac_window.raw"
    window_freq, window = _vectors(raw_window)
    response = np.concatenate([_difference(vectors, "v(outp)", "v(outn)", folder / "ac.raw"),
                               _difference(window, "v(outp)", "v(outn)", raw_window)])
    freq = np.concatenate([freq, window_freq])
    order = np.argsort(freq, kind="stable")
    freq, response = freq[order], response[order]
    keep = np.concatenate([[True], np.diff(freq) > 0])
    freq, gain = freq[keep], measure.db(response[keep])
    notch_hz = design.circuit.notch_mhz * 1e6
    found = measure.notch(freq, gain, measure.notch_window(notch_hz))
    return {"flatness_db": measure.flatness(freq, gain), "notch_depth_db": found.depth_db,
            "notch_mhz": found.freq_hz / 1e6, "notch_shift_pct": (found.freq_hz / notch_hz - 1) * 100,
            "image_rejection_db": measure.image_rejection(freq, gain),
            "gain_98_db": measure.gain_at(freq, gain, measure.CARRIER_HZ)}


def run(name, design, setting, folder=FOLDER):
    setting.folder.mkdir(parents=True, exist_ok=True)
    text = deck(name, design, setting, folder)
    spice.run(text, setting.folder, name=name)
    if name == "integrator":
        return integrator_figures(setting.folder, design, setting), []
    if name == "core":
        return core_figures(setting.folder, design), []
    if name == "drive":
        return drive_figures(setting.folder, design, setting, (setting.folder / f"{name}.log").read_text()), []
    if name == "front":
        return front_figures(setting.folder, design, (setting.folder / f"{name}.log").read_text()), []
    if name == "trim":
        return trim_figures(design, setting, (setting.folder / f"{name}.log").read_text()), []
    if name == "cmfb":
        figures, margins = cmfb_figures(setting.folder)
        return figures, [("phase_margin_deg", margin) for margin in margins]
    if name == "ac":
        return ac_figures(setting.folder, design), []
    log = (setting.folder / f"{name}.log").read_text()
    figures, _ = op_figures(setting.folder, design, log, (setting.folder / MERGED).read_text(),
                            trim_code(design, setting.corner))
    return figures, []


def main(argv):
    parser = argparse.ArgumentParser(prog="badger-sizer bench")
    parser.add_argument("name", choices=BENCHES)
    parser.add_argument("--design", default=str(designs.DEFAULT_PATH))
    args = parser.parse_args(argv)
    try:
        design = designs.load(args.design)
        if design.circuit is None:
            raise BenchError(f"{args.design}: no transconductors sized yet; run badger-sizer size")
        figures, repeated = run(args.name, design, from_environment())
    except (BenchError, designs.DesignError, measure.MeasureError, spice.SpiceError, kits.KitError,
            model.ModelError) as error:
        print(f"badger-sizer bench {args.name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for key, value in repeated:
        print(f"{key} = {value:.6g}")
    return 0
