import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import constants
from scipy.optimize import brentq

from . import cell_rows
from . import gmid
from . import kit as kits
from . import measure
from . import rows
from .devices import PROCESS_CORNERS, ROOM, TEMPERATURES, VDD, Bias, Device, Lookup, SizingError, kelvin, ptat
from .printing import significant

# pair
PAIR_LENGTH = 0.5                   # preferred, as in the gm/ID study
GM_ID_CHOICES = np.arange(10.0, 16.01, 0.5)    # then refined by a quarter about the best
PAIR_FINGERS = (2, 4, 6, 8)         # even, for a common-centroid pair
# trim
CODES = 64
# gm range about the unit at tt 27 C. A binary DAC's step in gm falls from the bottom code to the
# top, so steps of 0.5 to 1.5 % and a range of plus or minus 25 % fit together only for a few base
# counts. This range gives 46 base units, where the trim bench on the schematic measured steps of
# 0.50 to 1.48 % and a range of -25.2 to +27.0 %.
TRIM_GM = (0.74, 1.265)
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
# Long tails: the bias cell's master tail copies the gm_unit tail at the same W/L, and its mismatch
# falls with its area, so a tail twice as long and twice as wide needs a quarter of the master's
# current for the same spread of every gm (design review 3, finding 5).
TAIL_LENGTH = 2.0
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
    found = rows.junctions(cell_rows.stack_islands(pair.fingers, *length), pair.finger_width)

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

    points = {"pair": pair, "cascode": cascode, "tail": tail, "load": load, "load_cascode": load_cascode}
    cmfb, sense_source, mirror_gate = cmfb_points(look, sizes.cmfb_sense, sizes.cmfb_mirror, sizes.cmfb_tail,
                                                  CMFB_TAIL_UA * 1e-6 * scale, vcm, control)
    points.update(cmfb)
    return points, {"pair_source": source, "cascode_source": middle, "load_drain": upper, "control": control,
                    "cmfb_source": sense_source, "cmfb_mirror_gate": mirror_gate}


def cmfb_points(look, sense, mirror, tail, tail_current, vcm, control):
    """The sense pairs, mirror and tails of a common-mode loop whose output sits at control.

    Returns the points, the sense pairs' source and the mirror's gate.
    """
    sense_current = tail_current / 2
    sense_source = 0.4
    for _ in range(3):
        sense_source = vcm - look.vgs(sense, sense_current, 0.3, sense_source)
    mirror_gate = VDD - look.vgs(mirror, 2 * sense_current, 1.0, 0.0)
    mirror_gate = VDD - look.vgs(mirror, 2 * sense_current, VDD - mirror_gate, 0.0)
    points = {
        "cmfb_sense_node": look.point(sense, sense_current, mirror_gate - sense_source, sense_source),
        "cmfb_sense_reference": look.point(sense, sense_current, control - sense_source, sense_source),
        "cmfb_mirror": look.point(mirror, 2 * sense_current, VDD - control, 0.0),
        "cmfb_tail": look.point(tail, 2 * sense_current, sense_source, 0.0),
    }
    return points, sense_source, mirror_gate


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


def _tail_fingers(tables, device, current_27):
    """The fewest fingers that keep Vdsat at most TAIL_VDSAT at 85 C at every process corner."""
    hot = current_27 * ptat(85.0)
    for fingers in range(1, 200):
        trial = replace(device, fingers=fingers)
        try:
            worst = max(Lookup(tables, corner, 85.0).point(trial, hot, 0.3, 0.0).vdsat for corner in PROCESS_CORNERS)
        except gmid.GmidError:
            continue    # denser than the tables reach
        if worst <= TAIL_VDSAT:
            return trial
    raise SizingError(f"no tail of up to 200 fingers keeps Vdsat within {TAIL_VDSAT} V")

