import math

from . import design as designs
from . import rows
from .rows import Finger, Island, Row

LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"
TAIL_ROW_FINGERS = 8        # at most, per row of the tail

# each integrator: its node, then (gm, its inputs, its outputs), the second one crossed
INTEGRATORS = {
    "integrator_x": ("x", "gm1 from node D, gm2 from node out with its outputs crossed",
                     (("gm1", "d_p d_n", "x_p x_n"), ("gm2", "out_p out_n", "x_n x_p"))),
    "integrator_out": ("out", "gm3 from node X, gm4 from its own node through fb, outputs crossed",
                       (("gm3", "x_p x_n", "out_p out_n"), ("gm4", "fb_p fb_n", "out_n out_p"))),
}


class PlacementError(Exception):
    pass


def nm(device_name, what, value_um):
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % rows.GRID:
        raise PlacementError(f"{device_name}: {what} {value_um:g} um is off the {rows.GRID} nm grid")
    return value


def _device(name, transistor: designs.Transistor, even=False, least=1):
    length = nm(name, "L", transistor.l_um)
    width = nm(name, "W", transistor.w_um)
    if transistor.fingers < least:
        raise PlacementError(f"{name}: {transistor.fingers} fingers; the layout needs at least {least}")
    if even and transistor.fingers % 2:
        raise PlacementError(f"{name}: {transistor.fingers} fingers; the layout needs an even count")
    if width < 420 or length < 150:
        raise PlacementError(f"{name}: W {transistor.w_um:g} um and L {transistor.l_um:g} um are below the kit's least")
    return length, width, transistor.fingers


# GM_UNIT

def stack_islands(fingers, pair_length, cascode_length):
    """M1 and M2 in common-centroid order, each finger beside its own cascode finger in one diffusion,
    and a dummy island at each end.

    Each pair of islands is outn M3 M1 tail M2 M4 outp | outp M4 M2 tail M1 M3 outn: the pair runs
    A B B A and the cascodes C D D C. Each pair finger and its cascode finger share a bare stripe,
    their own cascode node, so finger A of M1 is M1A over a_nA under M3A. Every island ends on
    both outputs, so that they see the same diffusion. The dummies' gates and both their stripes
    are on the tail.
    """
    dummy = Island((Finger("dummy", "tail", pair_length),), ("tail", "tail"))
    islands = [dummy]
    for index in range(fingers):
        letter = LETTERS[index]
        pair = Finger(f"M1{letter}", "inp", pair_length), Finger(f"M2{letter}", "inn", pair_length)
        cascode = Finger(f"M3{letter}", "vcasn", cascode_length), Finger(f"M4{letter}", "vcasn", cascode_length)
        order = [cascode[0], pair[0], pair[1], cascode[1]]
        nets = ["outn", f"a_n{letter}", "tail", f"a_p{letter}", "outp"]
        if index % 2:
            order, nets = order[::-1], nets[::-1]
        islands.append(Island(tuple(order), tuple(nets), (1, 3)))
    return tuple(islands + [dummy])


def stack_fingers(fingers):
    """The letters of the pair's fingers, one cascode node each."""
    if fingers > len(LETTERS):
        raise PlacementError(f"gm_unit.M1: {fingers} fingers; the layout names at most {len(LETTERS)}")
    return LETTERS[:fingers]


def tail_rows(fingers, device="M5", drain="tail", gate="vtail", source="vss"):
    """The tail folded into an odd number of rows, so that the top row's tail bar faces the pair."""
    count = math.ceil(fingers / TAIL_ROW_FINGERS)
    count += 1 - count % 2
    sizes = [fingers // count + (index < fingers % count) for index in range(count)]
    found = []
    for size in sizes:
        nets = tuple(source if index % 2 == 0 else drain for index in range(size + 1))
        found.append(Island(tuple(Finger(device, gate) for _ in range(size)), nets))
    return found


def gm_unit_rows(circuit):
    """The pair stacked with its cascodes, and the folded tail of gm_unit, as drawn."""
    devices = circuit.gm_unit
    pair_l, pair_w, pair_nf = _device("gm_unit.M1", devices["pair"], even=True, least=2)
    cascode_l, cascode_w, cascode_nf = _device("gm_unit.M3", devices["cascode"], even=True, least=2)
    tail_l, tail_w, tail_nf = _device("gm_unit.M5", devices["tail"])
    if (cascode_w, cascode_nf) != (pair_w, pair_nf):
        raise PlacementError(f"gm_unit.M3: {cascode_nf} fingers of {cascode_w / 1000:g} um; stacked on the pair it "
                             f"needs the pair's {pair_nf} of {pair_w / 1000:g} um")
    stack_fingers(pair_nf)
    stack = Row("nfet", pair_l, pair_w, stack_islands(pair_nf, pair_l, cascode_l))
    tails = [Row("nfet", tail_l, tail_w, (island,)) for island in tail_rows(tail_nf)]
    return stack, tails


# INTEGRATORS

def _blocks(name, fingers, parts):
    if fingers % parts:
        raise PlacementError(f"{name}: {fingers} fingers do not split into {parts} equal blocks")
    return [fingers // parts] * parts


def device_island(device, gate, fingers, source, drain):
    nets = tuple(source if index % 2 == 0 else drain for index in range(fingers + 1))
    return Island(tuple(Finger(device, gate) for _ in range(fingers)), nets)


def _matched_row(kind, transistor, plus, minus, gate, sources, drains, cell):
    """Two devices in four blocks, plus minus minus plus, so that both centroids lie in the middle."""
    length, width, fingers = _device(f"{cell}.{plus}", transistor, least=2)
    half = _blocks(f"{cell}.{plus}", fingers, 2)[0]
    islands = (device_island(plus, gate, half, sources[0], drains[0]), device_island(minus, gate, half, sources[1], drains[1]),
               device_island(minus, gate, half, sources[1], drains[1]), device_island(plus, gate, half, sources[0], drains[0]))
    return Row(kind, length, width, islands)


def load_rows(circuit, name):
    """The cascodes and the sources of the loads of one integrator cell as drawn."""
    node = INTEGRATORS[name][0]
    load = circuit.load
    cascode = _matched_row("pfet", load["cascode"], "MCP", "MCN", "vcasp", ("lp", "ln"), (f"{node}_p", f"{node}_n"), name)
    source = _matched_row("pfet", load["source"], "MLP", "MLN", "control", ("vdd", "vdd"), ("lp", "ln"), name)
    return cascode, source


def cmfb_rows(cmfb, cell):
    """Sense pairs, their tails and the PMOS mirror of one common-mode loop as drawn."""
    sense_l, sense_w, sense_nf = _device(f"{cell}.MSP", cmfb["sense"])
    tail_l, tail_w, tail_nf = _device(f"{cell}.MTP", cmfb["tail"])
    mirror_l, mirror_w, mirror_nf = _device(f"{cell}.MMD", cmfb["mirror"])
    sense = Row("nfet", sense_l, sense_w, (
        device_island("MSP", "sense_p", sense_nf, "sp", "mirror"), device_island("MRP", "vcm", sense_nf, "sp", "control"),
        device_island("MRN", "vcm", sense_nf, "sn", "control"), device_island("MSN", "sense_n", sense_nf, "sn", "mirror")))
    tail = Row("nfet", tail_l, tail_w, (device_island("MTP", "vcmfb", tail_nf, "vss", "sp"),
                                        device_island("MTN", "vcmfb", tail_nf, "vss", "sn")))
    mirror = Row("pfet", mirror_l, mirror_w, (device_island("MMD", "mirror", mirror_nf, "vdd", "mirror"),
                                              device_island("MMO", "mirror", mirror_nf, "vdd", "control")))
    return sense, tail, mirror


def diffusions(design: designs.Design, cell):
    """{device: {net: [area um2, perimeter um]}} of one cell's transistors as drawn."""
    circuit = design.circuit
    if cell == "gm_unit":
        stack, tails = gm_unit_rows(circuit)
        rows_drawn = [stack, *tails]
    elif cell == "drive":
        rows_drawn = drive_rows(circuit)
    elif cell == "bias":
        rows_drawn = bias_rows(circuit)
    else:
        rows_drawn = [*load_rows(circuit, cell), *cmfb_rows(circuit.cmfb, cell)]
    found = {}
    for row in rows_drawn:
        for device, nets in rows.junctions(row.islands, row.width / 1000).items():
            for net, (area, perimeter) in nets.items():
                share = found.setdefault(device, {}).setdefault(net, [0.0, 0.0])
                share[0] += area
                share[1] += perimeter
    found.pop("dummy", None)
    return found


# DRIVE

DRIVE_ROW_SPAN = 50000      # longest row of fingers, nm
# name, drain, gate, source, bulk, device of the design's [drive] table; the p-side inputs drive d_n,
# so that node D follows the input
DRIVE_TRANSISTORS = (
    ("MBNP", "gn_p", "vrp", "vbn", "vdd", "bias_n"),
    ("MBNN", "gn_n", "vrp", "vbn", "vdd", "bias_n"),
    ("MBPP", "gp_p", "vrn", "vbp", "vss", "bias_p"),
    ("MBPN", "gp_n", "vrn", "vbp", "vss", "bias_p"),
    ("MNP", "d_n", "gn_p", "sn", "vss", "pair_n"),
    ("MNN", "d_p", "gn_n", "sn", "vss", "pair_n"),
    ("MPP", "d_n", "gp_p", "sp", "vdd", "pair_p"),
    ("MPN", "d_p", "gp_n", "sp", "vdd", "pair_p"),
    ("MTP", "sp", "vtp", "vdd", "vdd", "tail_p"),
    ("MTN", "sn", "control", "vss", "vss", "tail_n"),
    ("MLP", "d_p", "d_p", "sl", "vss", "load"),
    ("MLN", "d_n", "d_n", "sl", "vss", "load"),
    ("MLT", "sl", "vtl", "vss", "vss", "load_tail"),
)
DRIVE_CMFB = (
    ("MSP", "mirror", "sense_p", "cp", "vss", "sense"),
    ("MRP", "control", "vcm", "cp", "vss", "sense"),
    ("MTCP", "cp", "vcmfb", "vss", "vss", "tail"),
    ("MSN", "mirror", "sense_n", "cn", "vss", "sense"),
    ("MRN", "control", "vcm", "cn", "vss", "sense"),
    ("MTCN", "cn", "vcmfb", "vss", "vss", "tail"),
    ("MMD", "mirror", "mirror", "vdd", "vdd", "mirror"),
    ("MMO", "control", "mirror", "vdd", "vdd", "mirror"),
)
# matched pairs, plus device first; single devices folded into rows; triode gate biases, one per side
DRIVE_PAIRS = {"pair_n": ("MNP", "MNN"), "pair_p": ("MPP", "MPN"), "load": ("MLP", "MLN")}
DRIVE_SINGLES = {"tail_n": "MTN", "tail_p": "MTP", "load_tail": "MLT"}
DRIVE_BIASES = {"bias_n": ("MBNP", "MBNN"), "bias_p": ("MBPP", "MBPN")}


def table_nets(cell, table, name):
    """(drain, gate, source) of one device of a cell's connectivity table by its name in the netlist."""
    for device, drain, gate, source, _, _ in table:
        if device == name:
            return drain, gate, source
    raise PlacementError(f"{cell} has no device {name}")


def drive_nets(name):
    return table_nets("drive", (*DRIVE_TRANSISTORS, *DRIVE_CMFB), name)


# bottom to top; the NMOS rows stand below the n-well and the PMOS rows inside it
DRIVE_ORDER = ("load_tail", "tail_n", "cmfb_tail", "cmfb_sense", "load", "pair_n", "bias_p",
               "bias_n", "pair_p", "tail_p", "cmfb_mirror")


def _split(total, parts):
    return [total // parts + (index < total % parts) for index in range(parts)]


def pair_islands(plus, minus, gates, drains, source, fingers, length):
    """One row of a matched pair: dummy, A, B, B, A, dummy, the right half mirrored."""
    dummy = Island((Finger("dummy", source, length),), (source, source))
    a = device_island(plus, gates[0], fingers, source, drains[0])
    b = device_island(minus, gates[1], fingers, source, drains[1])
    mirrored = [Island(island.fingers[::-1], island.nets[::-1]) for island in (b, a)]
    return (dummy, a, b, *mirrored, dummy)


def _pair_rows(transistor, devices):
    """The fewest rows no longer than DRIVE_ROW_SPAN, each with half of each block's fingers."""
    plus, minus = devices
    (drain_p, gate_p, source), (drain_n, gate_n, _) = drive_nets(plus), drive_nets(minus)
    length, width, fingers = _device(f"drive.{plus}", transistor, even=True, least=2)
    for count in range(1, fingers // 2 + 1):
        found = [Row(transistor.device, length, width,
                     pair_islands(plus, minus, (gate_p, gate_n), (drain_p, drain_n), source, size, length))
                 for size in _split(fingers // 2, count)]
        if max(row.span() for row in found) <= DRIVE_ROW_SPAN:
            break
    return found


def _folded_rows(transistor, device):
    drain, gate, source = drive_nets(device)
    length, width, fingers = _device(f"drive.{device}", transistor)
    for count in range(1, fingers + 1):
        found = [Row(transistor.device, length, width, (device_island(device, gate, size, source, drain),))
                 for size in _split(fingers, count)]
        if max(row.span() for row in found) <= DRIVE_ROW_SPAN:
            break
    return found


def _bias_rows(transistor, devices):
    plus, minus = devices
    (drain_p, gate, source), (drain_n, _, _) = drive_nets(plus), drive_nets(minus)
    length, width, fingers = _device(f"drive.{plus}", transistor)
    return [Row(transistor.device, length, width, (device_island(plus, gate, fingers, source, drain_p),
                                                   device_island(minus, gate, fingers, source, drain_n)))]


def _drive_cmfb_rows(cmfb):
    """Sense pairs, their tails and the PMOS mirror of the loop of node D, its tails named apart from the drive's."""
    groups = {"cmfb_sense": ("MSP", "MRP", "MRN", "MSN"), "cmfb_tail": ("MTCP", "MTCN"), "cmfb_mirror": ("MMD", "MMO")}
    found = {}
    for group, names in groups.items():
        key = next(key for device, *_, key in DRIVE_CMFB if device == names[0])
        length, width, fingers = _device(f"drive.{names[0]}", cmfb[key])
        islands = []
        for name in names:
            drain, gate, source = drive_nets(name)
            islands.append(device_island(name, gate, fingers, source, drain))
        found[group] = [Row(cmfb[key].device, length, width, tuple(islands))]
    return found


def drive_groups(circuit):
    """{group: [Row]} of the drive's transistors as drawn, in DRIVE_ORDER."""
    devices = circuit.drive.devices
    found = _drive_cmfb_rows(circuit.cmfb)
    for name, nets in DRIVE_PAIRS.items():
        found[name] = _pair_rows(devices[name], nets)
    for name, nets in DRIVE_SINGLES.items():
        found[name] = _folded_rows(devices[name], nets)
    for name, nets in DRIVE_BIASES.items():
        found[name] = _bias_rows(devices[name], nets)
    return {name: found[name] for name in DRIVE_ORDER}


def drive_rows(circuit):
    """The drive's rows of fingers as drawn."""
    return [row for group in drive_groups(circuit).values() for row in group]


# BIAS

BIAS_BITS = 6
# name, drain, gate, source, bulk, device of the design's [bias_cell] table. iref is drawn out of the
# cell; the DAC's branches are switched into the master tail, whose pair copy holds the tail copy at
# the gm_unit tail's VDS.
BIAS_TRANSISTORS = (
    ("MR", "iref", "iref", "vdd", "vdd", "reference"),
    ("MDB", "db", "iref", "vdd", "vdd", "dac_base"),
    *((f"MD{bit}", f"d{bit}", "iref", "vdd", "vdd", f"dac_{bit}") for bit in range(BIAS_BITS)),
    ("MSB", "db", "vdd", "vtail", "vss", "switch_base"),
    *((f"MS{bit}", f"d{bit}", f"trim{bit}", "vtail", "vss", f"switch_{bit}") for bit in range(BIAS_BITS)),
    ("MMP", "vtail", "vcm", "mt", "vss", "master_pair"),
    ("MMT", "mt", "vtail", "vss", "vss", "master_tail"),
    ("MFC", "vcmfb", "iref", "vdd", "vdd", "feed_cmfb"),
    ("MCS", "vcmfb", "vcm", "cs", "vss", "cmfb_sense"),
    ("MCT", "cs", "vcmfb", "vss", "vss", "cmfb_tail"),
    ("MFL", "vtl", "iref", "vdd", "vdd", "feed_load_tail"),
    ("MLC", "vtl", "vcm", "ls", "vss", "load_copy"),
    ("MLT", "ls", "vtl", "vss", "vss", "load_tail_copy"),
    ("MFN", "nref", "iref", "vdd", "vdd", "feed_n"),
    ("MN", "nref", "nref", "vss", "vss", "ref_n"),
    ("MNW", "pw", "nref", "vss", "vss", "sink_weak"),
    ("MW", "pw", "pw", "vdd", "vdd", "ref_weak"),
    ("MNT", "vtp", "nref", "vss", "vss", "sink_tail_p"),
    ("MTC", "tc", "vtp", "vdd", "vdd", "tail_p_copy"),
    ("MPC", "vtp", "vbp", "tc", "vdd", "pair_p_copy"),
    ("MNB", "vbp", "nref", "vss", "vss", "sink_vbp"),
    ("MBP", "vbp", "vbp", "vdd", "vdd", "vbp_diode"),
    ("MWB", "vbn", "pw", "vdd", "vdd", "feed_vbn"),
    ("MBN", "vbn", "vbn", "vss", "vss", "vbn_diode"),
    ("MWK", "vcasn", "pw", "vdd", "vdd", "feed_vcasn"),
    ("MKN", "vcasn", "vcasn", "kp", "vss", "vcasn_n"),
    ("MKP", "kp", "kp", "vdd", "vdd", "vcasn_p"),
    ("MNK", "kp", "nref", "vss", "vss", "sink_vcasn"),
    ("MNC", "vcasp", "nref", "vss", "vss", "sink_vcasp"),
    ("MCP", "vcasp", "vcasp", "vdd", "vdd", "vcasp_diode"),
    ("MWV", "vcm", "pw", "vdd", "vdd", "feed_vcm"),
    ("MVN", "vcm", "vcm", "vp", "vss", "vcm_n"),
    ("MVP", "vp", "vp", "vdd", "vdd", "vcm_p"),
    ("MNV", "vp", "nref", "vss", "vss", "sink_vcm"),
)
BIAS_SWITCHES = tuple(name for name, *_, key in BIAS_TRANSISTORS if key.startswith("switch"))


def bias_nets(name):
    return table_nets("bias", BIAS_TRANSISTORS, name)


BIAS_ROW_SPAN = 100000      # longest row of fingers, nm
MIRROR_ROW_PITCH = 6000     # a mirror row with its bars, roughly, for the distance of a slot to the centre


def _bias_sizes(circuit):
    if circuit.bias_cell is None:
        raise PlacementError("no bias cell sized yet; run badger-sizer size")
    return {name: circuit.bias_cell.devices[key] for name, *_, key in BIAS_TRANSISTORS}


def _same_size(one, other):
    return (one.device, one.l_um, one.w_um) == (other.device, other.l_um, other.w_um)


def bias_mirrors(circuit):
    """{gate: (reference, branches, feeds)} of every diode-connected device whose gate drives devices of its own size
    and source: the branches are those whose drain a DAC switch takes, the feeds the others."""
    sizes = _bias_sizes(circuit)
    switched = {bias_nets(name)[0] for name in BIAS_SWITCHES}
    found = {}
    for name, drain, gate, source, _, _ in BIAS_TRANSISTORS:
        if drain != gate:
            continue
        copies = [other for other, _, other_gate, other_source, _, _ in BIAS_TRANSISTORS
                  if other != name and (other_gate, other_source) == (gate, source)
                  and _same_size(sizes[other], sizes[name])]
        if copies:
            branches = tuple(copy for copy in copies if bias_nets(copy)[0] in switched)
            found[gate] = ((name,), branches, tuple(copy for copy in copies if copy not in branches))
    return found


def shared_islands(devices, gate, source, length):
    """Islands of fingers in the given order, each two neighbours sharing a stripe: the source between any two
    devices, a drain only between two fingers of one device. An island ends where a drain cannot be shared."""
    islands, fingers, nets = [], [], []
    for index, name in enumerate(devices):
        drain = bias_nets(name)[0]
        following = devices[index + 1] if index + 1 < len(devices) else None
        if not fingers:
            nets.append(source if following == name else drain)
        fingers.append(Finger(name, gate, length))
        nets.append(drain if nets[-1] == source else source)
        if nets[-1] != source and following != name:
            islands.append(Island(tuple(fingers), tuple(nets)))
            fingers, nets = [], []
    if fingers:
        islands.append(Island(tuple(fingers), tuple(nets)))
    return islands


def _dummies(count, source, length):
    return Island(tuple(Finger("dummy", source, length) for _ in range(count)), (source,) * (count + 1))


def _mirror_units(sizes, rings):
    """(ring, devices) of each slot of two fingers: two of one device sharing their drain, or two devices' odd fingers
    sharing the source, or a last odd finger alone."""
    units = []
    for ring, names in enumerate(rings):
        singles = []
        for name in names:
            units += [(ring, (name, name))] * (sizes[name].fingers // 2)
            if sizes[name].fingers % 2:
                singles.append(name)
        units += [(ring, tuple(singles[index:index + 2])) for index in range(0, len(singles), 2)]
    return units


def _mirror_grid(units, count, per_row, slot):
    """{(row, column): devices}: the slots nearest the centre of the grid go to the reference, the next ones to the
    branches and the outer ones to the feeds. A slot and its image through the centre take one device, so that its
    centroid is the centre. The odd slots of a ring go first, two to a slot and its image, and one left over ends
    the ring, its image beginning the next ring."""
    def distance(position):
        row, column = position
        return ((2 * column - per_row + 1) * slot) ** 2 + ((2 * row - count + 1) * MIRROR_ROW_PITCH) ** 2

    images, seen = [], set()
    for position in sorted(((row, column) for row in range(count) for column in range(per_row)),
                           key=lambda position: (distance(position), position)):
        if position not in seen:
            image = (count - 1 - position[0], per_row - 1 - position[1])
            images.append([position] if image == position else [position, image])
            seen |= {position, image}
    rings = []
    for ring in sorted({ring for ring, _ in units}):
        counted = {}
        for _, unit in (entry for entry in units if entry[0] == ring):
            counted[unit] = counted.get(unit, 0) + 1
        rings.append({"singles": [unit for unit, number in counted.items() if number % 2],
                      "pairs": {unit: number // 2 for unit, number in counted.items()},
                      "total": {unit: number // 2 for unit, number in counted.items()}})

    def best(ring):
        left = [unit for unit, number in ring["pairs"].items() if number]
        return max(left, key=lambda unit: ring["pairs"][unit] / ring["total"][unit])

    def single(ring):
        if ring["singles"]:
            return ring["singles"].pop(0)
        # a pair of the ring is split, and its other half ends the ring
        unit = best(ring)
        ring["pairs"][unit] -= 1
        ring["singles"].append(unit)
        return unit

    grid = {}
    for positions in images:
        while positions:
            ring = next((ring for ring in rings if ring["singles"] or any(ring["pairs"].values())), None)
            if ring is None:
                return grid
            if len(positions) == 2 and len(ring["singles"]) >= 2:
                chosen = [ring["singles"].pop(0), ring["singles"].pop(0)]
            elif len(positions) == 2 and any(ring["pairs"].values()):
                unit = best(ring)
                ring["pairs"][unit] -= 1
                chosen = [unit, unit]
            else:
                chosen = [single(ring)]
            for unit in chosen:
                grid[positions.pop(0)] = unit
    return grid


def mirror_rows(circuit, gate):
    """Rows of a mirror's reference and copies, the reference in the middle, the DAC branches about it and the
    feeds outside, a dummy at each end of every row. Every device has the reference's L and W."""
    sizes = _bias_sizes(circuit)
    rings = [ring for ring in bias_mirrors(circuit)[gate] if ring]
    reference = rings[0][0]
    source = bias_nets(reference)[2]
    length, width, _ = _device(f"bias.{reference}", sizes[reference])
    for name in (name for ring in rings for name in ring):
        _device(f"bias.{name}", sizes[name])
    units = _mirror_units(sizes, rings)
    slot = 2 * (length + rows.STRIPE)
    ends = 2 * (length + 2 * rows.STRIPE + rows.DIFF_SPACE) + rows.STRIPE
    per_row = max(1, (BIAS_ROW_SPAN - ends) // slot)
    count = math.ceil(len(units) / per_row)
    per_row = math.ceil(len(units) / count)
    grid = _mirror_grid(units, count, per_row, slot)
    found = []
    for row in range(count):
        # empty slots become dummies, and a dummy closes each end
        islands, run, empty = [], [], 1
        for column in range(per_row + 1):
            unit = grid.get((row, column)) if column < per_row else None
            if unit is not None:
                if empty:
                    islands.append(_dummies(empty, source, length))
                    empty = 0
                run += unit
                continue
            if run:
                islands += shared_islands(run, gate, source, length)
                run = []
            empty += 2 if column < per_row else 1
        islands.append(_dummies(empty, source, length))
        found.append(Row(sizes[reference].device, length, width, tuple(islands)))
    return found


def _fitted(islands, length=0):
    """Islands packed in turn into rows no longer than BIAS_ROW_SPAN, fingers without a length of their own
    taking length."""
    found = [[]]
    for island in islands:
        if found[-1] and Row("", length, 0, tuple(found[-1] + [island])).span() > BIAS_ROW_SPAN:
            found.append([])
        found[-1].append(island)
    return found


def _device_islands(name, transistor):
    """One device's fingers in the fewest islands no longer than BIAS_ROW_SPAN, each finger with its length."""
    drain, gate, source = bias_nets(name)
    length, width, fingers = _device(f"bias.{name}", transistor)
    for count in range(1, fingers + 1):
        found = [Island(tuple(Finger(name, gate, length) for _ in range(size)),
                        tuple(source if index % 2 == 0 else drain for index in range(size + 1)))
                 for size in _split(fingers, count)]
        if max(Row("", length, width, (island,)).span() for island in found) <= BIAS_ROW_SPAN:
            break
    return found


def master_rows(circuit):
    """The master tail in islands as gm_unit folds its tail, and its pair copy in a row amid them."""
    sizes = _bias_sizes(circuit)
    tail, pair = "MMT", "MMP"
    length, width, fingers = _device(f"bias.{tail}", sizes[tail])
    unit_length, unit_width, _ = _device("gm_unit.M5", circuit.gm_unit["tail"])
    if (length, width) != (unit_length, unit_width):
        raise PlacementError(f"bias.{tail}: L {length / 1000:g} um and W {width / 1000:g} um; as the copy of gm_unit's "
                             f"tail it needs L {unit_length / 1000:g} um and W {unit_width / 1000:g} um")
    islands = tail_rows(fingers, tail, *bias_nets(tail))
    tails, start = [], 0
    for size in _split(len(islands), len(_fitted(islands, length))):
        tails.append(Row(sizes[tail].device, length, width, tuple(islands[start:start + size])))
        start += size
    copies = [row for group in _packed_rows(sizes, [pair]).values() for row in group]
    middle = len(tails) // 2
    return tails[:middle] + copies + tails[middle:]


def _packed_rows(sizes, names):
    """{group: [Row]} of devices packed by kind and finger width, each device in islands of its own."""
    by_width = {}
    for name in names:
        width = nm(f"bias.{name}", "W", sizes[name].w_um)
        by_width.setdefault((sizes[name].device, width), []).extend(_device_islands(name, sizes[name]))
    found = {}
    for (kind, width), islands in by_width.items():
        found[f"{kind}_w{width}"] = [Row(kind, group[0].fingers[0].length, width, tuple(group))
                                     for group in _fitted(islands)]
    return found


def bias_groups(circuit):
    """{group: [Row]} of the bias cell's transistors as drawn, bottom up: the master tail and its pair copy, the other
    NMOS and PMOS devices by finger width, then the mirrors, the largest last."""
    sizes = _bias_sizes(circuit)
    mirrors = bias_mirrors(circuit)
    apart = {name for rings in mirrors.values() for ring in rings for name in ring} | {"MMT", "MMP"}
    rest = [name for name, *_ in BIAS_TRANSISTORS if name not in apart]
    found = {"master": master_rows(circuit)}
    for kind in ("nfet", "pfet"):
        found.update(_packed_rows(sizes, [name for name in rest if sizes[name].device == kind]))
    for gate in sorted(mirrors, key=lambda gate: sum(sizes[name].fingers for ring in mirrors[gate] for name in ring)):
        found[f"mirror_{gate}"] = mirror_rows(circuit, gate)
    return found


def bias_rows(circuit):
    """The bias cell's rows of fingers as drawn."""
    return [row for group in bias_groups(circuit).values() for row in group]
