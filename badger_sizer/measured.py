import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import design as designs
from . import kit as kits
from .printing import fixed

COMMAND = "badger-sizer measured"
DEFAULT_PATH = Path("design/measured.toml")
VALUES = Path("build/signoff/image_filter.sim.integrator/spec/values.csv")
CORE_VALUES = Path("build/signoff/image_filter.sim.core/spec/values.csv")
DRIVE_VALUES = Path("build/signoff/image_filter.sim.drive/spec/values.csv")
TRANSCONDUCTORS = ("gm1", "gm2", "gm3", "gm4")
TYPICAL = "tt"
TEMPERATURES = (0.0, 85.0)
NODE_ROWS = {"gx_us": "integrator_gx", "cx_ff": "integrator_cx", "gout_us": "integrator_gout",
             "cout_ff": "integrator_cout"}
DRIVE_ROWS = {"gmd_ms": "drive_gmd", "gl_ms": "drive_gl", "cd_ff": "drive_cd", "cin_ff": "drive_cin",
              "cin_n_ff": "drive_cin_n", "cin_p_ff": "drive_cin_p", "noise_nv": "drive_noise"}
DRIVE_CURRENT_ROW = "drive_current"
CURRENT_AT = ("ss_high", 85.0)      # where the block's current is largest


class MeasuredError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    gmd_ms: float           # per side, gate to node D, at tt, mean of 0 and 85 C
    gl_ms: float            # real part of the cell's own admittance at node D, at 98 MHz
    cd_ff: float            # the cell's own capacitance at node D, at 98 MHz
    cin_ff: float           # both pairs' gates
    cin_n_ff: float         # the NMOS gate alone, its wiring included
    cin_p_ff: float         # the PMOS gate alone
    noise_nv: float         # the cell's own band average referred to the input, differential
    current_ua: float       # whole cell at ss_high 85 C


@dataclass(frozen=True)
class Measured:
    path: Path
    notch_mhz: float        # where the lags and node admittances were taken
    units: dict             # gm1 to gm4, c1 and c2 of the cells measured
    lead_ff: float          # lead capacitor of the cells measured, per side, nominal
    input_ff: float         # gate capacitance of one gm_unit input, from the sizing's tables
    mim_ff: dict            # {node: {cap corner: fF}} of the cells' own MiM capacitors on x and out
    lags_deg: dict          # gm1 to gm4 at tt, mean of 0 and 85 C, negative for a lead
    gx_us: float            # per side at tt, mean of 0 and 85 C
    cx_ff: float
    gout_us: float
    cout_ff: float
    inverse_zero_q: dict    # 1/Qz of the core's fitted zero at every corner and temperature, "corner temperature"
    drive: Drive = None     # the drive bench's figures, None until a drive is measured


# FROM A SIGNOFF RUN

def read_values(path, error=None):
    """{row: {(corner, temperature): [values]}} from a values.csv of signoff, nan for a row with no temperature.

    A bench may print a figure more than once at one point, so each point keeps a list.
    """
    error = error or MeasuredError
    found = {}
    try:
        with open(path, newline="") as handle:
            for line in csv.DictReader(handle):
                corner, _, temperature = line["where"].partition(" temp=")
                value = float(line["value"])
                if not math.isfinite(value):
                    raise error(f"{path}: row {line['row']} at {line['where']} is {value}")
                key = (corner, float(temperature) if temperature else math.nan)
                found.setdefault(line["row"], {}).setdefault(key, []).append(value)
    except OSError as failure:
        raise error(f"{path}: cannot read the bench values: {failure.strerror}") from failure
    except (KeyError, ValueError, TypeError) as failure:
        raise error(f"{path}: garbled bench values: {failure}") from failure
    return found


def _one(values, row, key, path):
    found = values.get(row, {}).get(key)
    if found is None:
        return None
    if len(found) != 1:
        raise MeasuredError(f"{path}: row {row} is printed {len(found)} times at {key[0]} {key[1]:g} C")
    return found[0]


def _typical(values, row, path):
    points = [_one(values, row, (TYPICAL, temperature), path) for temperature in TEMPERATURES]
    if None in points:
        raise MeasuredError(f"{path}: no {row} at {TYPICAL} and both of {', '.join(f'{t:g}' for t in TEMPERATURES)} C")
    return sum(points) / len(points)


def from_values(values, core, design, path="values.csv", core_path="values.csv", drive=None,
                drive_path="values.csv"):
    """The figures that the synthesis and the sizing take: lags and node admittances from the integrator
    bench's rows, the zero Q from the core bench's fit, and the drive bench's figures when drive is given.

    The core's fitted zero Q is the one the notch follows. On the extracted cells it reads higher
    than the integrator bench's effective zero Q, whose formula misses the couplings between node X
    and node out, because that bench drives each transconductor's input on its own.
    """
    circuit = design.circuit
    if circuit is None:
        raise MeasuredError(f"{design.path}: no transconductors sized yet")
    lags = {name: _typical(values, f"{name}_lag_notch", path) for name in TRANSCONDUCTORS}
    nodes = {key: _typical(values, row, path) for key, row in NODE_ROWS.items()}
    row = "core_zero_q"
    zero_q = {key: _one(core, row, key, core_path) for key in core.get(row, {})}
    if not zero_q:
        raise MeasuredError(f"{core_path}: no {row} rows")
    if any(math.isnan(temperature) for _, temperature in zero_q):
        raise MeasuredError(f"{core_path}: a row {row} names no temperature")
    if any(value == 0 for value in zero_q.values()):
        raise MeasuredError(f"{core_path}: a fitted zero Q of 0")
    # 1/Qz, because a zero Q near its change of sign is a large number whose last digits move between hosts
    return Measured(
        path=Path(path), notch_mhz=circuit.notch_mhz,
        units={**circuit.integrators, "c1": design.units_per_side["cap_array_c1"],
               "c2": design.units_per_side["cap_array_c2"]},
        lead_ff=circuit.lead_ff, input_ff=circuit.input_ff, mim_ff=cell_mim_ff(circuit), lags_deg=lags, **nodes,
        inverse_zero_q={f"{corner} {temperature:g}": 1 / value for (corner, temperature), value in sorted(zero_q.items())},
        drive=None if drive is None else drive_from_values(drive, drive_path))


def drive_from_values(values, path="values.csv"):
    typical = {key: _typical(values, row, path) for key, row in DRIVE_ROWS.items()}
    current = _one(values, DRIVE_CURRENT_ROW, CURRENT_AT, path)
    if current is None:
        raise MeasuredError(f"{path}: no {DRIVE_CURRENT_ROW} at {CURRENT_AT[0]} {CURRENT_AT[1]:g} C")
    return _checked_drive(Drive(**typical, current_ua=current), path)


def _checked_drive(drive, path):
    for key in Drive.__dataclass_fields__:
        if getattr(drive, key) <= 0:
            raise MeasuredError(f"{path}: drive figure {key} must be above zero, not {getattr(drive, key):g}")
    return drive


def cell_mim_ff(circuit):
    """The MiM capacitors that the cells put on nodes X and out, per side, at each cap corner by the kit's law.

    The Miller capacitors of the common-mode loops count, because the loop's output is a virtual ground
    for the differential signal, and so does the lead capacitor, whose other plate node D is driven.
    """
    found = {}
    for node, parts in (("x", [circuit.cmfb["compensation_x"], circuit.lead]), ("out", [circuit.cmfb["compensation_out"]])):
        found[node] = {corner: sum(kits.mim_law(corner).unit_ff(part.w_um, part.l_um) for part in parts if part)
                       for corner in kits.CAP_CORNERS}
    return found


def toml_text(measured):
    units = measured.units
    benches = "integrator and core benches" if measured.drive is None else "integrator, core and drive benches"
    lines = [
        f"# Generated by `{COMMAND}` from the {benches} of `signoff sim "
        "signoff/image_filter.toml`, on the extracted cells. Do not edit: run `make measured`.",
        "",
        f"notch_mhz = {fixed(measured.notch_mhz, 2)}    # the design notch, where the lags and node admittances are taken",
        f"lead_ff = {fixed(measured.lead_ff, 1)}         # lead capacitor of the cells measured, per side, nominal",
        f"input_ff = {fixed(measured.input_ff, 2)}        # gate capacitance of one gm_unit input, from the tables",
        "",
        "[mim_ff]    # the cells' own MiM capacitors on each node, per side, by the kit's law",
        *(f"{node} = {{" + ", ".join(f"{corner} = {fixed(measured.mim_ff[node][corner], 1)}"
                                       for corner in kits.CAP_CORNERS) + "}" for node in ("x", "out")),
        "",
        "[units]    # of the cells measured",
        *(f"{name} = {units[name]}" for name in (*TRANSCONDUCTORS, "c1", "c2")),
        "",
        "[typical]    # tt, mean of 0 and 85 C, per side",
        *(f"{name}_lag_deg = {fixed(measured.lags_deg[name], 3)}" for name in TRANSCONDUCTORS),
        f"gx_us = {fixed(measured.gx_us, 3)}",
        f"cx_ff = {fixed(measured.cx_ff, 1)}",
        f"gout_us = {fixed(measured.gout_us, 3)}",
        f"cout_ff = {fixed(measured.cout_ff, 1)}",
        "",
        "[inverse_zero_q]    # 1000/Qz of the core's fitted zero at every corner and temperature, negative in the right half-plane",
        *(f'"{where}" = {fixed(value * 1e3, 3)}' for where, value in measured.inverse_zero_q.items()),
    ]
    drive = measured.drive
    if drive is not None:
        lines += [
            "",
            "[drive]    # tt, mean of 0 and 85 C, per side; the current at ss_high 85 C, whole cell",
            f"gmd_ms = {fixed(drive.gmd_ms, 3)}",
            f"gl_ms = {fixed(drive.gl_ms, 3)}",
            f"cd_ff = {fixed(drive.cd_ff, 1)}",
            f"cin_ff = {fixed(drive.cin_ff, 1)}",
            f"cin_n_ff = {fixed(drive.cin_n_ff, 1)}",
            f"cin_p_ff = {fixed(drive.cin_p_ff, 1)}",
            f"noise_nv = {fixed(drive.noise_nv, 3)}    # band average referred to the input, differential",
            f"current_ua = {fixed(drive.current_ua, 1)}",
        ]
    return "\n".join(lines) + "\n"


# THE GENERATED FILE

def _number(table, key, where, path):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasuredError(f"{path}: key {where}{key} must be a number, not {value!r}")
    return float(value)


def _table(data, key, path):
    table = data.get(key)
    if not isinstance(table, dict):
        raise MeasuredError(f"{path}: missing table [{key}]")
    return table


def _drive_table(data, path):
    if "drive" not in data:
        return None
    table = data["drive"]
    if not isinstance(table, dict):
        raise MeasuredError(f"{path}: key drive must be a table, not {table!r}")
    return _checked_drive(Drive(**{key: _number(table, key, "drive.", path) for key in Drive.__dataclass_fields__}),
                          path)


def load(path=DEFAULT_PATH):
    path = Path(path)
    data = designs.read_toml(path, MeasuredError, "the measured figures")
    units_table, typical, zero_table, mim_table = (_table(data, key, path)
                                                   for key in ("units", "typical", "inverse_zero_q", "mim_ff"))
    mim_ff = {}
    for node in ("x", "out"):
        entry = mim_table.get(node)
        if not isinstance(entry, dict):
            raise MeasuredError(f"{path}: missing key mim_ff.{node}")
        mim_ff[node] = {corner: _number(entry, corner, f"mim_ff.{node}.", path) for corner in kits.CAP_CORNERS}
    units = {}
    for key in (*TRANSCONDUCTORS, "c1", "c2"):
        value = units_table.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise MeasuredError(f"{path}: key units.{key} must be a whole number from 1, not {value!r}")
        units[key] = value
    inverse = {where: _number(zero_table, where, "inverse_zero_q.", path) / 1e3 for where in zero_table}
    if not inverse:
        raise MeasuredError(f"{path}: table [inverse_zero_q] is empty")
    measured = Measured(
        path=path, notch_mhz=_number(data, "notch_mhz", "", path), units=units,
        lead_ff=_number(data, "lead_ff", "", path), input_ff=_number(data, "input_ff", "", path), mim_ff=mim_ff,
        lags_deg={name: _number(typical, f"{name}_lag_deg", "typical.", path) for name in TRANSCONDUCTORS},
        gx_us=_number(typical, "gx_us", "typical.", path), cx_ff=_number(typical, "cx_ff", "typical.", path),
        gout_us=_number(typical, "gout_us", "typical.", path), cout_ff=_number(typical, "cout_ff", "typical.", path),
        inverse_zero_q=inverse, drive=_drive_table(data, path))
    for key in ("notch_mhz", "cx_ff", "cout_ff"):
        if getattr(measured, key) <= 0:
            raise MeasuredError(f"{path}: key {key} must be above zero")
    return measured


def main(argv):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("values", nargs="?", default=str(VALUES), help="values.csv of the integrator bench")
    parser.add_argument("--core", default=str(CORE_VALUES), help="values.csv of the core bench")
    parser.add_argument("--drive", help=f"values.csv of the drive bench, such as {DRIVE_VALUES}; without it the "
                        "file has no [drive] table")
    parser.add_argument("--design", default=str(designs.DEFAULT_PATH))
    parser.add_argument("--out", default=str(DEFAULT_PATH))
    args = parser.parse_args(argv)
    try:
        drive = None if args.drive is None else read_values(args.drive)
        text = toml_text(from_values(read_values(args.values), read_values(args.core), designs.load(args.design),
                                     args.values, args.core, drive, args.drive))
    except (MeasuredError, designs.DesignError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0
