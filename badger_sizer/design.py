import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

DEFAULT_PATH = Path("design/image_filter.toml")
ARRAYS = ("cap_array_c1", "cap_array_c2")


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class MimUnit:
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Transistor:
    device: str
    l_um: float
    w_um: float        # each finger
    fingers: int


@dataclass(frozen=True)
class Coupling:
    unit: MimUnit
    count: int          # in parallel, per side


# the bias cell's devices; its DAC has six bits
BIAS_DEVICES = ("reference", "dac_base", *(f"dac_{bit}" for bit in range(6)), "switch_base",
                *(f"switch_{bit}" for bit in range(6)), "master_tail",
                "master_pair", "feed_cmfb", "cmfb_sense", "cmfb_tail", "feed_load_tail", "load_tail_copy",
                "load_copy", "feed_n", "ref_n", "sink_weak", "ref_weak", "sink_tail_p", "tail_p_copy",
                "pair_p_copy", "sink_vbp", "vbp_diode", "feed_vbn", "vbn_diode", "feed_vcasn",
                "vcasn_n", "vcasn_p", "sink_vcasn", "sink_vcasp", "vcasp_diode", "feed_vcm", "vcm_n", "vcm_p", "sink_vcm")
DRIVE_DEVICES = ("pair_n", "pair_p", "tail_n", "tail_p", "load", "load_tail", "bias_n", "bias_p")


@dataclass(frozen=True)
class Drive:
    """The gain stage at node D, per side."""
    devices: dict       # DRIVE_DEVICES: Transistor
    coupling: dict      # n, p: Coupling, to the NMOS and the PMOS gates
    compensation: MimUnit
    gmd_ms: float       # both pairs from their gates, tt 27 C
    gl_ms: float        # load and pair outputs, tt 27 C
    pair_n_ua: float    # each NMOS pair device at 27 C
    load_ua: float      # each load device at 27 C; the PMOS pair carries both
    vbn: float          # NMOS pair gates
    vsp: float          # PMOS pair source, which the gate replica holds
    cin_ff: dict        # n, p: gate capacitance of one side from the tables, for the wiring the extraction adds
    wiring_ff: dict     # n, p: the wiring that the sizing took from the drive measured

    @property
    def pair_p_ua(self):
        return self.pair_n_ua + self.load_ua


@dataclass(frozen=True)
class BiasCell:
    """PTAT mirrors from iref, the trim DAC into the master tail, and the replicas of every bias."""
    devices: dict       # bias.BIAS_DEVICES: Transistor
    reference_ua: float     # iref at 27 C
    base_units: int     # DAC units on at every code; bit k adds 2^k units
    master_ratio: float     # master tail current over one gm_unit tail's
    voltages: dict      # vcm, vcasn, vcasp, vbn, vbp: the replicas' outputs at tt 27 C from the tables


@dataclass(frozen=True)
class Circuit:
    """The transconductors, their loads and common-mode loops, and the biases."""
    gm_unit: dict       # pair, cascode, tail: Transistor
    unit: dict          # gm_us, gm_id and current_ua of a pair device
    integrators: dict   # gm1 to gm4: gm_unit count
    load: dict          # source, cascode: Transistor
    cmfb: dict          # sense, mirror, tail: Transistor; compensation_x, compensation_out: MimUnit
    cmfb_tail_ua: float
    bias: dict          # vcm, vcasn, vcasp
    tail_ua: tuple      # tail current of one gm_unit at 27 C, per trim code
    nominal_code: int
    codes: dict         # trim code per corner of the specification
    triode: tuple
    notch_mhz: float
    node_ff: dict       # x, out
    input_ff: float     # gate capacitance of one gm_unit input
    lead: MimUnit = None    # MiM from each side of node D to the same side of node X
    drive: Drive = None
    bias_cell: BiasCell = None

    @property
    def lead_ff(self):
        """Nominal capacitance of the lead capacitor of one side, 0 without one."""
        return 0.0 if self.lead is None else kits.mim_law("nom").unit_ff(self.lead.w_um, self.lead.l_um)


@dataclass(frozen=True)
class Design:
    path: Path
    kit: str
    mim_unit: MimUnit
    units_per_side: dict
    circuit: Circuit = None


def _number(table, key, where, path, minimum, maximum=None):
    if key not in table:
        raise DesignError(f"{path}: missing key {where}.{key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{path}: key {where}.{key} must be a number, not {value!r}")
    if value < minimum:
        raise DesignError(f"{path}: key {where}.{key} is {value}, below {minimum}")
    if maximum is not None and value > maximum:
        raise DesignError(f"{path}: key {where}.{key} is {value}, above {maximum}")
    return value


def _syntax_error(path, text, error):
    match = re.search(r"at line (\d+)", str(error))
    key = ""
    if match:
        lines = text.splitlines()
        number = int(match.group(1))
        if number <= len(lines):
            line = lines[number - 1].strip()
            name = re.match(r"\[*\s*([\w.\"-]+)", line)
            if name:
                key = f" (key {name.group(1)})"
    return DesignError(f"{path}: not valid TOML{key}: {error}")


def read_toml(path, error=DesignError, what="the file", syntax_error=None):
    """Read and parse a TOML file, any failure raised as error with the path.

    syntax_error(path, text, failure), where given, makes the exception for a parse failure.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise error(f"{path}: cannot read {what}: {failure.strerror}") from failure
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as failure:
        if syntax_error:
            raise syntax_error(path, text, failure) from failure
        raise error(f"{path}: not valid TOML: {failure}") from failure


def _table(data, key, path):
    table = data.get(key)
    if not isinstance(table, dict):
        raise DesignError(f"{path}: missing table [{key}]")
    return table


def load(path=DEFAULT_PATH) -> Design:
    path = Path(path)
    data = read_toml(path, what="the design file", syntax_error=_syntax_error)

    kit = data.get("kit")
    if not isinstance(kit, str):
        raise DesignError(f"{path}: missing key kit")
    if kit not in kits.KITS:
        raise DesignError(f"{path}: key kit names {kit!r}, which is not a kit on this machine "
                          f"(known: {', '.join(sorted(kits.KITS))})")

    unit_table = _table(data, "mim_unit", path)
    # the kit's MiM generator draws 2 to 30 um
    unit = MimUnit(_number(unit_table, "w_um", "mim_unit", path, 2.0, 30.0),
                   _number(unit_table, "l_um", "mim_unit", path, 2.0, 30.0))

    counts = {}
    for name in ARRAYS:
        table = _table(data, name, path)
        count = _number(table, "units_per_side", name, path, 2)
        if not isinstance(count, int):
            raise DesignError(f"{path}: key {name}.units_per_side must be a whole number, not {count!r}")
        counts[name] = count

    circuit = _circuit(data, path) if "gm_unit" in data else None
    return Design(path, kit, unit, counts, circuit)


def _transistor(table, key, where, path):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: missing key {where}.{key}")
    kind = entry.get("device")
    if kind not in ("nfet", "pfet"):
        raise DesignError(f"{path}: key {where}.{key}.device must be nfet or pfet, not {kind!r}")
    fingers = _number(entry, "fingers", f"{where}.{key}", path, 1)
    if not isinstance(fingers, int):
        raise DesignError(f"{path}: key {where}.{key}.fingers must be a whole number, not {fingers!r}")
    # the kit's 1.8 V devices are drawn from L 0.15 um and W 0.42 um
    return Transistor(kind, _number(entry, "l_um", f"{where}.{key}", path, 0.15, 100.0),
                      _number(entry, "w_um", f"{where}.{key}", path, 0.42, 100.0), fingers)


def _mim(table, key, where, path):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: missing key {where}.{key}")
    return MimUnit(_number(entry, "w_um", f"{where}.{key}", path, 2.0, 30.0),
                   _number(entry, "l_um", f"{where}.{key}", path, 2.0, 30.0))


def _circuit(data, path):
    unit = _table(data, "gm_unit", path)
    integrators = _table(data, "integrators", path)
    counts = {}
    for key in ("gm1", "gm2", "gm3", "gm4"):
        counts[key] = _number(integrators, key, "integrators", path, 1)
        if not isinstance(counts[key], int):
            raise DesignError(f"{path}: key integrators.{key} must be a whole number, not {counts[key]!r}")
    load = _table(data, "load", path)
    cmfb = _table(data, "cmfb", path)
    bias = _table(data, "bias", path)
    trim = _table(data, "trim", path)
    figures = _table(data, "figures", path)
    tail_ua = trim.get("tail_ua")
    if not isinstance(tail_ua, list) or len(tail_ua) < 2 or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in tail_ua):
        raise DesignError(f"{path}: key trim.tail_ua must be a list of currents above zero")
    if any(later <= earlier for earlier, later in zip(tail_ua, tail_ua[1:])):
        raise DesignError(f"{path}: key trim.tail_ua must rise with the code")
    nominal = trim.get("nominal_code")
    if not isinstance(nominal, int) or isinstance(nominal, bool) or not 0 <= nominal < len(tail_ua):
        raise DesignError(f"{path}: key trim.nominal_code must be a code of the trim table")
    codes = trim.get("codes")
    if not isinstance(codes, dict) or not all(isinstance(code, int) and 0 < code < len(tail_ua) - 1
                                              for code in codes.values()):
        raise DesignError(f"{path}: key trim.codes must give each corner a code inside the trim range")
    triode = _table(data, "devices", path).get("triode")
    if not isinstance(triode, list) or not all(isinstance(name, str) for name in triode):
        raise DesignError(f"{path}: key devices.triode must be a list of device names")
    return Circuit(
        gm_unit={key: _transistor(unit, key, "gm_unit", path) for key in ("pair", "cascode", "tail")},
        unit={"gm_us": _number(unit, "gm_us", "gm_unit", path, 1.0),
              "gm_id": _number(unit, "gm_id", "gm_unit", path, 1.0, 40.0),
              "current_ua": _number(unit, "current_ua", "gm_unit", path, 0.01)},
        integrators=counts,
        load={key: _transistor(load, key, "load", path) for key in ("source", "cascode")},
        cmfb={**{key: _transistor(cmfb, key, "cmfb", path) for key in ("sense", "mirror", "tail")},
              **{key: _mim(cmfb, key, "cmfb", path) for key in ("compensation_x", "compensation_out")}},
        cmfb_tail_ua=_number(cmfb, "tail_ua", "cmfb", path, 0.1, 1000.0),
        bias={key: _number(bias, key, "bias", path, 0.0, 1.8) for key in ("vcm", "vcasn", "vcasp")},
        tail_ua=tuple(float(value) for value in tail_ua),
        nominal_code=nominal,
        codes=dict(codes),
        triode=tuple(triode),
        notch_mhz=_number(figures, "notch_mhz", "figures", path, 1.0, 1000.0),
        node_ff={"x": _number(figures, "node_x_ff", "figures", path, 1.0),
                 "out": _number(figures, "node_out_ff", "figures", path, 1.0)},
        input_ff=_number(figures, "input_ff", "figures", path, 0.0),
        lead=_mim(_table(data, "lead", path), "capacitor", "lead", path) if "lead" in data else None,
        drive=_drive(_table(data, "drive", path), path) if "drive" in data else None,
        bias_cell=_bias_cell(_table(data, "bias_cell", path), path) if "bias_cell" in data else None)


def _coupling(table, key, path):
    unit = _mim(table, key, "drive", path)
    count = _number(table[key], "count", f"drive.{key}", path, 1)
    if not isinstance(count, int):
        raise DesignError(f"{path}: key drive.{key}.count must be a whole number, not {count!r}")
    return Coupling(unit, count)


def _drive(table, path):
    return Drive(
        devices={key: _transistor(table, key, "drive", path) for key in DRIVE_DEVICES},
        coupling={side: _coupling(table, f"coupling_{side}", path) for side in ("n", "p")},
        compensation=_mim(table, "compensation", "drive", path),
        gmd_ms=_number(table, "gmd_ms", "drive", path, 0.01),
        gl_ms=_number(table, "gl_ms", "drive", path, 0.0),
        pair_n_ua=_number(table, "pair_n_ua", "drive", path, 0.01),
        load_ua=_number(table, "load_ua", "drive", path, 0.0),
        vbn=_number(table, "vbn", "drive", path, 0.0, 1.8),
        vsp=_number(table, "vsp", "drive", path, 0.0, 1.8),
        cin_ff=_gates(table, "cin_ff", path),
        wiring_ff=_gates(table, "wiring_ff", path))


def _gates(table, key, path):
    entry = table.get(key)
    if not isinstance(entry, dict):
        raise DesignError(f"{path}: missing key drive.{key}")
    return {side: _number(entry, side, f"drive.{key}", path, 0.0) for side in ("n", "p")}


BIAS_VOLTAGES = ("vcm", "vcasn", "vcasp", "vbn", "vbp")


def _bias_cell(table, path):
    base = _number(table, "base_units", "bias_cell", path, 1)
    if not isinstance(base, int):
        raise DesignError(f"{path}: key bias_cell.base_units must be a whole number, not {base!r}")
    voltages = table.get("voltages")
    if not isinstance(voltages, dict):
        raise DesignError(f"{path}: missing key bias_cell.voltages")
    return BiasCell(
        devices={key: _transistor(table, key, "bias_cell", path) for key in BIAS_DEVICES},
        reference_ua=_number(table, "reference_ua", "bias_cell", path, 0.1, 1000.0),
        base_units=base,
        master_ratio=_number(table, "master_ratio", "bias_cell", path, 1.0),
        voltages={key: _number(voltages, key, "bias_cell.voltages", path, 0.0, 1.8) for key in BIAS_VOLTAGES})
