import math
from dataclasses import dataclass, replace

from . import gmid
from . import kit as kits
from .devices import PROCESS_CORNERS, ROOM, TEMPERATURES, VDD, Device, Lookup, SizingError, ptat
from .transconductors import cmfb_points

# pairs in current reuse, both at one inversion level
PAIR_LENGTH = {"pair_n": 0.15, "pair_p": 0.15}
PAIR_GM_ID = 12.0
LOAD_LENGTH = 0.15
LOAD_GM_ID = 14.0
LEAST_LOAD_UA = 20.0            # a load below this is no load, and the pair outputs alone are too much
# tails, each sized up until it keeps its margin at every corner and temperature
TAIL_LENGTH = {"tail_n": 0.5, "tail_p": 0.3, "load_tail": 0.5}
TAIL_GUARD = 0.020              # above the saturation margin at the worst point
SATURATION_MARGIN = 0.050
# gate biases
VBN = 1.2                       # NMOS pair gates
VSP = 1.47                      # PMOS pair source, held by the gate replica
VRN = VDD                       # gate of the triode devices that bias the PMOS gates
VRP = 0.0                       # gate of the triode devices that bias the NMOS gates
BIAS_WIDTH = 0.42
BIAS_LENGTHS = (0.5, 1.0, 1.5, 2.0)
COUPLING_HZ = 1e6               # aimed at; the triode resistance spreads it by corner
TRIODE_VDS = 0.05               # the tables' first VDS, where a triode device's resistance is read
# coupling capacitors
COUPLING_SIDE_UM = 20.0         # largest side of one coupling unit
COUPLING_MARGIN = 1.05          # over the ratio asked
CMFB_FACTOR = 2.5               # second pole of the loop of node D over its crossing
FINGER_WIDTH = 1.0
MOST_FINGERS = 4096


@dataclass(frozen=True)
class DriveSizes:
    pair_n: Device
    pair_p: Device
    tail_n: Device
    tail_p: Device
    load: Device
    load_tail: Device
    bias_n: Device              # triode, from vbn to each NMOS gate
    bias_p: Device              # triode, from vbp to each PMOS gate
    pair_n_ua: float            # each device at 27 C
    load_ua: float
    gmd_ms: float               # from the tables, tt 27 C
    gl_ms: float
    cin_ff: dict                # n, p: gate capacitance of one side, Miller included
    wiring_ff: dict             # n, p: on the gates beyond the devices, from the drive measured
    coupling: dict              # n, p: (side um, count)
    compensation_um: float
    vbn: float = VBN
    vsp: float = VSP

    @property
    def pair_p_ua(self):
        return self.pair_n_ua + self.load_ua

    def devices(self):
        return {name: getattr(self, name)
                for name in ("pair_n", "pair_p", "tail_n", "tail_p", "load", "load_tail", "bias_n", "bias_p")}


def _fingers(width):
    """Even, so that a pair splits into two common-centroid halves."""
    count = max(2, int(math.ceil(width / FINGER_WIDTH - 1e-9)))
    return count + count % 2


# OPERATING POINT

def replica_vsg(look, device, current, source):
    """Source-gate voltage of a diode-connected copy at the device's current density."""
    vsg = 0.85
    for _ in range(4):
        vsg = look.vgs(device, current, vsg, VDD - source)
    return vsg


def operating_point(tables, sizes, corner, temperature, vcm, cmfb):
    """Every saturated device of the drive from the tables, with its CMFB at balance."""
    look = Lookup(tables, corner, temperature)
    scale = ptat(temperature)
    pair_n_current = sizes.pair_n_ua * 1e-6 * scale
    load_current = sizes.load_ua * 1e-6 * scale
    pair_p_current = pair_n_current + load_current

    # The gate replica is a diode-connected copy of a pair device with its source at vsp. The pair
    # runs at a smaller VDS, so its source sits above vsp and the PMOS tail keeps less.
    vbp = sizes.vsp - replica_vsg(look, sizes.pair_p, pair_p_current, sizes.vsp)
    source_p = sizes.vsp
    for _ in range(4):
        source_p = vbp + look.vgs(sizes.pair_p, pair_p_current, source_p - vcm, VDD - source_p)
    pair_p = look.point(sizes.pair_p, pair_p_current, source_p - vcm, VDD - source_p)
    tail_p = look.point(sizes.tail_p, 2 * pair_p_current, VDD - source_p, 0.0)

    source = 0.35
    for _ in range(4):
        source = sizes.vbn - look.vgs(sizes.pair_n, pair_n_current, vcm - source, source)
    pair_n = look.point(sizes.pair_n, pair_n_current, vcm - source, source)
    tail_n = look.point(sizes.tail_n, 2 * pair_n_current, source, 0.0)

    load_source = 0.3
    for _ in range(4):
        load_source = vcm - look.vgs(sizes.load, load_current, vcm - load_source, load_source)
    load = look.point(sizes.load, load_current, vcm - load_source, load_source)
    load_tail = look.point(sizes.load_tail, 2 * load_current, load_source, 0.0)

    points = {"pair_n": pair_n, "pair_p": pair_p, "tail_n": tail_n, "tail_p": tail_p, "load": load,
              "load_tail": load_tail}
    nodes = {"pair_n_source": source, "pair_p_source": source_p, "load_source": load_source, "control": tail_n.vgs,
             "vbp": vbp}
    if cmfb is None:
        return points, nodes

    # the CMFB holds node D by the NMOS tail's gate
    found, _, _ = cmfb_points(look, cmfb["sense"], cmfb["mirror"], cmfb["tail"], cmfb["tail_ua"] * 1e-6 * scale, vcm,
                              tail_n.vgs)
    points.update(found)
    return points, nodes


def headroom(tables, sizes, vcm, cmfb, corners=PROCESS_CORNERS, temperatures=TEMPERATURES):
    """(margin V, device, corner, temperature) of every saturated device at every corner and temperature."""
    found = []
    for corner in corners:
        for temperature in temperatures:
            points, _ = operating_point(tables, sizes, corner, temperature, vcm, cmfb)
            found += [(point.margin, name, corner, temperature) for name, point in points.items()]
    return found


def check_headroom(found, margin=SATURATION_MARGIN):
    """The least margin, or a SizingError naming the device, corner and temperature below it."""
    least = min(found, key=lambda item: (item[0], item[1], item[2], item[3]))
    if least[0] < margin:
        value, name, corner, temperature = least
        raise SizingError(f"drive {name} keeps {value * 1e3:.1f} mV over Vdsat at {corner} {temperature:g} C, "
                          f"under {margin * 1e3:.0f} mV")
    return least


# SIZING

def _pair(tables, key, current, vds, vsb):
    kind = "nfet" if key == "pair_n" else "pfet"
    per_um = tables.lookup(kind, "id", l=PAIR_LENGTH[key], vds=vds, vsb=vsb, gm_id=PAIR_GM_ID)
    return Device(kind, PAIR_LENGTH[key], _fingers(current / per_um), FINGER_WIDTH)


def size_pairs(tables, gmd_ms, gl_ms, vcm, vbn=VBN, vsp=VSP):
    """Pair and load devices that give gmd from the gates and gL at node D, tt 27 C.

    The PMOS pair carries the NMOS pair's current and the load's, so the load costs no current of its
    own. gL is the load's gm and every output conductance at node D.
    """
    look = Lookup(tables, "tt", ROOM)
    outputs = 0.0
    for _ in range(4):
        load_gm = gl_ms * 1e-3 - outputs
        load_current = load_gm / LOAD_GM_ID
        if load_current < LEAST_LOAD_UA * 1e-6:
            raise SizingError(f"drive: the pair outputs give {outputs * 1e3:.2f} mS at node D, "
                              f"which leaves no load for gL {gl_ms:g} mS")
        pair_n_current = (gmd_ms * 1e-3 / PAIR_GM_ID - load_current) / 2
        if pair_n_current <= 0:
            raise SizingError(f"drive: gmd {gmd_ms:g} mS is too small for gL {gl_ms:g} mS in current reuse")
        source = 0.35
        pair_n = _pair(tables, "pair_n", pair_n_current, vcm - source, source)
        for _ in range(3):
            source = vbn - look.vgs(pair_n, pair_n_current, vcm - source, source)
        pair_n = _pair(tables, "pair_n", pair_n_current, vcm - source, source)
        pair_p = _pair(tables, "pair_p", pair_n_current + load_current, vsp - vcm, VDD - vsp)
        load_source = vcm - 0.85
        per_um = tables.lookup("nfet", "id", l=LOAD_LENGTH, vds=vcm - load_source, vsb=load_source, gm_id=LOAD_GM_ID)
        load = Device("nfet", LOAD_LENGTH, _fingers(load_current / per_um), FINGER_WIDTH)
        n_point = look.point(pair_n, pair_n_current, vcm - source, source)
        p_point = look.point(pair_p, pair_n_current + load_current, vsp - vcm, VDD - vsp)
        load_source = vcm - look.vgs(load, load_current, 0.8, 0.3)
        load_point = look.point(load, load_current, vcm - load_source, load_source)
        outputs = n_point.gds + p_point.gds + load_point.gds
    return pair_n, pair_p, load, pair_n_current, load_current, (n_point, p_point, load_point)


def _tail_points(tables, sizes, vcm):
    """{(corner, temperature): (current, VDS)} of each tail, which its width does not move."""
    found = {}
    for corner in PROCESS_CORNERS:
        for temperature in TEMPERATURES:
            points, nodes = operating_point(tables, sizes, corner, temperature, vcm, None)
            for name, node in (("tail_n", nodes["pair_n_source"]), ("tail_p", VDD - nodes["pair_p_source"]),
                               ("load_tail", nodes["load_source"])):
                found.setdefault(name, []).append((corner, temperature, points[name].current, node))
    return found


def size_tails(tables, sizes, vcm):
    """Each tail the fewest even fingers that keep TAIL_GUARD over the margin everywhere."""
    for name, points in _tail_points(tables, sizes, vcm).items():
        kind = "pfet" if name == "tail_p" else "nfet"

        def enough(fingers):
            device = Device(kind, TAIL_LENGTH[name], fingers, FINGER_WIDTH)
            try:
                return all(Lookup(tables, corner, temperature).point(device, current, vds, 0.0).margin
                           >= SATURATION_MARGIN + TAIL_GUARD for corner, temperature, current, vds in points)
            except gmid.GmidError:
                return False

        high = 2
        while not enough(high):
            high *= 2
            if high > MOST_FINGERS:
                raise SizingError(f"drive {name} keeps no margin with {MOST_FINGERS} fingers")
        low = high // 2 if high > 2 else 0
        while high - low > 2:
            middle = (low + high) // 2
            middle += middle % 2
            if enough(middle):
                high = middle
            else:
                low = middle
        sizes = replace(sizes, **{name: Device(kind, TAIL_LENGTH[name], high, FINGER_WIDTH)})
    return sizes


def gate_ff(look, device, point, gain):
    """Gate capacitance of one pair device, its gate-drain part multiplied by the drain's swing."""
    cgd = look.get(device, "cgd", point.vgs, max(point.vds, 0.05), point.vsb)
    return (point.cgg + gain * cgd) * 1e15


def coupling_units(capacitance_ff):
    """(side um, count) of square MiM units in parallel that give the capacitance at nominal."""
    law = kits.mim_law("nom")
    largest = law.unit_ff(COUPLING_SIDE_UM, COUPLING_SIDE_UM)
    count = max(1, int(math.ceil(capacitance_ff / largest - 1e-9)))
    side = math.sqrt(capacitance_ff / count / law.ca_ff_um2) - law.dw_um
    return round(math.ceil(side * 100 - 1e-6) / 100, 2), count


def triode_ohms(tables, device, vgs, vsb, corner="tt", temperature=ROOM):
    """Resistance of a triode device at rest.

    The tables start at a VDS of 50 mV, where I/V is below the conductance at rest and gds above
    it by about as much, so the conductance at rest is 2 I/V - gds there.
    """
    def get(quantity):
        return tables.lookup(device.kind, quantity, l=device.length, vgs=vgs, vds=TRIODE_VDS, vsb=vsb, corner=corner,
                             temperature=temperature) * device.width

    return 1 / (2 * get("id") / TRIODE_VDS - get("gds"))


def bias_device(tables, kind, vgs, vsb, capacitance_ff):
    """The shortest listed length whose resistance puts the coupling corner at or under COUPLING_HZ."""
    for length in BIAS_LENGTHS:
        device = Device(kind, length, 1, BIAS_WIDTH)
        corner = 1 / (2 * math.pi * triode_ohms(tables, device, vgs, vsb) * capacitance_ff * 1e-15)
        if corner <= COUPLING_HZ:
            return device
    return Device(kind, BIAS_LENGTHS[-1], 1, BIAS_WIDTH)


def compensation_ff(tables, sizes, vcm, cmfb, node_ff):
    """Miller capacitance from each side of node D to the NMOS tail's gate, fF.

    As for the integrators' loops: the amplifier's output carries the tail gate (Cg), the tail's gm
    drives both sides of node D (C each), and Cc puts the second pole CMFB_FACTOR times the crossing.
    """
    points, _ = operating_point(tables, sizes, "tt", ROOM, vcm, cmfb)
    sense, tail, mirror = points["cmfb_sense_reference"], points["tail_n"], points["cmfb_mirror"]
    gates = tail.cgg + mirror.cgg
    capacitance = node_ff * 1e-15
    k = CMFB_FACTOR * sense.gm
    a, b, c = tail.gm / 2, -k * (gates + capacitance), -k * gates * capacitance
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a) * 1e15


def size(tables, gmd_ms, gl_ms, ratio, gain, vcm, cmfb, node_ff, wiring=None):
    """The drive for gmd and gL from the synthesis, with Cc at ratio times each side's gate capacitance.

    gain is node D over the gates at 98 MHz, which multiplies the gate-drain capacitance. wiring, per
    gate, is what the extraction of the drive measured adds to its tables' figure.
    """
    wiring = wiring or {"n": 0.0, "p": 0.0}
    pair_n, pair_p, load, pair_n_current, load_current, points = size_pairs(tables, gmd_ms, gl_ms, vcm)
    n_point, p_point, load_point = points
    look = Lookup(tables, "tt", ROOM)
    cin = {"n": gate_ff(look, pair_n, n_point, gain), "p": gate_ff(look, pair_p, p_point, gain)}
    coupling = {side: coupling_units(COUPLING_MARGIN * ratio * (value + wiring[side])) for side, value in cin.items()}
    law = kits.mim_law("nom")
    coupling_ff = {side: count * law.unit_ff(side_um, side_um) for side, (side_um, count) in coupling.items()}
    # the NMOS gates sit at vbn through a PMOS, the PMOS gates at vbp through an NMOS
    vbp = VSP - replica_vsg(look, pair_p, pair_n_current + load_current, VSP)
    gates = {side: coupling_ff[side] + cin[side] + wiring[side] for side in cin}
    bias_n = bias_device(tables, "pfet", VBN - VRP, VDD - VBN, gates["n"])
    bias_p = bias_device(tables, "nfet", VRN - vbp, vbp, gates["p"])
    sizes = DriveSizes(
        # the tails start wide, so that each one's search finds the others in saturation
        pair_n=pair_n, pair_p=pair_p, tail_n=Device("nfet", TAIL_LENGTH["tail_n"], MOST_FINGERS, FINGER_WIDTH),
        tail_p=Device("pfet", TAIL_LENGTH["tail_p"], MOST_FINGERS, FINGER_WIDTH), load=load,
        load_tail=Device("nfet", TAIL_LENGTH["load_tail"], MOST_FINGERS, FINGER_WIDTH), bias_n=bias_n, bias_p=bias_p,
        pair_n_ua=round(pair_n_current * 1e6, 1), load_ua=round(load_current * 1e6, 1),
        gmd_ms=(n_point.gm + p_point.gm) * 1e3, gl_ms=(load_point.gm + sum(p.gds for p in points)) * 1e3,
        cin_ff=cin, wiring_ff=dict(wiring), coupling=coupling, compensation_um=0.0)
    sizes = size_tails(tables, sizes, vcm)
    check_headroom(headroom(tables, sizes, vcm, cmfb))
    side = compensation_ff(tables, sizes, vcm, cmfb, node_ff)
    return replace(sizes, compensation_um=max(2.0, round(math.sqrt(side / law.ca_ff_um2) - law.dw_um, 2)))


def coupling_corner_hz(tables, sizes, side, coupling_ff, corner="tt", temperature=ROOM):
    """Corner of one gate's coupling: the triode device's resistance against Cc and the gate."""
    if side == "n":
        ohms = triode_ohms(tables, sizes.bias_n, sizes.vbn - VRP, VDD - sizes.vbn, corner, temperature)
    else:
        look = Lookup(tables, corner, temperature)
        current = sizes.pair_p_ua * 1e-6 * ptat(temperature)
        vbp = sizes.vsp - replica_vsg(look, sizes.pair_p, current, sizes.vsp)
        ohms = triode_ohms(tables, sizes.bias_p, VRN - vbp, vbp, corner, temperature)
    return 1 / (2 * math.pi * ohms * (coupling_ff + sizes.cin_ff[side] + sizes.wiring_ff[side]) * 1e-15)


def sizes_from_design(circuit):
    """The drive as a design file states it, for lookups of a committed design."""
    drive = circuit.drive
    law = kits.mim_law("nom")
    devices = {name: Device(item.device, item.l_um, item.fingers, item.w_um) for name, item in drive.devices.items()}
    return DriveSizes(
        **devices, pair_n_ua=drive.pair_n_ua, load_ua=drive.load_ua, gmd_ms=drive.gmd_ms, gl_ms=drive.gl_ms,
        cin_ff=dict(drive.cin_ff), wiring_ff=dict(drive.wiring_ff),
        coupling={side: (part.unit.w_um, part.count) for side, part in drive.coupling.items()},
        compensation_um=drive.compensation.w_um, vbn=drive.vbn, vsp=drive.vsp)


def cmfb_from_design(circuit):
    found = {key: Device(item.device, item.l_um, item.fingers, item.w_um)
             for key, item in circuit.cmfb.items() if key in ("sense", "mirror", "tail")}
    return {**found, "tail_ua": circuit.cmfb_tail_ua}
