import argparse
import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import constants
from scipy.optimize import brentq

from . import design as designs
from . import gmid
from . import kit as kits
from . import measure
from . import measured as measureds
from . import placer
from . import rows
from . import synthesis
from .printing import fixed, significant

COMMAND = "badger-sizer size"
SYNTHESIZED = Path("design/synthesized.toml")
ROOM = 27.0
TEMPERATURES = (0.0, 85.0)          # the rows of the specification table
PROCESS_CORNERS = ("tt", "ss", "ff")
VDD = 1.8

# pair
PAIR_LENGTH = 0.5                   # preferred, as in the gm/ID study
GM_ID_CHOICES = np.arange(10.0, 16.01, 0.5)    # then refined by a quarter about the best
PAIR_FINGERS = (2, 4, 6, 8)         # even, for a common-centroid pair
# trim
CODES = 64
TRIM_GM = (0.75, 1.25)              # gm range about the unit, at tt 27 C
# headroom
SATURATION_MARGIN = 0.050
TAIL_VDSAT = 0.150
# lengths of the other devices
CASCODE_LENGTHS = (0.5, 0.4, 0.35, 0.3, 0.25, 0.21, 0.18, 0.15)
# Excess phase of the cascode node at 100 MHz, from the tables with the drawn junctions. The bare
# stripe that a pair finger shares with its cascode finger takes 0.36 of the tables' junction, and
# 0.8 degree keeps the 0.25 um cascodes that 1.1 degrees gave with the tables' own junctions.
CASCODE_LAG_DEG = 0.8
LEAD_SIDE_UM = 2.0                  # smallest MiM side of the kit's generator
# A lead within this of the measured cells' own is kept, so that the passes of synthesis, sizing and
# benches settle. It is about 2 % of the lead, 0.04 degree at the notch.
LEAD_HOLD_FF = 1.0
TAIL_LENGTH = 1.0
LOAD_LENGTH = 0.5                   # short, so that the CMFB drives little gate capacitance
LOAD_GM_ID = 10.0
LOAD_CASCODE_LENGTH = 0.5
LOAD_CASCODE_GM_ID = 12.0
# common-mode feedback
CMFB_TAIL_UA = 2.0                  # per sense pair at 27 C, untrimmed PTAT
CMFB_SENSE_LENGTH = 0.5
CMFB_MIRROR_LENGTH = 0.5
CMFB_MIRROR_GM_ID = 10.0
CMFB_TAIL_LENGTH = 1.0
COMPENSATION_FACTOR = 2.5           # second pole of a common-mode loop over its crossing
# common mode and bias search
VCM_RANGE = (1.05, 1.25)
QZ_MIN = 50.0


class SizingError(Exception):
    pass


def kelvin(celsius):
    return celsius + constants.zero_Celsius


def ptat(temperature):
    return kelvin(temperature) / kelvin(ROOM)


# DEVICES

@dataclass(frozen=True)
class Device:
    kind: str           # nfet or pfet
    length: float       # um
    fingers: int
    finger_width: float

    @property
    def width(self):
        return self.fingers * self.finger_width

    def toml(self):
        return (f'{{device = "{self.kind}", l_um = {fixed(self.length, 3)}, '
                f"w_um = {significant(self.finger_width)}, fingers = {self.fingers}}}")


@dataclass(frozen=True)
class Bias:
    vcm: float
    vcasn: float
    vcasp: float


@dataclass
class Point:
    """One device at one operating point. Voltages are magnitudes."""
    vgs: float
    vds: float
    vsb: float
    current: float
    gm: float = 0.0
    gds: float = 0.0
    gmb: float = 0.0
    vdsat: float = 0.0
    cgg: float = 0.0

    @property
    def margin(self):
        return self.vds - self.vdsat


class Lookup:
    """Table lookups of whole devices, at one process corner and temperature."""

    def __init__(self, tables, corner, temperature):
        self.tables, self.corner, self.temperature = tables, corner, temperature

    def get(self, device, quantity, vgs, vds, vsb):
        value = self.tables.lookup(device.kind, quantity, l=device.length, vgs=vgs, vds=vds, vsb=vsb,
                                   corner=self.corner, temperature=self.temperature)
        return value if quantity == "vdsat" else value * device.width

    def vgs(self, device, current, vds, vsb):
        return self.tables.vgs_for_current(device.kind, self.corner, self.temperature, device.length,
                                           vds, vsb, current / device.width)

    def point(self, device, current, vds, vsb, vgs=None):
        # the tables start at a VDS of 50 mV; a device below it keeps its own VDS, so its margin fails
        table_vds = max(float(vds), 0.05)
        vgs = self.vgs(device, current, table_vds, vsb) if vgs is None else vgs
        found = Point(vgs, float(vds), float(vsb), current)
        for name in ("gm", "gds", "gmb", "vdsat", "cgg"):
            setattr(found, name, float(self.get(device, name, vgs, table_vds, vsb)))
        return found


# THE TRANSCONDUCTOR

@dataclass
class Sizes:
    unit_us: float
    gm_id: float
    unit_current: float             # per pair device at 27 C for the unit gm, A
    pair: Device
    cascode: Device
    tail: Device
    load: Device
    load_cascode: Device
    cmfb_sense: Device
    cmfb_mirror: Device
    cmfb_tail: Device
    units_per_node: dict            # node: gm_unit count on it
    trim_factor: tuple = ()         # tail current over twice unit_current, per code
    nominal_code: int = 0
    bias: Bias = None
    drift: dict = field(default_factory=dict)


def sizes_from_design(circuit):
    """The sizes as a design file states them, for lookups of a committed design."""
    def device(transistor):
        return Device(transistor.device, transistor.l_um, transistor.fingers, transistor.w_um)

    current = circuit.unit["current_ua"] * 1e-6
    integrators = circuit.integrators
    return Sizes(
        unit_us=circuit.unit["gm_us"], gm_id=circuit.unit["gm_id"], unit_current=current,
        pair=device(circuit.gm_unit["pair"]), cascode=device(circuit.gm_unit["cascode"]),
        tail=device(circuit.gm_unit["tail"]), load=device(circuit.load["source"]),
        load_cascode=device(circuit.load["cascode"]), cmfb_sense=device(circuit.cmfb["sense"]),
        cmfb_mirror=device(circuit.cmfb["mirror"]), cmfb_tail=device(circuit.cmfb["tail"]),
        units_per_node={"x": integrators["gm1"] + integrators["gm2"], "out": integrators["gm3"] + integrators["gm4"]},
        trim_factor=tuple(tail * 1e-6 / (2 * current) for tail in circuit.tail_ua),
        nominal_code=circuit.nominal_code, bias=Bias(**circuit.bias))


def _pair_vsb(look, device, current, vcm, vds=0.3):
    vsb = 0.35
    for _ in range(3):
        vsb = vcm - look.vgs(device, current, vds, vsb)
    return vsb


def pair_length(tables, unit_us, gm_id, vcm, width):
    """L of a pair device of this width giving the unit gm at gm/ID, tt 27 C."""
    vsb = 0.35
    for _ in range(3):
        length = brentq(lambda l: width * tables.lookup("nfet", "gm", l=l, vds=0.3, vsb=vsb, gm_id=gm_id)
                        - unit_us * 1e-6, 0.15, 2.0, xtol=1e-4)
        vsb = vcm - tables.lookup("nfet", "vgs", l=length, vds=0.3, vsb=vsb, gm_id=gm_id)
    # the kit's 5 nm grid
    return round(round(length / 0.005) * 0.005, 3)


def pair_fingers(tables, unit_us, gm_id, vcm, finger_width):
    """The even finger count whose L lies closest to the preferred L."""
    choices = []
    for fingers in PAIR_FINGERS:
        try:
            length = pair_length(tables, unit_us, gm_id, vcm, fingers * finger_width)
        except (ValueError, gmid.GmidError):
            continue
        choices.append((abs(math.log(length / PAIR_LENGTH)), fingers))
    if not choices:
        raise SizingError(f"no pair of {PAIR_FINGERS} fingers gives {unit_us:g} uS at gm/ID {gm_id:g}")
    return min(choices)[1]


def ptat_drift(tables, device, current, vcm):
    """gm(85 C) - gm(0 C) over gm(27 C) with the current proportional to absolute temperature, per corner."""
    drift = {}
    for corner in PROCESS_CORNERS:
        gm = {}
        for temperature in (0.0, ROOM, 85.0):
            look = Lookup(tables, corner, temperature)
            flowing = current * ptat(temperature)
            vsb = _pair_vsb(look, device, flowing, vcm)
            gm[temperature] = look.point(device, flowing, 0.3, vsb).gm
        drift[corner] = (gm[85.0] - gm[0.0]) / gm[ROOM]
    return drift


def choose_pair(tables, unit_us, vcm, finger_width):
    """The gm/ID whose worst PTAT drift over tt, ss and ff is smallest, and the pair device there."""
    fingers = pair_fingers(tables, unit_us, 13.0, vcm, finger_width)
    tried = {}

    def trial(gm_id):
        if gm_id not in tried:
            try:
                device = Device("nfet", pair_length(tables, unit_us, gm_id, vcm, fingers * finger_width),
                                fingers, finger_width)
                current = unit_us * 1e-6 / gm_id
                drift = ptat_drift(tables, device, current, vcm)
                tried[gm_id] = (max(abs(value) for value in drift.values()), gm_id, device, current, drift)
            except (ValueError, gmid.GmidError):
                tried[gm_id] = None
        return tried[gm_id]

    found = [trial(float(gm_id)) for gm_id in GM_ID_CHOICES]
    found = [one for one in found if one]
    if not found:
        raise SizingError(f"no gm/ID from {GM_ID_CHOICES[0]:g} to {GM_ID_CHOICES[-1]:g} sizes the pair")
    best = min(found, key=lambda one: one[0])
    refined = [one for one in (trial(best[1] - 0.25), trial(best[1] + 0.25)) if one]
    return min([best, *refined], key=lambda one: one[0])[1:]


def drawn_junctions(pair, cascode):
    """Drawn over tabled junction area of the cascode node: the pair's drain and the cascode's source.

    The tables give every finger its own contacted drain and source. In the layout the cascode node
    is a bare stripe between the pair's gate and the cascode's, shared by the two.
    """
    tabled = gmid.DIFFUSION_UM * pair.finger_width
    length = (round(pair.length * 1000), round(cascode.length * 1000))
    found = rows.junctions(placer.stack_islands(pair.fingers, *length), pair.finger_width)

    def area(prefix):
        return sum(area for device, nets in found.items() if device.startswith(prefix)
                   for net, (area, _) in nets.items() if net.startswith("a_n"))

    return area("M1") / (tabled * pair.fingers), area("M3") / (tabled * cascode.fingers)


def _even(fingers):
    """Up to an even count, as the layout draws each load in two blocks about the middle."""
    return fingers + fingers % 2


def _fingers_for(tables, kind, length, current, gm_id, finger_width, vds, vsb=0.0):
    per_um = tables.lookup(kind, "id", l=length, vds=vds, vsb=vsb, gm_id=gm_id)
    return max(1, int(round(current / (per_um * finger_width))))


# OPERATING POINT

def operating_point(tables, sizes, corner, temperature, code, bias, units):
    """Every device of one integrator cell, as the tables give it, at one corner, temperature and code."""
    look = Lookup(tables, corner, temperature)
    scale = ptat(temperature)
    half = sizes.unit_current * sizes.trim_factor[code] * scale
    vcm = bias.vcm

    # NMOS stack, solved from the pair source up
    source, middle = 0.35, 0.6
    for _ in range(4):
        pair = look.point(sizes.pair, half, middle - source, source)
        source = vcm - pair.vgs
        cascode_vgs = look.vgs(sizes.cascode, half, vcm - middle, middle)
        middle = bias.vcasn - cascode_vgs
    pair = look.point(sizes.pair, half, middle - source, source)
    cascode = look.point(sizes.cascode, half, vcm - middle, middle)
    tail = look.point(sizes.tail, 2 * half, source, 0.0)

    # PMOS load, its current set by the common-mode loop
    load_current = units * half
    upper = VDD - 0.3
    for _ in range(4):
        upper = bias.vcasp + look.vgs(sizes.load_cascode, load_current, upper - vcm, VDD - upper)
    load_cascode = look.point(sizes.load_cascode, load_current, upper - vcm, VDD - upper)
    load = look.point(sizes.load, load_current, VDD - upper, 0.0)
    control = VDD - load.vgs

    # common-mode sense pairs, their mirror and tails
    sense_current = CMFB_TAIL_UA * 1e-6 * scale / 2
    sense_source = 0.4
    for _ in range(3):
        sense_source = vcm - look.vgs(sizes.cmfb_sense, sense_current, 0.3, sense_source)
    mirror_gate = VDD - look.vgs(sizes.cmfb_mirror, 2 * sense_current, 1.0, 0.0)
    mirror_gate = VDD - look.vgs(sizes.cmfb_mirror, 2 * sense_current, VDD - mirror_gate, 0.0)
    points = {
        "pair": pair, "cascode": cascode, "tail": tail, "load": load, "load_cascode": load_cascode,
        "cmfb_sense_node": look.point(sizes.cmfb_sense, sense_current, mirror_gate - sense_source, sense_source),
        "cmfb_sense_reference": look.point(sizes.cmfb_sense, sense_current, control - sense_source, sense_source),
        "cmfb_mirror": look.point(sizes.cmfb_mirror, 2 * sense_current, VDD - control, 0.0),
        "cmfb_tail": look.point(sizes.cmfb_tail, 2 * sense_current, sense_source, 0.0),
    }
    return points, {"pair_source": source, "cascode_source": middle, "load_drain": upper, "control": control,
                    "cmfb_source": sense_source, "cmfb_mirror_gate": mirror_gate}


def node_conductance(points, units):
    """Conductance into one side of an integration node from its pairs and load, S."""
    def stacked(lower, upper):
        return lower.gds * upper.gds / (upper.gm + upper.gmb + upper.gds + lower.gds)

    return units * stacked(points["pair"], points["cascode"]) + stacked(points["load"], points["load_cascode"])


# TRIM

def trim_factors(tables, sizes, bias):
    """Tail current over twice the unit current at each code: a straight line in current from -25 % to
    +25 % of the unit gm. The nominal code is the one nearest the unit current."""
    look = Lookup(tables, "tt", ROOM)
    nominal = sizes.unit_current

    def gm_ratio(factor):
        source = _pair_vsb(look, sizes.pair, nominal * factor, bias.vcm)
        return look.point(sizes.pair, nominal * factor, 0.3, source).gm / (sizes.unit_us * 1e-6)

    low = brentq(lambda factor: gm_ratio(factor) - TRIM_GM[0], 0.2, 1.0, xtol=1e-5)
    high = brentq(lambda factor: gm_ratio(factor) - TRIM_GM[1], 1.0, 3.0, xtol=1e-5)
    factors = tuple(low + (high - low) * code / (CODES - 1) for code in range(CODES))
    return factors, int(np.argmin([abs(factor - 1) for factor in factors]))


def unit_gm(tables, sizes, corner, temperature, factor, bias):
    look = Lookup(tables, corner, temperature)
    current = sizes.unit_current * factor * ptat(temperature)
    source = _pair_vsb(look, sizes.pair, current, bias.vcm)
    return look.point(sizes.pair, current, 0.3, source).gm


def trim_code(name, gm_of_code, needed):
    """The code whose gm is nearest the gm needed. An end code, or a need outside the range, fails."""
    gm_of_code = np.asarray(gm_of_code, dtype=float)
    if np.any(np.diff(gm_of_code) <= 0):
        raise SizingError(f"corner {name}: gm does not rise with the trim code")
    if not gm_of_code[0] <= needed <= gm_of_code[-1]:
        raise SizingError(f"corner {name} needs gm {needed * 1e6:.1f} uS, outside the trim range "
                          f"{gm_of_code[0] * 1e6:.1f} to {gm_of_code[-1] * 1e6:.1f} uS")
    code = int(np.argmin(np.abs(gm_of_code - needed)))
    if code in (0, len(gm_of_code) - 1):
        raise SizingError(f"corner {name} settles on the end code {code}")
    return code


def corner_codes(tables, sizes, bias, corners, needed_factor, sampled=9):
    """One code per corner of the specification, the same at 0 and 85 C: the mean gm of both on target.

    The mean gm is computed at a few codes and interpolated between them, as it is smooth in the code.
    """
    codes = {}
    every = np.arange(CODES)
    samples = np.unique(np.round(np.linspace(0, CODES - 1, sampled)).astype(int))
    for corner in corners:
        process = corner["process"]
        target = sizes.unit_us * 1e-6 * needed_factor[corner.get("cap", "nom")]
        gm = [np.mean([unit_gm(tables, sizes, process, temperature, sizes.trim_factor[code], bias)
                       for temperature in TEMPERATURES]) for code in samples]
        codes[corner["name"]] = trim_code(corner["name"], np.interp(every, samples, gm), target)
    return codes


# BIASES

def all_points(tables, sizes, bias, codes, corners):
    found = []
    for corner in corners:
        for temperature in TEMPERATURES:
            for node, units in sizes.units_per_node.items():
                points, nodes = operating_point(tables, sizes, corner["process"], temperature,
                                                codes[corner["name"]], bias, units)
                found.append((corner["name"], temperature, node, points, nodes))
    return found


def headroom(found):
    """Every device at every condition as an operating point: {where: (VDS, Vdsat)}."""
    return {f"{name} of node {node} at {corner} {significant(temperature)} C": (point.vds, point.vdsat)
            for corner, temperature, node, points, _ in found for name, point in points.items()}


def worst_margin(found):
    """The smallest saturation margin of every device at every condition, and where it is."""
    table = headroom(found)
    return measure.saturation_margin(table, table)


def _condition(tables, sizes, process, temperature, code, units, vcm):
    """Gate and saturation voltages of every device at one condition and a trial common mode."""
    look = Lookup(tables, process, temperature)
    scale = ptat(temperature)
    half = sizes.unit_current * sizes.trim_factor[code] * scale
    source = _pair_vsb(look, sizes.pair, half, vcm)
    sense_current = CMFB_TAIL_UA * 1e-6 * scale / 2
    sense_source = vcm - look.vgs(sizes.cmfb_sense, sense_current, 0.3, 0.4)
    sense_source = vcm - look.vgs(sizes.cmfb_sense, sense_current, 0.3, sense_source)
    return {
        "source": source, "sense_source": sense_source,
        "pair": look.point(sizes.pair, half, 0.3, source),
        "cascode": look.point(sizes.cascode, half, 0.5, source + 0.3),
        "tail": look.point(sizes.tail, 2 * half, source, 0.0),
        "load": look.point(sizes.load, units * half, 0.3, 0.0),
        "load_cascode": look.point(sizes.load_cascode, units * half, 0.35, 0.3),
        "sense": look.point(sizes.cmfb_sense, sense_current, 0.3, sense_source),
        "mirror": look.point(sizes.cmfb_mirror, 2 * sense_current, 0.5, 0.0),
        "cmfb_tail": look.point(sizes.cmfb_tail, 2 * sense_current, sense_source, 0.0),
    }


def _linear_margins(conditions, shift, vcasn, vcasp, vcm):
    """Every margin of every condition with the gate voltages held, the common mode moved by shift."""
    margins = []
    for one in conditions:
        source, sense_source = one["source"] + shift, one["sense_source"] + shift
        control = VDD - one["load"].vgs
        margins += [
            source - one["tail"].vdsat,
            vcasn - one["cascode"].vgs - source - one["pair"].vdsat,
            vcm - vcasn + one["cascode"].vgs - one["cascode"].vdsat,
            VDD - vcasp - one["load_cascode"].vgs - one["load"].vdsat,
            vcasp + one["load_cascode"].vgs - vcm - one["load_cascode"].vdsat,
            control - sense_source - one["sense"].vdsat,
            VDD - one["mirror"].vgs - sense_source - one["sense"].vdsat,
            sense_source - one["cmfb_tail"].vdsat,
            one["load"].vgs - one["mirror"].vdsat,
        ]
    return min(margins)


def choose_bias(tables, sizes, codes, corners, start=1.15):
    """Vcm and the two cascode gates that give the largest smallest saturation margin.

    The gate voltages are taken at a trial common mode and held, which makes every margin a straight
    line in Vcm and the cascode gates. Each cascode gate then sits where the worst margins of the
    devices below and above it are equal, and Vcm is searched on a 5 mV grid.
    """
    conditions = [_condition(tables, sizes, corner["process"], temperature, codes[corner["name"]], units, start)
                  for corner in corners for temperature in TEMPERATURES for units in set(sizes.units_per_node.values())]
    best = None
    for vcm in np.round(np.arange(VCM_RANGE[0], VCM_RANGE[-1] + 1e-9, 0.005), 3):
        shift = vcm - start
        lower = max(one["cascode"].vgs + one["source"] + shift + one["pair"].vdsat for one in conditions)
        upper = min(vcm + one["cascode"].vgs - one["cascode"].vdsat for one in conditions)
        vcasn = round((lower + upper) / 2 / 0.005) * 0.005
        lower = max(vcm - one["load_cascode"].vgs + one["load_cascode"].vdsat for one in conditions)
        upper = min(VDD - one["load_cascode"].vgs - one["load"].vdsat for one in conditions)
        vcasp = round((lower + upper) / 2 / 0.005) * 0.005
        margin = _linear_margins(conditions, shift, vcasn, vcasp, vcm)
        if best is None or margin > best[0]:
            best = (margin, Bias(float(vcm), round(vcasn, 3), round(vcasp, 3)))
    return best[1]


# COMMON-MODE FEEDBACK

def compensation_ff(tables, sizes, node_ff):
    """Miller capacitance from each side of a node to its common-mode amplifier's output, fF.

    The amplifier drives the load gates (Cg) through gs, the loads drive the node (C) through gm.
    The loop crosses unity at gs/Cc and its second pole is gm Cc/(Cg C + Cc (Cg + C)), so Cc solves
    gm Cc^2 = k gs ((Cg + C) Cc + Cg C) for a second pole k times the crossing.
    """
    look = Lookup(tables, "tt", ROOM)
    units = max(sizes.units_per_node.values())
    half = sizes.unit_current * sizes.trim_factor[sizes.nominal_code]
    sense = look.point(sizes.cmfb_sense, CMFB_TAIL_UA * 1e-6 / 2, 0.3, 0.4)
    load = look.point(sizes.load, units * half, 0.3, 0.0)
    mirror = look.point(sizes.cmfb_mirror, CMFB_TAIL_UA * 1e-6, 0.5, 0.0)
    gates = 2 * load.cgg + mirror.cgg
    found = {}
    for node, capacitance_ff in node_ff.items():
        capacitance = capacitance_ff * 1e-15
        k = COMPENSATION_FACTOR * sense.gm
        a, b, c = load.gm, -k * (gates + capacitance), -k * gates * capacitance
        found[node] = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a) * 1e15
    return found


def lead_ff(cells, unit_s, gm1_units, notch_hz):
    """Lead capacitor per side, nominal fF, that puts the 1/Qz of the measured cells' core midway
    between its extremes over the corners.

    The lead adds w Cf/gm1 to 1/Qz. The cells were measured with their own lead, gm1 count and notch.
    """
    inverse = list(cells.inverse_zero_q.values())
    middle = (max(inverse) + min(inverse)) / 2
    measured = 2 * math.pi * cells.notch_mhz * 1e6 * cells.lead_ff * 1e-15 / (cells.units["gm1"] * unit_s)
    found = max(measured - middle, 0.0) * gm1_units * unit_s / (2 * math.pi * notch_hz) * 1e15
    held = cells.units["gm1"] == gm1_units and abs(found - cells.lead_ff) < LEAD_HOLD_FF
    return cells.lead_ff if held else found


def mim_side_um(capacitance_ff):
    """Side of a square MiM capacitor of the kit's nominal law."""
    law = kits.mim_law("nom")
    return round(math.sqrt(capacitance_ff / law.ca_ff_um2) - law.dw_um, 2)


# NOISE

def noise_factor(tables, sizes, bias, code, units, frequency=1e8, corner="tt", temperature=85.0):
    """Drain noise of a pair device and its share of the node's load, over 4kT gm of the pair."""
    points, _ = operating_point(tables, sizes, corner, temperature, code, bias, units)
    four_kt = 4 * constants.k * kelvin(temperature)

    def density(device, point):
        return tables.lookup(device.kind, "noise", l=device.length, vgs=point.vgs, vds=point.vds, vsb=point.vsb,
                             corner=corner, temperature=temperature, frequency=frequency) * device.width

    pair = points["pair"]
    own = density(sizes.pair, pair) / (four_kt * pair.gm)
    load = density(sizes.load, points["load"]) / units / (four_kt * pair.gm)
    return own, load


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


def size(tables, inputs, synthesized=SYNTHESIZED, corners=None):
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
    sizes.cmfb_tail = _tail_fingers(tables, sizes.cmfb_tail, CMFB_TAIL_UA * 1e-6)

    # codes, biases, then the codes again at the chosen common mode
    needed = _needed_gm(inputs, units)
    codes = corner_codes(tables, sizes, bias, corners, needed)
    bias = choose_bias(tables, sizes, codes, corners)
    sizes.trim_factor, sizes.nominal_code = trim_factors(tables, sizes, bias)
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
    return Result(sizes, bias, codes, compensation, node_ff, notch_hz, c1_ff, found, conductance, noise,
                  points["pair"].cgg * 1e15, nodes["control"], lead_um, lead)


def _counts(units):
    return synthesis.Counts(*(np.atleast_1d(float(value)) for value in (
        units["gm1"], units["gm2"], units["gm4"], units["c1"], units["c2"], 0.0, 0.0)))


def _tail_fingers(tables, device, current_27):
    """The fewest fingers that keep Vdsat at most TAIL_VDSAT at 85 C at every process corner."""
    hot = current_27 * ptat(85.0)
    for fingers in range(1, 200):
        trial = replace(device, fingers=fingers)
        worst = max(Lookup(tables, corner, 85.0).point(trial, hot, 0.3, 0.0).vdsat for corner in PROCESS_CORNERS)
        if worst <= TAIL_VDSAT:
            return trial
    raise SizingError(f"no tail of up to 200 fingers keeps Vdsat within {TAIL_VDSAT} V")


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
        "[bias]    # the tail and CMFB tail gates come from copies of the tails fed with PTAT currents",
        f"vcm = {fixed(bias.vcm, 3)}",
        f"vcasn = {fixed(bias.vcasn, 3)}",
        f"vcasp = {fixed(bias.vcasp, 3)}",
        "",
        "[trim]    # one code per corner, the same at 0 and 85 C; currents at 27 C, PTAT",
        f"nominal_code = {sizes.nominal_code}",
        "codes = {" + ", ".join(f"{name} = {code}" for name, code in result.codes.items()) + "}    # from the tables",
        f"tail_ua = {_number_list(tail_ua, 3)}",
        "",
        "[devices]",
        "triode = []    # CELL.DEVICE, such as integrator_x.xg1_0.xm5; none in the integrator cells",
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
    ]
    return "\n".join(lines) + "\n"


# REPORT

BENCH_COLUMNS = (
    ("integrator_qz_effective", "effective Qz", 0),
    ("core_zero_q", "core Qz", 0),
    ("gm1_lag_notch", "gm1 lag (deg)", 2),
    ("gm3_lag_notch", "gm3 lag (deg)", 2),
    ("integrator_gx", "gX (uS)", 2),
    ("integrator_cx", "node X (fF)", 0),
    ("core_notch_depth", "core notch (dB)", 1),
    ("core_notch_frequency", "core notch (MHz)", 2),
    ("core_flatness", "core flatness (dB)", 2),
    ("cmfb_margin_x", "CMFB X margin (deg)", 1),
    ("cmfb_margin_out", "CMFB out margin (deg)", 1),
    ("saturation_margin", "saturation margin (mV)", 0),
    ("integrator_x_current", "integrator_x (uA)", 0),
)
REPORTED = (("tt", ROOM), ("ss", 0.0), ("ss", 85.0), ("ff", 0.0), ("ff", 85.0))


def _rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def bench_values(path):
    """{row: {(corner, temperature): [values]}} from the values.csv of a signoff run."""
    return measureds.read_values(path, SizingError)


def report_rst(result, tables, benches=None, run=""):
    sizes, bias = result.sizes, result.bias
    code = result.codes["tt"]
    gm = np.array([unit_gm(tables, sizes, "tt", ROOM, factor, bias) for factor in sizes.trim_factor])
    steps = 100 * np.diff(gm) / (sizes.unit_us * 1e-6)
    within = int(np.argmax(steps <= 1.0))
    lines = [
        f".. Generated by `{COMMAND} --report` from the sizing"
        + (" and the bench values of the signoff run named below" if benches else "") + ". Do not edit: run the command.",
        "",
        "Transconductor sizing",
        "=====================",
        "",
        "Each transconductance of the filter is a whole number of gm_unit cells. A gm_unit is an NMOS "
        "pair with NMOS cascodes and an NMOS tail. The cells of one integration node share a cascoded "
        "PMOS load on each side, whose gates are driven by the node's common-mode feedback (CMFB). The "
        "CMFB senses both sides of the node with two NMOS pairs against vcm, folds the difference into a "
        "PMOS mirror and drives the load gates. Its loop is compensated by a MiM capacitor from each side "
        "of the node to the amplifier output, because the node and the load gates are both high-impedance "
        "nodes. Every figure below comes from the gm/ID tables unless it names a bench run.",
        "",
        "Sizes",
        "-----",
        "",
    ]
    rows = []
    for name, device in (("pair", sizes.pair), ("pair cascode", sizes.cascode), ("tail", sizes.tail),
                         ("load", sizes.load), ("load cascode", sizes.load_cascode),
                         ("CMFB sense", sizes.cmfb_sense), ("CMFB mirror", sizes.cmfb_mirror),
                         ("CMFB tail", sizes.cmfb_tail)):
        rows.append([name, device.kind, significant(device.length), device.fingers, significant(device.width)])
    lines += _rst_table(["device", "type", "L (um)", "fingers of 1 um", "W (um)"], rows)
    lines += [
        f"The pair runs at gm/ID {significant(sizes.gm_id)}, {fixed(sizes.unit_current * 1e6, 2)} uA per device "
        f"at 27 C for {significant(sizes.unit_us)} uS, nearest to code {sizes.nominal_code}. The tails follow a "
        f"PTAT reference through a 6-bit trim from {fixed(2 * sizes.unit_current * sizes.trim_factor[0] * 1e6, 2)} "
        f"to {fixed(2 * sizes.unit_current * sizes.trim_factor[-1] * 1e6, 2)} uA at 27 C, which moves gm from "
        f"{significant(TRIM_GM[0])} to {significant(TRIM_GM[1])} of the unit at tt 27 C. The current steps are "
        f"equal, so the gm step shrinks from {fixed(steps[0], 2)} % of the unit at code 0 to {fixed(steps[-1], 2)} % "
        f"at the top. It is {fixed(steps.mean(), 2)} % on average and at most 1 % from code {within} up, and "
        f"the lowest corner code is {min(result.codes.values())}. "
        f"Node X holds {sizes.units_per_node['x']} units (gm1 and gm2) and node out "
        f"{sizes.units_per_node['out']} (gm3 and gm4). The Miller capacitors are "
        f"{significant(result.compensation_um['x'])} um squares on node X and "
        f"{significant(result.compensation_um['out'])} um squares on node out.",
        "",
        f"The pair cascode is the longest whose node lags at most {significant(CASCODE_LAG_DEG)} degrees at "
        "100 MHz by the tables, with the junctions of the layout, where each pair finger shares a bare stripe "
        "of diffusion with its own cascode finger. The cells lag more than the tables say, and a MiM capacitor from each side of "
        "node D to the same side of node X, beside gm1, gives the lead that balances the rest "
        + (f"({significant(result.lead_um)} um squares, {fixed(result.lead_ff, 1)} fF at nominal). "
           if result.lead_um is not None else "(none at this pass). ")
        + "The sizing makes it the lead that puts the 1/Qz of the zero that the core bench fitted on the "
        "extracted cells (design/measured.toml) midway between its extremes over the corners, and keeps the "
        f"measured cells' own lead when the two differ by less than {significant(LEAD_HOLD_FF)} fF. "
        "doc/integrator_phase.rst gives the study and doc/layout.rst the passes after extraction.",
        "",
        f"The biases are vcm {fixed(bias.vcm, 3)} V, vcasn {fixed(bias.vcasn, 3)} V and vcasp "
        f"{fixed(bias.vcasp, 3)} V. The trim codes from the tables are "
        + ", ".join(f"{name} {value}" for name, value in result.codes.items()) + ".",
        "",
        "Inversion level",
        "---------------",
        "",
        "The pair's gm/ID is the one whose gm drift from 0 to 85 C at a PTAT current is smallest at tt, "
        "ss and ff, with the pair's L chosen again at each gm/ID for the unit gm. At the chosen level:",
        "",
    ]
    lines += _rst_table(["corner", "gm(85 C) - gm(0 C) over gm(27 C)"],
                        [[corner, f"{fixed(100 * value, 2, sign=True)} %"] for corner, value in sizes.drift.items()])
    lines += ["Operating point", "---------------", "",
              f"Node X at tt 27 C on code {code}, and at the ends of the process and temperature range "
              "on the codes of the corners ss_high and ff_low. Margins are Vds minus Vdsat.", ""]
    rows = []
    for process, temperature in REPORTED:
        name = {"tt": "tt", "ss": "ss_high", "ff": "ff_low"}[process]
        points, nodes = operating_point(tables, sizes, process, temperature, result.codes[name], bias,
                                        sizes.units_per_node["x"])
        rows.append([f"{name} {significant(temperature)} C",
                     *(fixed(nodes[node], 3) for node in ("pair_source", "cascode_source", "load_drain", "control")),
                     *(fixed(points[device].margin * 1e3, 0) for device in
                       ("tail", "pair", "cascode", "load_cascode", "load", "cmfb_sense_reference"))])
    lines += _rst_table(["condition", "pair source (V)", "cascode source (V)", "load drain (V)", "load gate (V)",
                         "tail (mV)", "pair (mV)", "cascode (mV)", "load cascode (mV)", "load (mV)",
                         "CMFB sense (mV)"], rows)
    worst_x = max(value for (_, _, node), value in result.conductance.items() if node == "x")
    lines += [
        f"Over every corner of the specification at 0 and 85 C the smallest margin is "
        f"{fixed(worst_margin(result.found)[0] * 1e3, 0)} mV ({worst_margin(result.found)[1]}). Node X "
        f"conductance is at most {fixed(worst_x * 1e6, 2)} uS, a loss-only Qz of "
        f"{fixed(2 * math.pi * result.notch_hz * result.c1_ff * 1e-15 / worst_x, 0)} at the design notch of "
        f"{fixed(result.notch_hz / 1e6, 2)} MHz.",
        "",
        "Noise factor",
        "------------",
        "",
        f"At 100 MHz, 85 C and tt the drain noise of a pair device is {fixed(result.noise[0], 2)} times 4kT gm, "
        f"and each unit's share of the node's load adds {fixed(result.noise[1], 2)}, "
        f"{fixed(result.noise[0] + result.noise[1], 2)} in all, against the 3.2 that the synthesis assumes.",
        "",
    ]
    if benches:
        lines += ["Benches", "-------", "",
                  f"The integrator, core, cmfb and op benches on the extracted cells and arrays, {run}. Each "
                  f"corner runs on its trim code from the tables.", ""]
        corners = sorted({key for values in benches.values() for key in values},
                         key=lambda key: (["tt", "ss_high", "ss_low", "ff_low", "ff_high"].index(key[0])
                                          if key[0] in ("tt", "ss_high", "ss_low", "ff_low", "ff_high") else 9, key[1]))
        rows = []
        for key in corners:
            cells = []
            for row, _, decimals in BENCH_COLUMNS:
                values = benches.get(row, {}).get(key)
                cells.append(fixed(min(values), decimals) if values else "")
            rows.append([f"{key[0]} {significant(key[1])} C", *cells])
        lines += _rst_table(["corner", *(title for _, title, _ in BENCH_COLUMNS)], rows)
        measured = benches.get("integrator_cx", {})
        typical = [value for (corner, _), values in measured.items() if corner == "tt" for value in values]
        law = kits.mim_law("nom")
        miller = law.unit_ff(result.compensation_um["x"], result.compensation_um["x"])
        if typical:
            lines += [
                f"At tt the bench measures node X at {fixed(min(typical), 0)} to {fixed(max(typical), 0)} fF per "
                f"side, against the {fixed(result.node_ff['x'], 0)} fF of the synthesis, which takes the node from "
                f"design/measured.toml. The Miller capacitor of the CMFB adds {fixed(miller, 0)} fF of it, because "
                "the CMFB output is a virtual ground for the differential signal, and the lead capacitor counts "
                "whole, because node D is driven.",
                "",
                "gX is the real part of the node admittance at the design notch. It lies above the "
                "conductance of the operating point, because the source node of each PMOS load cascode "
                "carries about 0.2 pF, and the test that holds it against the hand formula at 5 % is a "
                "listed miss (tests/misses.md).",
                "",
            ]
    return "\n".join(lines)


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
        result = size(gmid.Tables(args.tables), inputs, Path(args.synthesized))
        text = design_toml(result, inputs, design, Path(args.synthesized))
        report = args.report and report_rst(result, gmid.Tables(args.tables),
                                            bench_values(args.benches) if args.benches else None, args.run)
    except (SizingError, synthesis.SynthesisError, designs.DesignError, gmid.GmidError, kits.KitError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    if report:
        Path(args.report).write_text(report + "\n")
        print(f"wrote {args.report}")
    return 0
