"""The bias cell: PTAT mirrors from iref, the trim DAC into the master tail, and the replicas of every bias."""
import math
from dataclasses import dataclass, replace

from .design import BIAS_DEVICES
from .devices import ROOM, VDD, Device, Lookup, SizingError, ptat

REFERENCE_UA = 10.0             # iref at 27 C, PTAT, drawn out of the cell by the receiver's bias block
CODES = 64
BITS = 6
# Every line carries 1 uA a finger at 27 C. The strong PMOS line copies iref into the DAC: long and in
# strong inversion, so that its spread over mismatch is small beside the master tail's (design review
# 3, finding 5). The NMOS line and the weak PMOS line feed the replicas; the weak line is in moderate
# inversion, so that it keeps its margin under the high replica outputs (vcasn).
LINE_UA = 1.0
STRONG = Device("pfet", 8.0, 10, 1.5)       # the reference; a DAC unit is one finger of it
NREF = Device("nfet", 2.0, 5, 1.0)
WEAK = Device("pfet", 1.0, 5, 2.0)
SWITCH = Device("nfet", 0.15, 1, 1.0)
UNITS_PER_SWITCH_FINGER = 8
FEED_N_UA = 5.0                 # strong line into the NMOS line's diode
FEED_WEAK_UA = 5.0              # NMOS line into the weak line's diode
VCASN_N_UA = 5.0
VCASN_LENGTH = 2.0
VCASN_P_UA = 5.0
VCASN_MIDDLE = 0.55             # between the two diodes of the vcasn replica, tt 27 C
# The vcasn replica's feed from the weak line must keep its margin below vcasn, so vcasn stays
# under this even where the cascodes' window is centred higher.
VCASN_HIGHEST = 1.55
VBN_UA = 7.0
VCASP_UA = 5.0
VBP_UA = 8.0
VCM_N_UA = 3.0                  # through the NMOS diode of the common-mode replica
VCM_P_UA = 5.0                  # through its PMOS diode
VCM_MIDDLE = 0.45               # between the two diodes of the common-mode replica, tt 27 C
VCM_LENGTH = 1.0
VBN_LENGTH = 2.0
LEAST_WIDTH = 0.42
WIDEST_FINGER = 2.0
COPY_FINGERS = 2                # of the drive's PMOS tail and load tail in their copies


@dataclass(frozen=True)
class BiasSizes:
    devices: dict               # name: Device, in BIAS_DEVICES order
    base_units: int             # DAC units on at every code; bit k adds 2^k
    master_ratio: float         # master tail current over one gm_unit tail's
    voltages: dict              # the replicas' outputs at tt 27 C from the tables

    def current_ua(self, code, temperature):
        """Supply current of the cell at a code, uA: the reference, the DAC and every line's outputs."""
        return current_ua(self.devices, self.base_units, code, temperature)


def ladder(factors, unit_current, tail):
    """(base units, master tail fingers, factors) of the DAC nearest a straight ladder of tail factors.

    The DAC adds whole units of one reference finger into a master tail that copies the gm_unit tail
    at a larger width, so a code sets the tail current (base + code) units times tail/master.
    """
    low, high = factors[0], factors[-1]
    codes = len(factors) - 1
    if not 0 < low < high:
        raise SizingError(f"the trim ladder runs from {low:g} to {high:g} of the unit current")
    base = round(codes * low / (high - low))
    step = (high - low) / codes * 2 * unit_current
    master = round(LINE_UA * 1e-6 / step * tail.fingers)
    if master < tail.fingers:
        raise SizingError(f"a master tail of {master} fingers is smaller than the gm_unit tail it copies")
    per_unit = LINE_UA * 1e-6 * tail.fingers / master
    return base, master, tuple((base + code) * per_unit / (2 * unit_current) for code in range(codes + 1))


def _width(current, density, least=LEAST_WIDTH):
    """(fingers, finger width um) of a device carrying current at a density in A/um, at most WIDEST_FINGER
    a finger. None when the width is under the least."""
    width = current / density
    if width < least:
        return None
    fingers = max(1, math.ceil(width / WIDEST_FINGER - 1e-9))
    return fingers, round(width / fingers, 2)


def _device(kind, length, current, density, what):
    found = _width(current, density)
    if found is None:
        raise SizingError(f"bias {what}: {current * 1e6:.1f} uA at {density * 1e6:.2f} uA/um is under "
                          f"{LEAST_WIDTH} um wide")
    return Device(kind, length, found[0], found[1])


def _raised(kind, length, current, density):
    """The device at the density, its current raised in half microamperes until it is wide enough."""
    while _width(current, density) is None:
        current += 0.5e-6
    fingers, width = _width(current, density)
    return Device(kind, length, fingers, width), current


def _line(line, current):
    """An output of a line: its length, the current at LINE_UA a finger of the line's width."""
    return _device(line.kind, line.length, current, LINE_UA * 1e-6 / line.finger_width, "line output")


def _switch(units):
    """A switch wide enough that its drop stays small beside the branch's headroom."""
    return replace(SWITCH, fingers=max(1, math.ceil(units / UNITS_PER_SWITCH_FINGER)))


def _strong(fingers):
    return replace(STRONG, fingers=fingers)


def density(tables, kind, length, vgs, vsb=0.0):
    """A/um of a diode-connected device at tt 27 C."""
    return float(tables.lookup(kind, "id", l=length, vgs=vgs, vds=vgs, vsb=vsb, corner="tt", temperature=ROOM))


def size(tables, gm_unit, load_cascode, cmfb, drive, bias, unit_current, factors):
    """The bias cell for the sized gm_unit (pair, cascode, tail), load cascode, CMFB, drive and bias voltages.

    factors are the tail currents of the continuous ladder over twice unit_current; the returned
    ladder replaces them.
    """
    look = Lookup(tables, "tt", ROOM)
    pair, tail = gm_unit["pair"], gm_unit["tail"]
    base, master_fingers, quantized = ladder(factors, unit_current, tail)
    devices = {"reference": _strong(STRONG.fingers), "dac_base": _strong(base)}
    devices.update({f"dac_{bit}": _strong(2 ** bit) for bit in range(BITS)})
    devices["switch_base"] = _switch(base)
    devices.update({f"switch_{bit}": _switch(2 ** bit) for bit in range(BITS)})
    devices["master_tail"] = replace(tail, fingers=master_fingers)
    devices["master_pair"] = replace(pair, fingers=max(1, round(2 * pair.fingers * master_fingers / tail.fingers)))

    # CMFB tails: a copy of the sense pair at twice its width on a copy of the tail, at the tail's current
    cmfb_ua = cmfb["tail_ua"]
    devices["feed_cmfb"] = _strong(round(cmfb_ua / LINE_UA))
    devices["cmfb_sense"] = replace(cmfb["sense"], fingers=2 * cmfb["sense"].fingers)
    devices["cmfb_tail"] = cmfb["tail"]

    # the drive's load tail: a copy of a few fingers under a load copy at the load's density
    load, load_tail = drive.devices()["load"], drive.devices()["load_tail"]
    load_tail_ua = 2 * drive.load_ua * COPY_FINGERS / load_tail.fingers
    devices["feed_load_tail"] = _strong(max(1, round(load_tail_ua / LINE_UA)))
    devices["load_tail_copy"] = replace(load_tail, fingers=COPY_FINGERS)
    devices["load_copy"] = replace(load, fingers=max(1, round(load_tail_ua / (drive.load_ua / load.fingers))))

    # the NMOS line and the weak PMOS line
    devices["feed_n"] = _strong(round(FEED_N_UA / LINE_UA))
    devices["ref_n"] = replace(NREF, fingers=round(FEED_N_UA / LINE_UA))
    devices["sink_weak"] = _line(NREF, FEED_WEAK_UA * 1e-6)
    devices["ref_weak"] = replace(WEAK, fingers=round(FEED_WEAK_UA / LINE_UA))

    # the drive's PMOS tail gate: a tail copy under a pair copy whose gate is vbp, as in the drive
    pair_p, tail_p = drive.devices()["pair_p"], drive.devices()["tail_p"]
    tail_p_ua = 2 * drive.pair_p_ua * COPY_FINGERS / tail_p.fingers
    devices["sink_tail_p"] = _line(NREF, tail_p_ua * 1e-6)
    devices["tail_p_copy"] = replace(tail_p, fingers=COPY_FINGERS)
    devices["pair_p_copy"] = replace(pair_p, fingers=max(1, round(tail_p_ua / (drive.pair_p_ua / pair_p.fingers))))

    # vbp: a PMOS diode of the pair's length whose source-gate voltage puts the pair's source at vsp
    pair_p_current = drive.pair_p_ua * 1e-6
    vsg_pair = look.vgs(pair_p, pair_p_current, drive.vsp - bias.vcm, VDD - drive.vsp)
    vbp = drive.vsp - vsg_pair
    devices["vbp_diode"], vbp_current = _raised("pfet", pair_p.length, VBP_UA * 1e-6,
                                                density(tables, "pfet", pair_p.length, VDD - vbp))
    devices["sink_vbp"] = _line(NREF, vbp_current)

    # vbn: an NMOS diode at the gate voltage that the drive's sizing took; long, so that it carries a few
    # microamperes in strong inversion
    devices["vbn_diode"], vbn_current = _raised("nfet", VBN_LENGTH, VBN_UA * 1e-6,
                                                density(tables, "nfet", VBN_LENGTH, drive.vbn))
    devices["feed_vbn"] = _line(WEAK, vbn_current)

    # vcasn, like vcm, is vdd - VSG(p) + VGS(n), so that it holds still over the corners: the pairs' gm
    # falls with their VDS, which a replica that follows the NMOS threshold takes from them when hot
    devices["vcasn_p"] = _device("pfet", VCM_LENGTH, VCASN_P_UA * 1e-6,
                                 density(tables, "pfet", VCM_LENGTH, VDD - VCASN_MIDDLE), "vcasn PMOS diode")
    devices["vcasn_n"] = _device("nfet", VCASN_LENGTH, VCASN_N_UA * 1e-6,
                                 density(tables, "nfet", VCASN_LENGTH, bias.vcasn - VCASN_MIDDLE, VCASN_MIDDLE),
                                 "vcasn NMOS diode")
    devices["feed_vcasn"] = _line(WEAK, VCASN_N_UA * 1e-6)
    devices["sink_vcasn"] = _line(NREF, (VCASN_N_UA + VCASN_P_UA) * 1e-6)

    # vcasp: a PMOS diode of the load cascode's length at the source-gate voltage vdd - vcasp
    devices["vcasp_diode"], vcasp_current = _raised(
        "pfet", load_cascode.length, VCASP_UA * 1e-6, density(tables, "pfet", load_cascode.length, VDD - bias.vcasp))
    devices["sink_vcasp"] = _line(NREF, vcasp_current)

    # Vcm: a PMOS diode from vdd and an NMOS diode above it, so that vcm = vdd - VSG(p) + VGS(n)
    devices["vcm_p"] = _device("pfet", VCM_LENGTH, VCM_P_UA * 1e-6,
                               density(tables, "pfet", VCM_LENGTH, VDD - VCM_MIDDLE), "vcm PMOS diode")
    devices["vcm_n"] = _device("nfet", VCM_LENGTH, VCM_N_UA * 1e-6,
                               density(tables, "nfet", VCM_LENGTH, bias.vcm - VCM_MIDDLE, VCM_MIDDLE), "vcm NMOS diode")
    devices["feed_vcm"] = _line(WEAK, VCM_N_UA * 1e-6)
    devices["sink_vcm"] = _line(NREF, (VCM_N_UA + VCM_P_UA) * 1e-6)

    missing = set(BIAS_DEVICES) - set(devices)
    if missing:
        raise SizingError(f"bias: no size for {', '.join(sorted(missing))}")
    voltages = {"vcm": bias.vcm, "vcasn": bias.vcasn, "vcasp": bias.vcasp, "vbn": drive.vbn, "vbp": vbp}
    ratio = master_fingers / tail.fingers
    return BiasSizes({name: devices[name] for name in BIAS_DEVICES}, base, ratio, voltages), quantized


def line_current_ua(device, line):
    """Current of a line's output at 27 C, uA, from its width against the line's finger."""
    return LINE_UA * device.fingers * device.finger_width / line.finger_width


def current_ua(devices, base_units, code, temperature):
    """Supply current of the cell at a code and temperature, uA: everything drawn from vdd."""
    strong = sum(devices[name].fingers for name in ("reference", "feed_cmfb", "feed_load_tail", "feed_n"))
    dac = base_units + code
    sinks = sum(line_current_ua(devices[name], NREF) for name in ("sink_weak", "sink_tail_p", "sink_vbp", "sink_vcasp",
                                                                   "sink_vcm", "sink_vcasn"))
    weak = sum(line_current_ua(devices[name], WEAK) for name in ("feed_vbn", "feed_vcasn", "feed_vcm"))
    # the NMOS diodes of the vcm and vcasn replicas feed their sinks from the weak line, counted there
    sinks -= line_current_ua(devices["feed_vcm"], WEAK) + line_current_ua(devices["feed_vcasn"], WEAK)
    return (LINE_UA * (strong + dac) + sinks + weak) * ptat(temperature)
