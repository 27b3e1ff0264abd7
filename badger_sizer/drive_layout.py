from . import design as designs
from . import rows
from . import tiler
from .cell_rows import PlacementError, drive_groups
from .netlist import PORTS
from .placer import Capacitor, Cell
from .rows import (BAR, CONTACT, DIFFUSION_FIRST, GATE_FIRST, LATCHUP, PITCH, STRIP_CLEARANCE, TAP, WELL_GAP, Sheet,
                   bar, bar_to_spine, draw_row, on_grid, row_nets, tap_frame, twin_of, via1_at, via2_at, via3_at)

TWINS = (("d_p", "d_n"), ("gn_p", "gn_n"), ("gp_p", "gp_n"), ("inp", "inn"))
GATES = ("gn_p", "gn_n", "gp_p", "gp_n")
QUIET = ("vss", "vdd", "sn", "sp", "sl")        # spines between twins


# DRAWING

EDGE = 600                                  # rows to the tap columns
LEFT = 400                                  # cell edge to the left tap column, past the well's enclosure
NODE_SPINE = 800                            # node D, short and wide
SPINE_GAP = 300
GATE_GAP = 1500                             # beside a gate spine, which no neighbour should load
LANDING = rows.VIA3_LANDING
SPINE = LANDING             # so that no via pad leaves a notch beside a spine
TRACK = 380
TRACK_PITCH = 760
CAP_GAP = 1200                              # between plates, past the capm rule


def _twin(net):
    return twin_of(net, TWINS)


def _shielded(nets, shield):
    """Twins each between two bars of the shield, so that both see the same neighbours and not each other."""
    twins = [pair for pair in TWINS if pair[0] in nets and pair[1] in nets]
    if not twins or shield is None:
        return nets
    plus, minus = twins[0]
    rest = [net for net in nets if net not in (plus, minus, shield)]
    return rest + [shield, plus, shield, minus, shield]


def _gate_pair(row):
    gates = {finger.gate for island in row.islands for finger in island.fingers if finger.device != "dummy"}
    return len(gates) == 2 and gates <= set(GATES)


def _row_nets(row):
    """The bars above the row (gates) and below it (stripes), bottom up and top down."""
    gates, diffusion = row_nets(row)
    shield = next((net for net in diffusion if not any(net in pair for pair in TWINS)), None)
    gate_twins = [pair for pair in TWINS if pair[0] in diffusion and pair[0] in GATES]
    if gate_twins:
        # gate drains of the biases: the twins an empty level apart rather than beside a shield
        plus, minus = gate_twins[0]
        diffusion = [net for net in diffusion if net not in (plus, minus)] + [plus, None, minus]
    else:
        diffusion = _shielded(diffusion, shield)
    if _gate_pair(row):
        # third-metal collectors take these gates, and the plus run passes at level 2 between empty levels
        gates = [None, None, None, None]
    elif len(gates) == 2 and _twin(gates[0]) == tuple(gates):
        gates = _shielded(gates, shield)
    return gates, diffusion


def _draw_row(sheet, row, x, y):
    """A row of the drive with its bars, the gates of an input pair left to collectors drawn over the whole group."""
    return draw_row(sheet, row, x, y, *_row_nets(row), twins=TWINS, collected=GATES)


def _collectors(sheet, group_straps, minus_run):
    """Third-metal collectors over every island's strap of an input pair's rows, each gate's column at an x that
    all its rows' straps share. The plus gates leave on a second-metal run above the group and the minus gates
    on one below it, so that the twins never run side by side. Returns the runs as bars."""
    plus, minus = _twin(group_straps[0][0][0])
    plus_run = max((strap.y0 + strap.y1) // 2 for found in group_straps for _, strap in found) + 2 * PITCH
    runs = {plus: plus_run, minus: minus_run}
    columns = {}
    for found in group_straps:
        for net in (plus, minus):
            for index, strap in enumerate(sorted((strap for other, strap in found if other == net),
                                                 key=lambda strap: strap.x0)):
                columns.setdefault((net, index), []).append(strap)
    xs = {}
    for (net, index), column in columns.items():
        low, high = max(strap.x0 for strap in column), min(strap.x1 for strap in column)
        if high - low < rows.VIA2_PAD:
            raise PlacementError(f"drive: the straps of {net} leave no room for a collector")
        xs[(net, index)] = on_grid((low + high) // 2)
    half = CONTACT // 2
    for (net, index), column in columns.items():
        x = xs[(net, index)]
        middles = [(strap.y0 + strap.y1) // 2 for strap in column]
        for middle in middles:
            sheet.add("mcon", x - half, middle - half, x + half, middle + half, net)
            via1_at(sheet, x, middle, net)
            via2_at(sheet, x, middle, net)
        run = runs[net]
        via2_at(sheet, x, run, net)
        sheet.add("m3", x - BAR // 2, min(middles + [run]), x + BAR // 2, max(middles + [run]), net)
    start = min(xs.values())
    return [(net, "m2", run, start) for net, run in runs.items()]


def _spine_positions(nets, start):
    positions, cursor, previous, last = {}, start, None, None
    for net in nets:
        width = NODE_SPINE if net in ("d_p", "d_n") else SPINE
        if previous is not None:
            gap = GATE_GAP if net in GATES or last in GATES else SPINE_GAP
            cursor += max(previous, LANDING) // 2 + gap + max(width, LANDING) // 2 + 20
        positions[net] = (on_grid(cursor), width)
        previous, last = width, net
    return positions


def _width(cap):
    return cap.shape.plate[2] - cap.shape.plate[0] + CAP_GAP


def _fill(caps, limit):
    """Capacitors in rows no wider than limit, in turn."""
    found, width = [[]], 0
    for cap in caps:
        if found[-1] and width + _width(cap) > limit:
            found.append([])
            width = 0
        found[-1].append(cap)
        width += _width(cap)
    return found


def _rows_height(cap_rows, clearance):
    return sum(max(cap.shape.plate[3] - cap.shape.plate[1] for cap in caps) + 2 * clearance
               + LANDING + rows.SPACING["m3"] + (len(_tracks(caps)) - 1) * TRACK_PITCH + LANDING
               for caps in cap_rows)


def _cap_rows(capacitors, block_width, block_height, clearance):
    """The capacitor rows that give the smallest cell beside a block of transistors and spines.

    Each row holds the capacitors of one side only, its - twin row above it, so that each gate has one
    track per row of its side and never runs beside its twin."""
    by_name = {cap.name: cap for cap in capacitors}
    plus = [cap for cap in capacitors if cap.name[3] == "P"]
    best = None
    for limit in range(max(_width(cap) for cap in plus), sum(_width(cap) for cap in plus) + 1000, 1000):
        found = []
        for caps in _fill(plus, limit):
            found += [caps, [by_name[cap.name[:3] + "N" + cap.name[4:]] for cap in caps]]
        width = max(sum(_width(cap) for cap in caps) for caps in found)
        area = (block_width + width) * max(block_height, _rows_height(found, clearance))
        if best is None or area < best[0]:
            best = (area, found)
    return best[1]


def _tracks(caps):
    """The nets of a row's channel from the top, in the same order for a row and its twin row.

    Node D runs between the NMOS and the PMOS gates of its row. It swings in phase with them, so its
    coupling takes charge off the gates where a quiet track beside them would add to their load."""
    nets = []
    for cap in caps:
        for net in (cap.top, cap.bottom):
            if net not in nets:
                nets.append(net)
    rank = {net: index for index, net in enumerate(("gn_p", "gn_n", "d_p", "d_n", "gp_p", "gp_n", "inp", "inn"))}
    return sorted(nets, key=lambda net: rank.get(net, len(rank)))


def drive(design: designs.Design, capacitors):
    """The drive: rows of fingers with bars to third-metal spines beside them, the MiM capacitors beyond."""
    circuit = design.circuit
    if circuit is None or circuit.drive is None:
        raise PlacementError(f"{design.path}: no drive sized yet; run badger-sizer size")
    groups = drive_groups(circuit)
    sheet = Sheet()
    every = [row for group in groups.values() for row in group]
    span = max(row.span() for row in every)
    column_left = LEFT
    right = column_left + TAP + EDGE + span
    column_right = right + EDGE
    nmos = [(name, row) for name, group in groups.items() for row in group if row.kind == "nfet"]
    pmos = [(name, row) for name, group in groups.items() for row in group if row.kind == "pfet"]

    # NMOS rows over the substrate strips, PMOS rows in the n-well, from the bottom
    bars = []
    order = {}
    strips = []
    straps = {}         # group: [(net, strap)] of every row
    minus_runs = {}     # group: the minus gates' run below the group
    level = TAP // 2
    strips.append(("p", level))
    for region, kind in ((nmos, "p"), (pmos, "n")):
        if kind == "n":
            well_bottom = level + TAP // 2 + WELL_GAP
            level = well_bottom + rows.WELL_ENCLOSURE + TAP // 2
            strips.append(("n", level))
        for name, row in region:
            gates, diffusion = _row_nets(row)
            first = _gate_pair(row) and name not in minus_runs
            room = 3 * PITCH if first else 0        # for the minus run below the group
            y = level + PITCH + room + DIFFUSION_FIRST + (len(diffusion) - 1) * PITCH
            top = y + row.width + GATE_FIRST + (len(gates) - 1) * PITCH + PITCH
            if top - strips[-1][1] > LATCHUP:
                level += PITCH + STRIP_CLEARANCE
                strips.append((kind, level))
                y += PITCH + STRIP_CLEARANCE
            if first:
                minus_runs[name] = level + 2 * PITCH
            _, drawn, level, found_straps = _draw_row(sheet, row, right - row.span(), y)
            bars += drawn
            if found_straps:
                straps.setdefault(name, []).append(found_straps)
            order.setdefault(name, []).append(row.order())
        level += PITCH + STRIP_CLEARANCE
        strips.append((kind, level))
    for name, group_straps in straps.items():
        bars += _collectors(sheet, group_straps, minus_runs[name])
    well_top = level + TAP // 2 + rows.WELL_ENCLOSURE

    # taps: strips across, columns at both ends
    bars += tap_frame(sheet, strips, column_left, column_right, (well_bottom, well_top))

    # SPINES: node D first, the inputs last beside the capacitors, each twin a quiet spine away from the other
    found = []
    for net, *_ in bars:
        if net not in found:
            found.append(net)
    for cap in capacitors:
        found += [net for net in (cap.top, cap.bottom) if net not in found]
    quiet = [net for net in QUIET if net in found]
    quiet += [net for net in found if net not in quiet and len(_twin(net)) == 1]
    nets, inputs = [], []
    for plus, minus in TWINS:
        if plus in found:
            between = [quiet.pop(0)] if quiet else []
            if plus == "inp":
                inputs = [plus, *between, minus]
            else:
                nets += [plus, *between, minus] + ([quiet.pop(0)] if quiet else [])
    nets += quiet + inputs
    spines = _spine_positions(nets, column_right + TAP + 1000 + NODE_SPINE // 2)
    reach = {net: [] for net in nets}

    def far(net):
        return max(spines[member][0] for member in _twin(net) if member in spines)

    def near(net):
        return min(spines[member][0] for member in _twin(net) if member in spines)

    for net, layer, y, start in bars:
        bar_to_spine(sheet, layer, start, far(net), y, spines[net][0], net)
        reach[net].append(y)

    # CAPACITORS in rows beyond the spines, each row over a channel of fourth-metal tracks
    last = max(x + max(width, LANDING) // 2 for x, width in spines.values())
    shapes = {cap.cell: cap.shape for cap in capacitors}
    clearance = max(tiler.clearance(shape)[0] for shape in shapes.values())
    caps_left = last + 2000
    cap_rows = _cap_rows(capacitors, caps_left, well_top, clearance)
    cursor = 0
    caps_right = caps_left
    for caps in cap_rows:
        nets_here = _tracks(caps)
        low = cursor + LANDING // 2
        levels = {net: low + (len(nets_here) - 1 - index) * TRACK_PITCH for index, net in enumerate(nets_here)}
        via_y = max(levels.values()) + LANDING + rows.SPACING["m3"]
        plate_bottom = via_y + LANDING // 2 + clearance
        x = caps_left
        stubs = {net: [] for net in nets_here}
        for cap in caps:
            plate = cap.shape.plate
            origin_x, origin_y = x - plate[0], plate_bottom - plate[1]
            sheet.instances.append((cap.cell, cap.name.lower(), origin_x, origin_y))
            for net, box in ((cap.top, cap.shape.top), (cap.bottom, cap.shape.strip)):
                stub_x = on_grid(origin_x + (box[0] + box[2]) // 2)
                sheet.add("m4", stub_x - BAR // 2, via_y, stub_x + BAR // 2, origin_y + box[1], net)
                via3_at(sheet, stub_x, via_y, net)
                sheet.add("m3", stub_x - BAR // 2, low - LANDING // 2, stub_x + BAR // 2, via_y, net)
                via3_at(sheet, stub_x, levels[net], net)
                stubs[net].append(stub_x)
            x += plate[2] - plate[0] + CAP_GAP
            caps_right = max(caps_right, x - CAP_GAP)
        for net, level in levels.items():
            twins = [member for member in _twin(net) if member in stubs]
            end = max(x for member in twins for x in stubs[member]) + rows.VIA3_PAD // 2
            bar(sheet, "m4", near(net) - rows.VIA3_PAD // 2, end, level, net, TRACK)
            via3_at(sheet, spines[net][0], level, net)
            reach[net].append(level)
        cursor = plate_bottom + max(cap.shape.plate[3] - cap.shape.plate[1] for cap in caps) + clearance

    # spines over the union of each pair's reach
    pins = {}
    for net, (x, width) in spines.items():
        levels = [y for member in _twin(net) if member in reach for y in reach[member]]
        low, high = min(levels) - LANDING // 2, max(levels) + LANDING // 2
        if high - low < 2000:
            high = low + 2000
        box = sheet.add("m3", x - width // 2, low, x + width // 2, high, net)
        if net in PORTS["drive"]:
            pins[net] = box

    width = max([box.x1 for box in sheet.boxes] + [caps_right])
    height = max([box.y1 for box in sheet.boxes] + [cursor - clearance])
    return Cell("drive", sheet, width, height, pins, order)


def capacitor_list(design: designs.Design, generate):
    """The drive's MiM capacitors from the bottom row up, generate(unit) giving each unit's cell and shape:
    the NMOS coupling beside the NMOS pair, then the Miller capacitors and the PMOS coupling."""
    drive = design.circuit.drive
    found = []

    def coupling(side):
        unit = drive.coupling[side]
        cell, shape = generate(unit.unit)
        for index in range(unit.count):
            found.append(Capacitor(f"XC{side.upper()}P{index}", cell, shape, f"g{side}_p", "inp"))
            found.append(Capacitor(f"XC{side.upper()}N{index}", cell, shape, f"g{side}_n", "inn"))

    coupling("n")
    cell, shape = generate(drive.compensation)
    found += [Capacitor("XCCP", cell, shape, "d_p", "control"), Capacitor("XCCN", cell, shape, "d_n", "control")]
    coupling("p")
    return found
