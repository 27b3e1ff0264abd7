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


def tail_rows(fingers):
    """The tail folded into an odd number of rows, so that the top row's tail bar faces the pair."""
    count = math.ceil(fingers / TAIL_ROW_FINGERS)
    count += 1 - count % 2
    sizes = [fingers // count + (index < fingers % count) for index in range(count)]
    found = []
    for size in sizes:
        nets = tuple("vss" if index % 2 == 0 else "tail" for index in range(size + 1))
        found.append(Island(tuple(Finger("M5", "vtail") for _ in range(size)), nets))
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


def drive_nets(name):
    """(drain, gate, source) of one drive device by its name in the netlist."""
    for device, drain, gate, source, _, _ in (*DRIVE_TRANSISTORS, *DRIVE_CMFB):
        if device == name:
            return drain, gate, source
    raise PlacementError(f"drive has no device {name}")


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
