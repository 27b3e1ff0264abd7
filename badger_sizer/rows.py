from dataclasses import dataclass, field

GRID = 5    # nm, Magic's internal grid at magscale 2

# DEVICE RULES, nm
CONTACT = 170
STRIPE = 290            # contacted diffusion between two gates, and from a gate to an island end
BARE = 210              # diffusion between two gates with no contact, the poly spacing
CONTACT_INSET = 60      # diffusion or gate edge to the contact
DIFF_SPACE = 280
ENDCAP = 130
PAD_NEAR = 110          # diffusion edge to the poly pad of a gate contact
PAD_FAR = 490
POLY_CONTACT = 240      # diffusion edge to the poly contact, 0.235 um from p diffusion
STRAP_PITCH = 520       # between two levels of gate straps on one side
LI_REACH = 80           # li and poly beyond a contact, in one direction
M1_COLUMN = 230
VIA1 = 260
VIA1_PAD = 320
VIA2 = 280
VIA2_PAD = 370
VIA3 = 320
VIA3_PAD = 380
VIA3_LANDING = 500      # third metal under a via3, which alone must hold 0.24 um2
BAR = 320               # m1 and m2 bars, and m3 lines
WELL_ENCLOSURE = 180
TAP = 290               # substrate and well tap strips
TAP_INSET = 120         # tap beyond its contact along the strip

SPACING = {"li": 170, "m1": 140, "m2": 140, "m3": 300, "m4": 300, "poly": 210}

# ROW WIRING, nm
PITCH = BAR + SPACING["m1"]             # between the bars of one side of a row
GATE_FIRST = POLY_CONTACT + CONTACT // 2    # diffusion edge to the first gate bar, on the straps
DIFFUSION_FIRST = 300                   # diffusion edge to the first source or drain bar
HALF_PAD = VIA1_PAD // 2
WELL_GAP = 400                          # substrate tap strip to the n-well
STRIP_CLEARANCE = 100                   # past the gate bar, keeps the poly contacts 0.235 um from a tap
LATCHUP = 26000                         # between tap strips, so that no diffusion is 15 um from a tap


class RowError(Exception):
    pass


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = None


@dataclass
class Sheet:
    """Boxes of one cell with the net each carries, and its subcell instances."""
    boxes: list = field(default_factory=list)
    instances: list = field(default_factory=list)   # (cell, name, x, y)

    def add(self, layer, x0, y0, x1, y1, net=None):
        box = Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)
        self.boxes.append(box)
        return box



@dataclass(frozen=True)
class Finger:
    device: str     # the netlist's name, or "dummy"
    gate: str
    length: int = 0     # nm, when it differs from the row's


@dataclass(frozen=True)
class Island:
    """One diffusion strip: its fingers, and the nets of the len(fingers) + 1 stripes between them.

    The stripes listed in bare are left without contacts, at the least width between two gates.
    """
    fingers: tuple
    nets: tuple
    bare: tuple = ()

    def __post_init__(self):
        if len(self.nets) != len(self.fingers) + 1:
            raise RowError(f"an island of {len(self.fingers)} fingers needs {len(self.fingers) + 1} diffusion nets")
        if any(index in (0, len(self.nets) - 1) for index in self.bare):
            raise RowError("an island's end stripes need contacts")

    def width(self, index):
        return BARE if index in self.bare else STRIPE


@dataclass(frozen=True)
class Row:
    kind: str       # nfet or pfet
    length: int     # nm
    width: int      # each finger, nm
    islands: tuple

    def span(self):
        total = sum(sum(island.width(index) for index in range(len(island.nets)))
                    + sum(finger.length or self.length for finger in island.fingers) for island in self.islands)
        return total + DIFF_SPACE * (len(self.islands) - 1)

    def order(self):
        return [finger.device for island in self.islands for finger in island.fingers]


@dataclass
class Placed:
    row: Row
    x: int
    y: int
    stripes: list = field(default_factory=list)     # (x centre, net)
    gates: list = field(default_factory=list)       # (x0, x1, Finger)

    @property
    def top(self):
        return self.y + self.row.width

    def columns(self, net):
        return [x for x, name in self.stripes if name == net]


def on_grid(value):
    return value - value % GRID


# ROWS

def place_row(sheet: Sheet, row: Row, x, y):
    """Diffusion, gates and contacted stripes up to first metal, from x, y at the lower left."""
    diffusion = "ndiff" if row.kind == "nfet" else "pdiff"
    contact = "ndc" if row.kind == "nfet" else "pdc"
    placed = Placed(row, x, y)
    cursor = x
    for island in row.islands:
        start = cursor
        for index, net in enumerate(island.nets):
            if index not in island.bare:
                placed.stripes.append((cursor + STRIPE // 2, net))
            cursor += island.width(index)
            if index < len(island.fingers):
                finger = island.fingers[index]
                length = finger.length or row.length
                placed.gates.append((cursor, cursor + length, finger))
                sheet.add("poly", cursor, y - ENDCAP, cursor + length, y + row.width + ENDCAP, finger.gate)
                cursor += length
        sheet.add(diffusion, start, y, cursor, y + row.width)
        cursor += DIFF_SPACE
    half = CONTACT // 2
    for centre, net in placed.stripes:
        sheet.add(contact, centre - half, y + CONTACT_INSET, centre + half, y + row.width - CONTACT_INSET, net)
        sheet.add("li", centre - half, y + CONTACT_INSET - LI_REACH, centre + half,
                  y + row.width - CONTACT_INSET + LI_REACH, net)
        sheet.add("mcon", centre - half, y + CONTACT_INSET, centre + half, y + row.width - CONTACT_INSET, net)
        sheet.add("m1", centre - M1_COLUMN // 2, y, centre + M1_COLUMN // 2, y + row.width, net)
    return placed


def gate_contacts(sheet: Sheet, placed: Placed, net, side, reach=(None, None), bar=True, level=0):
    """Poly contacts on every finger of one gate net on one side, joined by an li strap.

    With bar the fingers also share a poly bar, which only a row of one gate net may have.
    reach stretches the strap to the given x at either end. A strap of level 1 lies one
    STRAP_PITCH further out, past the pads of level 0. Returns the strap.
    """
    chosen = [(x0, x1) for x0, x1, finger in placed.gates if finger.gate == net]
    if not chosen:
        raise RowError(f"no finger of the row has the gate {net}")
    if bar and len({finger.gate for _, _, finger in placed.gates}) > 1:
        raise RowError("a poly bar would join gates of different nets")
    edge = placed.top if side == "top" else placed.y
    sign = 1 if side == "top" else -1
    shift = level * STRAP_PITCH

    def outward(offset, moved=True):
        return edge + sign * (offset + (shift if moved else 0))

    half = CONTACT // 2
    for x0, x1 in chosen:
        centre = on_grid((x0 + x1) // 2)
        if not bar:
            pad = (x0, x1) if x1 - x0 >= 2 * (half + LI_REACH) else (centre - half - LI_REACH, centre + half + LI_REACH)
            sheet.add("poly", pad[0], outward(PAD_NEAR), pad[1], outward(PAD_FAR), net)
        sheet.add("pc", centre - half, outward(POLY_CONTACT), centre + half, outward(POLY_CONTACT + CONTACT), net)
        # the finger itself reaches the pad
        sheet.add("poly", x0, outward(0, moved=False), x1, outward(PAD_NEAR), net)
    if bar:
        sheet.add("poly", chosen[0][0] - LI_REACH, outward(PAD_NEAR), chosen[-1][1] + LI_REACH, outward(PAD_FAR), net)
    left = reach[0] if reach[0] is not None else on_grid((chosen[0][0] + chosen[0][1]) // 2) - half - LI_REACH
    right = reach[1] if reach[1] is not None else on_grid((chosen[-1][0] + chosen[-1][1]) // 2) + half + LI_REACH
    return sheet.add("li", left, outward(POLY_CONTACT), right, outward(POLY_CONTACT + CONTACT), net)


def strap_exit(sheet: Sheet, strap: Box, x, via1=True):
    """li strap up to first metal (and second with via1) at x, a pad centre."""
    net = strap.net
    middle = (strap.y0 + strap.y1) // 2
    half = CONTACT // 2
    sheet.add("mcon", x - half, middle - half, x + half, middle + half, net)
    sheet.add("m1", x - half - 60, middle - half - 30, x + half + 60, middle + half + 30, net)
    if via1:
        return via1_at(sheet, x, middle, net)
    return None


def via1_at(sheet: Sheet, x, y, net):
    half = VIA1 // 2
    sheet.add("m1", x - VIA1_PAD // 2, y - half, x + VIA1_PAD // 2, y + half, net)
    sheet.add("via1", x - half, y - half, x + half, y + half, net)
    return sheet.add("m2", x - half, y - VIA1_PAD // 2, x + half, y + VIA1_PAD // 2, net)


def via2_at(sheet: Sheet, x, y, net):
    half = VIA2 // 2
    sheet.add("m2", x - VIA2_PAD // 2, y - half, x + VIA2_PAD // 2, y + half, net)
    sheet.add("via2", x - half, y - half, x + half, y + half, net)
    return sheet.add("m3", x - VIA2_PAD // 2, y - VIA2_PAD // 2, x + VIA2_PAD // 2, y + VIA2_PAD // 2, net)


def via3_at(sheet: Sheet, x, y, net):
    half = VIA3 // 2
    sheet.add("m3", x - VIA3_LANDING // 2, y - VIA3_LANDING // 2, x + VIA3_LANDING // 2, y + VIA3_LANDING // 2, net)
    sheet.add("via3", x - half, y - half, x + half, y + half, net)
    return sheet.add("m4", x - VIA3_PAD // 2, y - VIA3_PAD // 2, x + VIA3_PAD // 2, y + VIA3_PAD // 2, net)


def columns_to(sheet: Sheet, placed: Placed, net, y, layer="m1", within=None):
    """First-metal columns of one diffusion net up or down to a bar centred at y, through via1 for m2.

    within keeps the columns between two x, both included. Returns the first and last column.
    """
    xs = [x for x in placed.columns(net) if within is None or within[0] <= x <= within[1]]
    if not xs:
        raise RowError(f"no stripe of the row is on {net}")
    start = placed.top if y > placed.top else placed.y
    for x in xs:
        end = y + BAR // 2 if y > start else y - BAR // 2
        sheet.add("m1", x - M1_COLUMN // 2, start, x + M1_COLUMN // 2, end, net)
        if layer == "m2":
            via1_at(sheet, x, y, net)
    return min(xs), max(xs)


def bar(sheet: Sheet, layer, x0, x1, y, net, width=BAR):
    return sheet.add(layer, x0, y - width // 2, x1, y + width // 2, net)


def tap_strip(sheet: Sheet, kind, x0, x1, y0, net, height=TAP):
    """Substrate (p) or well (n) tap strip from x0 to x1, contacted up to first metal."""
    diffusion, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    sheet.add(diffusion, x0, y0, x1, y0 + height, net)
    half = CONTACT // 2
    middle = y0 + height // 2
    sheet.add(contact, x0 + TAP_INSET, middle - half, x1 - TAP_INSET, middle + half, net)
    sheet.add("li", x0 + TAP_INSET - LI_REACH, middle - half, x1 - TAP_INSET + LI_REACH, middle + half, net)
    sheet.add("mcon", x0 + TAP_INSET, middle - half, x1 - TAP_INSET, middle + half, net)
    return sheet.add("m1", x0, y0, x1, y0 + height, net)


def tap_column(sheet: Sheet, kind, x, y0, y1, net, metal=True):
    """Substrate (p) or well (n) tap column from y0 to y1 at x, contacted to li, and to first metal if metal."""
    diffusion, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    half = CONTACT // 2
    centre = x + TAP // 2
    sheet.add(diffusion, x, y0, x + TAP, y1, net)
    sheet.add(contact, centre - half, y0 + TAP + 200, centre + half, y1 - TAP - 200, net)
    sheet.add("li", centre - half, y0 + TAP // 2 - half, centre + half, y1 - TAP // 2 + half, net)
    if metal:
        sheet.add("mcon", centre - half, y0 + TAP + 200, centre + half, y1 - TAP - 200, net)
        sheet.add("m1", x, y0, x + TAP, y1, net)


# ROWS WITH BARS

def row_nets(row: Row):
    """The gate nets of a row's devices and the nets of its stripes, each once, in the order they appear."""
    gates, diffusion = [], []
    for island in row.islands:
        for finger in island.fingers:
            if finger.device != "dummy" and finger.gate not in gates:
                gates.append(finger.gate)
        for net in island.nets:
            if net not in diffusion:
                diffusion.append(net)
    return gates, diffusion


def twin_of(net, twins):
    for pair in twins:
        if net in pair:
            return pair
    return (net,)


def dummy_tie(sheet: Sheet, placed: Placed, x0, x1, stripes, net):
    """A dummy's gate joined to both its stripes through a poly contact and li below the row."""
    half = CONTACT // 2
    centre = on_grid((x0 + x1) // 2)
    y = placed.y
    sheet.add("poly", x0, y - ENDCAP, x1, y - PAD_FAR, net)
    sheet.add("poly", centre - 165, y - PAD_NEAR, centre + 165, y - PAD_FAR, net)
    sheet.add("pc", centre - half, y - POLY_CONTACT - CONTACT, centre + half, y - POLY_CONTACT, net)
    low, high = min(stripes), max(stripes)
    sheet.add("li", low - half, y - POLY_CONTACT - CONTACT, high + half, y - POLY_CONTACT, net)
    for x in stripes:
        sheet.add("li", x - half, y - POLY_CONTACT - CONTACT, x + half, y, net)


def draw_row(sheet: Sheet, row: Row, x, y, gates, diffusion, twins=(), collected=()):
    """Gates strapped per island up to first-metal bars above the row, stripes down to second-metal bars
    below it, one level for each entry of gates and of diffusion (None leaves a level empty).

    The gates named in collected keep only their straps, for collectors that the caller draws. Twins
    start their bars together. Returns the placed row, its bars as (net, layer, y, x start), the top bar's
    centre and the straps left to the collectors as (net, strap)."""
    placed = place_row(sheet, row, x, y)
    straps = []
    gate_levels = [y + row.width + GATE_FIRST + index * PITCH for index in range(len(gates))]
    gate_y = {}
    for net, level in zip(gates, gate_levels):
        if net is not None:
            gate_y.setdefault(net, level)
    diffusion_levels = [y - DIFFUSION_FIRST - index * PITCH for index in range(len(diffusion))]
    bottom = min(diffusion_levels) - BAR // 2
    starts = {}

    # gates, island by island
    cursor, stripe_cursor = 0, 0
    every = list(placed.stripes)
    for island in row.islands:
        own = placed.gates[cursor:cursor + len(island.fingers)]
        stripes = every[stripe_cursor:stripe_cursor + len(island.nets)]
        cursor += len(island.fingers)
        stripe_cursor += len(island.nets)
        if island.fingers[0].device == "dummy":
            outer = [x for x, _ in stripes]
            dummy_tie(sheet, placed, own[0][0], own[-1][1], outer, island.nets[0])
            # the inner stripe joins through the li below, so only the outer one runs to the bar
            index = 0 if stripes[0][0] < (every[0][0] + every[-1][0]) // 2 else -1
            keep = stripes[index][0]
            placed.stripes = [(sx, net) for sx, net in placed.stripes if sx == keep or sx not in outer]
            continue
        net = island.fingers[0].gate
        strap = gate_contacts(sheet, Placed(row, x, y, [], own), net, "top")
        if net in collected:
            straps.append((net, strap))
            continue
        riser = on_grid((strap.x0 + strap.x1) // 2)
        level = gate_y[net]
        middle = (strap.y0 + strap.y1) // 2
        if level != middle:
            sheet.add("li", riser - CONTACT // 2, strap.y0, riser + CONTACT // 2, level + CONTACT // 2, net)
        sheet.add("mcon", riser - CONTACT // 2, level - CONTACT // 2, riser + CONTACT // 2, level + CONTACT // 2, net)
        starts[("m1", net)] = min(starts.get(("m1", net), riser), riser)

    # stripes down to their bars, every column as long as the others
    for stripe_x, net in placed.stripes:
        sheet.add("m1", stripe_x - M1_COLUMN // 2, bottom, stripe_x + M1_COLUMN // 2, y, net)
        for other, level in zip(diffusion, diffusion_levels):
            if other == net:
                via1_at(sheet, stripe_x, level, net)
        starts[("m2", net)] = min(starts.get(("m2", net), stripe_x), stripe_x)

    # twins start together, and a shield bar of the gates spans the row
    for (layer, net), start in list(starts.items()):
        for other in twin_of(net, twins):
            if (layer, other) in starts:
                starts[(layer, net)] = min(starts[(layer, net)], starts[(layer, other)])
    row_start = min(stripe_x for stripe_x, _ in placed.stripes)
    found = [(net, "m1", level, starts.get(("m1", net), row_start)) for net, level in zip(gates, gate_levels)
             if net is not None]
    found += [(net, "m2", level, starts[("m2", net)]) for net, level in zip(diffusion, diffusion_levels)
              if net is not None]
    top = max(gate_levels) if gates else y + row.width
    return placed, found, top, straps


def tap_frame(sheet: Sheet, strips, left, right, well):
    """Tap strips across from the left column to past the right one, and a column at each end of the substrate
    strips and of the well strips, li only on the right where the bars cross. strips are (kind, centre), well
    the n-well's bottom and top. Returns the strips' first-metal bars as (net, layer, y, x start)."""
    bars = []
    for kind, centre in strips:
        net = "vss" if kind == "p" else "vdd"
        tap_strip(sheet, kind, left, right + TAP, centre - TAP // 2, net)
        bars.append((net, "m1", centre, right + TAP))
    bottom_p, top_p = strips[0][1], max(centre for kind, centre in strips if kind == "p")
    bottom_n, top_n = min(centre for kind, centre in strips if kind == "n"), strips[-1][1]
    for kind, low, high in (("p", bottom_p, top_p), ("n", bottom_n, top_n)):
        net = "vss" if kind == "p" else "vdd"
        tap_column(sheet, kind, left, low - TAP // 2, high + TAP // 2, net)
        tap_column(sheet, kind, right, low - TAP // 2, high + TAP // 2, net, metal=False)
    sheet.add("nwell", left - WELL_ENCLOSURE, well[0], right + TAP + WELL_ENCLOSURE, well[1])
    return bars


def bar_to_spine(sheet: Sheet, layer, start, end, y, x, net):
    """A row's bar from start to end, joined to the third-metal spine at x."""
    pad = HALF_PAD if layer == "m1" else VIA2_PAD // 2
    bar(sheet, layer, start - HALF_PAD, end + pad, y, net)
    if layer == "m1":
        via1_at(sheet, x, y, net)
    via2_at(sheet, x, y, net)


# CHECKS

def shorts(sheet: Sheet):
    """Pairs of boxes of different nets on one conducting layer that touch or come closer than its spacing,
    corner to corner as the crow flies."""
    found = []
    by_layer = {}
    for box in sheet.boxes:
        if box.layer in SPACING and box.net is not None:
            by_layer.setdefault(box.layer, []).append(box)
    for layer, boxes in by_layer.items():
        space = SPACING[layer]
        boxes = sorted(boxes, key=lambda box: box.x0)
        for index, one in enumerate(boxes):
            for other in boxes[index + 1:]:
                if other.x0 >= one.x1 + space:
                    break
                if one.net == other.net:
                    continue
                dx = max(0, other.x0 - one.x1, one.x0 - other.x1)
                dy = max(0, other.y0 - one.y1, one.y0 - other.y1)
                if dx * dx + dy * dy < space * space:
                    found.append((one, other))
    return found


# JUNCTIONS

def junctions(islands, width_um):
    """Diffusion area and perimeter of each device on each net, as the islands are drawn.

    A stripe is STRIPE wide, or BARE without contacts. A stripe between two fingers is shared by them in halves,
    and its whole outline counts, gate edges included, as Magic extracts it. Returns
    {device: {net: [area um2, perimeter um]}}.
    """
    found = {}
    for island in islands:
        for index, net in enumerate(island.nets):
            stripe = island.width(index) / 1000
            touching = [island.fingers[side] for side in (index - 1, index) if 0 <= side < len(island.fingers)]
            for finger in touching:
                share = found.setdefault(finger.device, {}).setdefault(net, [0.0, 0.0])
                share[0] += stripe * width_um / len(touching)
                share[1] += 2 * (stripe + width_um) / len(touching)
    return found
