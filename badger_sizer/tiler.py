from dataclasses import dataclass, field, replace

# ROUTING RULES, nm
SPACE = 400           # metal to metal, wide-metal rule of met3 and met4
CHANNEL_EDGE = 1200   # unit met4 to a row-channel track
CHANNEL_SPLIT = 1600  # between the two top-plate tracks of a row channel
CAP_SPACE = 1340      # capm to met3 of another plate, Magic's capm.11
TRACK = 600           # channel track
SPINE = 1000          # collecting spine at the array edge
STRAP = 2000          # vss strips of the ring
STUB = 1000           # unit to track
VIA4 = 1600           # via4 landing, holds one 0.8 um cut
MET5 = 1600           # met5 strap to interior dummies
GRID = 5              # Magic's internal grid at magscale 2


class TilerError(Exception):
    pass


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass(frozen=True)
class UnitShape:
    """Generated MiM unit, boxes in nm about the cell origin."""
    plate: tuple    # met3 bottom plate
    cap: tuple      # capm
    top: tuple      # met4 over the capm contacts
    strip: tuple    # met4 strip over the bottom-plate via3

    @property
    def met4_low(self):
        return min(self.top[1], self.strip[1])

    @property
    def met4_high(self):
        return max(self.top[3], self.strip[3])


@dataclass
class Placed:
    name: str
    row: int
    col: int
    role: str     # "+", "-", "ring" or "hole"
    x: int        # cell origin, nm
    y: int


@dataclass
class ArrayLayout:
    name: str
    units: list
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)   # (net, Rect)
    pitch: tuple = (0, 0)


# PLACEMENT

def _grid_even(count):
    best = None
    for rows in range(1, 2 * count + 1):
        if (2 * count) % rows:
            continue
        cols = 2 * count // rows
        if rows > cols:
            break
        best = (rows, cols)
    return best


def _grid_odd(count):
    best = None
    for rows in range(3, 2 * count + 2, 2):
        cols = -(-(2 * count + 1) // rows)
        cols += 1 - cols % 2
        if cols < rows:
            break
        key = (rows * cols, cols - rows)
        if best is None or key < best[0]:
            best = (key, (rows, cols))
    return best[1]


def interleave(count):
    """Common-centroid pattern of count + and count - units, as rows of "+", "-" and "hole".

    Every unit pairs with its image under a half turn about the array centre, so each
    sign holds whole pairs and both centroids fall on the centre.  An odd count needs
    one sign-free triple with zero offset sum per sign, which only an odd grid with a
    free centre cell gives.
    """
    if count < 2:
        raise TilerError(f"{count} unit per side has no common centroid; use 2 or more")
    odd = count % 2 == 1
    rows, cols = _grid_odd(count) if odd else _grid_even(count)
    grid = [["hole"] * cols for _ in range(rows)]
    centre_row, centre_col = (rows - 1) / 2, (cols - 1) / 2

    def image(row, col):
        return rows - 1 - row, cols - 1 - col

    def preferred(row, col):
        parity = row + col
        if (rows + cols) % 2:
            # a plain checkerboard is not symmetric under the half turn here
            if cols % 2 == 0 and col >= cols // 2:
                parity += 1
            elif cols % 2 and row >= rows // 2:
                parity += 1
        return "+" if parity % 2 == 0 else "-"

    quota = {"+": count, "-": count}
    taken = set()
    if odd:
        row, col = int(centre_row), int(centre_col)
        taken.add((row, col))
        for sign, offsets in (("-", ((0, 1), (1, -1), (-1, 0))), ("+", ((0, -1), (-1, 1), (1, 0)))):
            for d_row, d_col in offsets:
                grid[row + d_row][col + d_col] = sign
                taken.add((row + d_row, col + d_col))
            quota[sign] -= 3

    pairs = []
    for row in range(rows):
        for col in range(cols):
            other = image(row, col)
            if (row, col) < other and (row, col) not in taken and other not in taken:
                pairs.append(((row, col), other))
    pairs.sort(key=lambda pair: ((pair[0][0] - centre_row) ** 2 + (pair[0][1] - centre_col) ** 2, pair))

    for first, second in pairs:
        sign = preferred(*first)
        other = "-" if sign == "+" else "+"
        if quota[sign] < 2:
            sign = other if quota[other] >= 2 else None
        if sign is None:
            continue
        quota[sign] -= 2
        grid[first[0]][first[1]] = sign
        grid[second[0]][second[1]] = sign
    if quota["+"] or quota["-"]:
        raise TilerError(f"no common-centroid pattern for {count} units per side")
    return grid


def with_ring(pattern):
    cols = len(pattern[0]) + 2
    ring = ["ring"] * cols
    return [ring] + [["ring"] + list(row) + ["ring"] for row in pattern] + [ring]


def clearance(unit: UnitShape):
    """Gap from the plate edge to foreign met3, sideways and upright.

    The generator puts the capm off the plate centre, so the rule binds on one side only.
    Both sides take the larger gap to keep the + and - tracks equally far from the plates.
    """
    plate, cap = unit.plate, unit.cap
    sideways = max(SPACE, CAP_SPACE - (cap[0] - plate[0]), CAP_SPACE - (plate[2] - cap[2]))
    upright = max(SPACE, CAP_SPACE - (cap[1] - plate[1]), CAP_SPACE - (plate[3] - cap[3]))
    return sideways, upright


def pitch(unit: UnitShape):
    sideways, _ = clearance(unit)
    plate_width = unit.plate[2] - unit.plate[0]
    channel_x = 2 * sideways + 2 * TRACK + SPACE
    channel_y = 2 * CHANNEL_EDGE + CHANNEL_SPLIT + 2 * TRACK
    return plate_width + channel_x, (unit.met4_high - unit.met4_low) + channel_y


def place(name, count, unit: UnitShape):
    grid = with_ring(interleave(count))
    pitch_x, pitch_y = pitch(unit)
    units = []
    for row, cells in enumerate(grid):
        for col, role in enumerate(cells):
            units.append(Placed(f"u{row}_{col}", row, col, role, col * pitch_x, row * pitch_y))
    return ArrayLayout(name, units, pitch=(pitch_x, pitch_y))


def centroid(array: ArrayLayout, role, unit: UnitShape):
    chosen = [placed for placed in array.units if placed.role == role]
    cap_x = (unit.cap[0] + unit.cap[2]) / 2
    cap_y = (unit.cap[1] + unit.cap[3]) / 2
    x = sum(placed.x + cap_x for placed in chosen) / len(chosen)
    y = sum(placed.y + cap_y for placed in chosen) / len(chosen)
    return x / 1000, y / 1000


# ROUTING

@dataclass(frozen=True)
class Frame:
    """Routing geometry that the layers share, in nm."""
    unit: UnitShape
    pitch: tuple
    rows: int
    cols: int
    sideways: int
    signal_rows: tuple    # rows and columns of + and - units, all but the ring
    signal_cols: tuple
    left: int             # outer plate edges
    right: int
    bottom: int
    top: int
    strip_left: tuple     # vss strips
    strip_right: tuple
    strip_top: tuple
    strip_bottom: tuple
    spine_left: tuple     # collecting spines
    spine_right: tuple
    spine_top: tuple
    spine_bottom: tuple

    def row_track(self, row, sign):
        # channel above row for +, below row for -
        if sign == "+":
            low = row * self.pitch[1] + self.unit.met4_high + CHANNEL_EDGE
        else:
            low = row * self.pitch[1] + self.unit.met4_low - CHANNEL_EDGE - TRACK
        return low, low + TRACK

    def col_track(self, col, sign):
        if sign == "+":
            high = col * self.pitch[0] + self.unit.plate[0] - self.sideways
        else:
            high = col * self.pitch[0] + self.unit.plate[2] + self.sideways + TRACK
        return high - TRACK, high

    @property
    def plus_spine(self):
        first, last = (self.row_track(row, "+") for row in (self.signal_rows[0], self.signal_rows[-1]))
        return Rect("m4", self.spine_right[0], first[0], self.spine_right[1], last[1])

    @property
    def minus_spine(self):
        first, last = (self.row_track(row, "-") for row in (self.signal_rows[0], self.signal_rows[-1]))
        return Rect("m4", self.spine_left[0], first[0], self.spine_left[1], last[1])

    @property
    def top_spine(self):
        first, last = (self.col_track(col, "+") for col in (self.signal_cols[0], self.signal_cols[-1]))
        return Rect("m3", first[0], self.spine_top[0], last[1], self.spine_top[1])

    @property
    def bottom_spine(self):
        first, last = (self.col_track(col, "-") for col in (self.signal_cols[0], self.signal_cols[-1]))
        return Rect("m3", first[0], self.spine_bottom[0], last[1], self.spine_bottom[1])

    @property
    def ground_strap(self):
        return Rect("m4", self.spine_left[0], self.strip_top[0], self.spine_right[1], self.strip_top[1])


@dataclass(frozen=True)
class Routes:
    channels: list    # inside the array
    border: list      # at the array edge
    stubs: list       # one list per unit, in array order


def _frame(array: ArrayLayout, unit: UnitShape):
    rows = 1 + max(placed.row for placed in array.units)
    cols = 1 + max(placed.col for placed in array.units)
    pitch_x, pitch_y = array.pitch
    sideways, upright = clearance(unit)

    left = unit.plate[0]
    right = (cols - 1) * pitch_x + unit.plate[2]
    bottom3 = unit.plate[1]
    top3 = (rows - 1) * pitch_y + unit.plate[3]
    bottom4 = unit.met4_low
    top4 = (rows - 1) * pitch_y + unit.met4_high

    # edge spines and vss strips
    strip_left = (left - sideways - STRAP, left - sideways)
    strip_right = (right + sideways, right + sideways + STRAP)
    spine_left = (strip_left[0] - SPINE, strip_left[0])
    spine_right = (strip_right[1], strip_right[1] + SPINE)
    spine_top = (top3 + upright, top3 + upright + SPINE)
    spine_bottom = (bottom3 - upright - SPINE, bottom3 - upright)
    strip_top = (max(spine_top[1], top4) + SPACE, max(spine_top[1], top4) + SPACE + STRAP)
    strip_bottom = (min(spine_bottom[0], bottom4) - SPACE - STRAP, min(spine_bottom[0], bottom4) - SPACE)

    signal = [placed for placed in array.units if placed.role in ("+", "-")]
    return Frame(
        unit=unit, pitch=(pitch_x, pitch_y), rows=rows, cols=cols, sideways=sideways,
        signal_rows=tuple(sorted({placed.row for placed in signal})),
        signal_cols=tuple(sorted({placed.col for placed in signal})),
        left=left, right=right, bottom=bottom3, top=top3,
        strip_left=strip_left, strip_right=strip_right, strip_top=strip_top, strip_bottom=strip_bottom,
        spine_left=spine_left, spine_right=spine_right, spine_top=spine_top, spine_bottom=spine_bottom,
    )


def _top_plates(frame: Frame, array: ArrayLayout):
    unit = frame.unit
    cap_mid_x = (unit.cap[0] + unit.cap[2]) // 2

    channels = []
    for row in frame.signal_rows:
        low, high = frame.row_track(row, "+")
        channels.append(Rect("m4", frame.left, low, frame.spine_right[1], high))
        low, high = frame.row_track(row, "-")
        channels.append(Rect("m4", frame.spine_left[0], low, frame.right, high))

    stubs = []
    for placed in array.units:
        centre = placed.x + cap_mid_x
        if placed.role == "+":
            low, _ = frame.row_track(placed.row, "+")
            stubs.append([Rect("m4", centre - STUB // 2, placed.y + unit.top[3], centre + STUB // 2, low)])
        elif placed.role == "-":
            _, high = frame.row_track(placed.row, "-")
            stubs.append([Rect("m4", centre - STUB // 2, high, centre + STUB // 2, placed.y + unit.top[1])])
        else:
            stubs.append([])
    return Routes(channels, [frame.plus_spine, frame.minus_spine], stubs)


def _bottom_plates(frame: Frame, array: ArrayLayout, nets):
    unit = frame.unit
    cap_mid_y = (unit.cap[1] + unit.cap[3]) // 2

    channels = []
    for col in frame.signal_cols:
        low, high = frame.col_track(col, "+")
        channels.append(Rect("m3", low, frame.bottom, high, frame.spine_top[1]))
        low, high = frame.col_track(col, "-")
        channels.append(Rect("m3", low, frame.spine_bottom[0], high, frame.top))

    # grounded bottom plates join the side strips directly
    top_spine, bottom_spine = frame.top_spine, frame.bottom_spine
    if nets["bottom_p"] == nets["ground"]:
        top_spine = replace(top_spine, x0=frame.strip_left[0], x1=frame.strip_right[1])
    if nets["bottom_n"] == nets["ground"]:
        bottom_spine = replace(bottom_spine, x0=frame.strip_left[0], x1=frame.strip_right[1])

    stubs = []
    for placed in array.units:
        centre = placed.y + cap_mid_y
        if placed.role == "+":
            _, high = frame.col_track(placed.col, "+")
            plate_edge = placed.x + unit.plate[0]
            stubs.append([Rect("m3", high - TRACK, centre - STUB // 2, plate_edge, centre + STUB // 2)])
        elif placed.role == "-":
            low, _ = frame.col_track(placed.col, "-")
            plate_edge = placed.x + unit.plate[2]
            stubs.append([Rect("m3", plate_edge, centre - STUB // 2, low + TRACK, centre + STUB // 2)])
        else:
            stubs.append([])
    return Routes(channels, [top_spine, bottom_spine], stubs)


def _ground(frame: Frame, array: ArrayLayout):
    unit = frame.unit
    top_x0, top_y0, top_x1, top_y1 = unit.top
    cap_mid_x = (unit.cap[0] + unit.cap[2]) // 2
    cap_mid_y = (unit.cap[1] + unit.cap[3]) // 2
    strip_left, strip_right = frame.strip_left, frame.strip_right
    strip_top, strip_bottom = frame.strip_top, frame.strip_bottom

    # ring strips and straps
    border = [
        Rect("m3", strip_left[0], strip_bottom[0], strip_left[1], strip_top[1]),
        Rect("m3", strip_right[0], strip_bottom[0], strip_right[1], strip_top[1]),
        frame.ground_strap,
        Rect("m4", frame.spine_left[0], strip_bottom[0], frame.spine_right[1], strip_bottom[1]),
    ]
    for x0, x1 in (strip_left, strip_right):
        for y0, y1 in (strip_top, strip_bottom):
            border.append(Rect("via3", x0, y0, x1, y1))

    # dummies
    stubs = []
    for placed in array.units:
        if placed.role not in ("ring", "hole"):
            stubs.append([])
            continue
        x, y = placed.x, placed.y
        centre_x, centre_y = x + cap_mid_x, y + cap_mid_y
        rects = [Rect("m4", x + top_x1, y + top_y0, x + unit.strip[0], y + top_y1)]
        if placed.role == "hole":
            # interior dummy: its only free way out is up on met5, landed on the bridge
            # because a via4 over the capm contacts would cut them in Magic
            half = VIA4 // 2
            via_x = x + (top_x1 + unit.strip[0]) // 2
            via_x -= via_x % GRID
            mid = (strip_top[0] + strip_top[1]) // 2
            rects += [
                Rect("via4", via_x - half, centre_y - half, via_x + half, centre_y + half),
                Rect("m5", via_x - MET5 // 2, centre_y - half, via_x + MET5 // 2, strip_top[1]),
                Rect("via4", via_x - half, mid - half, via_x + half, mid + half),
            ]
        elif placed.col == 0:
            rects.append(Rect("m3", strip_left[1] - STUB, centre_y - STUB, x + unit.plate[0], centre_y + STUB))
        elif placed.col == frame.cols - 1:
            rects.append(Rect("m3", x + unit.plate[2], centre_y - STUB, strip_right[0] + STUB, centre_y + STUB))
        elif placed.row == frame.rows - 1:
            rects.append(Rect("m4", centre_x - STUB, y + top_y1, centre_x + STUB, strip_top[0] + STUB))
        else:
            rects.append(Rect("m4", centre_x - STUB, strip_bottom[1] - STUB, centre_x + STUB, y + top_y0))
        stubs.append(rects)
    return Routes([], border, stubs)


def _pins(frame: Frame, nets):
    labels = [(nets["top_p"], frame.plus_spine), (nets["top_n"], frame.minus_spine)]
    if nets["bottom_p"] != nets["ground"]:
        labels.append((nets["bottom_p"], frame.top_spine))
    if nets["bottom_n"] != nets["ground"]:
        labels.append((nets["bottom_n"], frame.bottom_spine))
    labels.append((nets["ground"], frame.ground_strap))
    return labels


def route(array: ArrayLayout, unit: UnitShape, nets):
    """Top plates on met4 through row channels, bottom plates on met3 through column channels.

    nets maps top_p, top_n, bottom_p, bottom_n and ground to net names.  A + unit
    reaches up and left, a - unit down and right, so the two sides see the same stubs
    and the same track lengths, and no two tracks cross on one layer.
    """
    frame = _frame(array, unit)
    layers = (_top_plates(frame, array), _bottom_plates(frame, array, nets), _ground(frame, array))

    # channels, then the array edge, then unit by unit
    rects = [rect for layer in layers for rect in layer.channels]
    rects += [rect for layer in layers for rect in layer.border]
    for stubs in zip(*(layer.stubs for layer in layers)):
        rects += [rect for group in stubs for rect in group]

    array.rects, array.labels = rects, _pins(frame, nets)
    return array


def tile(name, count, unit: UnitShape, nets):
    return route(place(name, count, unit), unit, nets)


# MAGIC

def _um(value):
    if value % GRID:
        raise TilerError(f"coordinate {value} nm is off Magic's {GRID} nm grid")
    return f"{value / 1000:.3f}um"


def script(name, instances, boxes, labels, preload=(), names=()):
    """Magic commands that place subcells, paint boxes and label pins, then save the cell and its GDS.

    instances are (cell, name, x, y), or (cell, name, x, y, orientation) with one of getcell's orientations
    ("v" turns the child upside down and "h" mirrors it, both about its origin at x, y). boxes have a layer
    and x0, y0, x1, y1, labels are (net, box), in nm. names are (net, box) labelled as names and not as ports.
    """
    lines = ["drc off", *(f"load {cell}" for cell in preload), f"cellname rename (UNNAMED) {name}", f"load {name}"]
    for cell, instance, x, y, *turn in instances:
        orientation = f" {turn[0]}" if turn and turn[0] else ""
        lines += [
            "box 0 0 0 0",
            f"getcell {cell}{orientation} child 0 0 parent {_um(x)} {_um(y)}",
            f"identify {instance}",
            "select clear",
        ]
    for box in boxes:
        lines.append(f"box {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)}")
        lines.append(f"paint {box.layer}")
    for index, (net, box) in enumerate(labels, start=1):
        lines.append(f"box {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)}")
        lines.append(f"label {net} c {box.layer}")
        lines.append(f"port make {index}")
    for net, box in names:
        lines.append(f"box {_um(box.x0)} {_um(box.y0)} {_um(box.x1)} {_um(box.y1)}")
        lines.append(f"label {net} c {box.layer}")
    lines += [
        "select top cell",
        f"save {name}",
        f"gds write {name}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"


def magic_script(array: ArrayLayout, unit_cell):
    instances = [(unit_cell, placed.name, placed.x, placed.y) for placed in array.units]
    return script(array.name, instances, array.rects, array.labels, preload=(unit_cell,))
