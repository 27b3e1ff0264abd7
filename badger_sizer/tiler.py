from dataclasses import dataclass, field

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

def route(array: ArrayLayout, unit: UnitShape, nets):
    """Top plates on met4 through row channels, bottom plates on met3 through column channels.

    nets maps top_p, top_n, bottom_p, bottom_n and ground to net names.  A + unit
    reaches up and left, a - unit down and right, so the two sides see the same stubs
    and the same track lengths, and no two tracks cross on one layer.
    """
    rows = 1 + max(placed.row for placed in array.units)
    cols = 1 + max(placed.col for placed in array.units)
    pitch_x, pitch_y = array.pitch
    rects, labels = [], []

    def add(layer, x0, y0, x1, y1):
        rects.append(Rect(layer, x0, y0, x1, y1))
        return rects[-1]

    plate_x0, plate_y0, plate_x1, plate_y1 = unit.plate
    top_x0, top_y0, top_x1, top_y1 = unit.top
    cap_mid_x = (unit.cap[0] + unit.cap[2]) // 2
    cap_mid_y = (unit.cap[1] + unit.cap[3]) // 2

    left = plate_x0
    right = (cols - 1) * pitch_x + plate_x1
    bottom3 = plate_y0
    top3 = (rows - 1) * pitch_y + plate_y1
    bottom4 = unit.met4_low
    top4 = (rows - 1) * pitch_y + unit.met4_high

    # channel tracks
    def row_track(row, sign):
        # channel above row for +, below row for -
        if sign == "+":
            low = row * pitch_y + unit.met4_high + CHANNEL_EDGE
        else:
            low = row * pitch_y + unit.met4_low - CHANNEL_EDGE - TRACK
        return low, low + TRACK

    sideways, upright = clearance(unit)

    def col_track(col, sign):
        if sign == "+":
            high = col * pitch_x + plate_x0 - sideways
        else:
            high = col * pitch_x + plate_x1 + sideways + TRACK
        return high - TRACK, high

    # edge spines and vss strips
    strip_left = (left - sideways - STRAP, left - sideways)
    strip_right = (right + sideways, right + sideways + STRAP)
    spine_left = (strip_left[0] - SPINE, strip_left[0])
    spine_right = (strip_right[1], strip_right[1] + SPINE)
    spine_top = (top3 + upright, top3 + upright + SPINE)
    spine_bottom = (bottom3 - upright - SPINE, bottom3 - upright)
    strip_top = (max(spine_top[1], top4) + SPACE, max(spine_top[1], top4) + SPACE + STRAP)
    strip_bottom = (min(spine_bottom[0], bottom4) - SPACE - STRAP, min(spine_bottom[0], bottom4) - SPACE)
    outer_x0, outer_x1 = spine_left[0], spine_right[1]

    # rows and columns that hold signal units: all but the outer ones when the ring is there
    signal_rows = sorted({placed.row for placed in array.units if placed.role in ("+", "-")})
    signal_cols = sorted({placed.col for placed in array.units if placed.role in ("+", "-")})

    for row in signal_rows:
        low, high = row_track(row, "+")
        add("m4", left, low, spine_right[1], high)
        low, high = row_track(row, "-")
        add("m4", spine_left[0], low, right, high)
    for col in signal_cols:
        low, high = col_track(col, "+")
        add("m3", low, bottom3, high, spine_top[1])
        low, high = col_track(col, "-")
        add("m3", low, spine_bottom[0], high, top3)

    plus_rows = [row_track(row, "+") for row in signal_rows]
    minus_rows = [row_track(row, "-") for row in signal_rows]
    add("m4", spine_right[0], plus_rows[0][0], spine_right[1], plus_rows[-1][1])
    add("m4", spine_left[0], minus_rows[0][0], spine_left[1], minus_rows[-1][1])
    plus_cols = [col_track(col, "+") for col in signal_cols]
    minus_cols = [col_track(col, "-") for col in signal_cols]
    top_spine = [plus_cols[0][0], spine_top[0], plus_cols[-1][1], spine_top[1]]
    bottom_spine = [minus_cols[0][0], spine_bottom[0], minus_cols[-1][1], spine_bottom[1]]
    # grounded bottom plates join the side strips directly
    if nets["bottom_p"] == nets["ground"]:
        top_spine[0], top_spine[2] = strip_left[0], strip_right[1]
    if nets["bottom_n"] == nets["ground"]:
        bottom_spine[0], bottom_spine[2] = strip_left[0], strip_right[1]
    add("m3", *top_spine)
    add("m3", *bottom_spine)

    add("m3", strip_left[0], strip_bottom[0], strip_left[1], strip_top[1])
    add("m3", strip_right[0], strip_bottom[0], strip_right[1], strip_top[1])
    ground_top = add("m4", outer_x0, strip_top[0], outer_x1, strip_top[1])
    add("m4", outer_x0, strip_bottom[0], outer_x1, strip_bottom[1])
    for x0, x1 in (strip_left, strip_right):
        for y0, y1 in (strip_top, strip_bottom):
            add("via3", x0, y0, x1, y1)

    # units
    for placed in array.units:
        x, y = placed.x, placed.y
        if placed.role in ("ring", "hole"):
            add("m4", x + top_x1, y + top_y0, x + unit.strip[0], y + top_y1)
        if placed.role == "+":
            low, _ = row_track(placed.row, "+")
            add("m4", x + cap_mid_x - STUB // 2, y + top_y1, x + cap_mid_x + STUB // 2, low)
            _, high = col_track(placed.col, "+")
            add("m3", high - TRACK, y + cap_mid_y - STUB // 2, x + plate_x0, y + cap_mid_y + STUB // 2)
        elif placed.role == "-":
            _, high = row_track(placed.row, "-")
            add("m4", x + cap_mid_x - STUB // 2, high, x + cap_mid_x + STUB // 2, y + top_y0)
            low, _ = col_track(placed.col, "-")
            add("m3", x + plate_x1, y + cap_mid_y - STUB // 2, low + TRACK, y + cap_mid_y + STUB // 2)
        elif placed.role == "ring":
            if placed.col == 0:
                add("m3", strip_left[1] - STUB, y + cap_mid_y - STUB, x + plate_x0, y + cap_mid_y + STUB)
            elif placed.col == cols - 1:
                add("m3", x + plate_x1, y + cap_mid_y - STUB, strip_right[0] + STUB, y + cap_mid_y + STUB)
            elif placed.row == rows - 1:
                add("m4", x + cap_mid_x - STUB, y + top_y1, x + cap_mid_x + STUB, strip_top[0] + STUB)
            else:
                add("m4", x + cap_mid_x - STUB, strip_bottom[1] - STUB, x + cap_mid_x + STUB, y + top_y0)
        else:
            # interior dummy: its only free way out is up on met5, landed on the bridge
            # because a via4 over the capm contacts would cut them in Magic
            half = VIA4 // 2
            via_x = x + (top_x1 + unit.strip[0]) // 2
            via_x -= via_x % GRID
            add("via4", via_x - half, y + cap_mid_y - half, via_x + half, y + cap_mid_y + half)
            add("m5", via_x - MET5 // 2, y + cap_mid_y - half, via_x + MET5 // 2, strip_top[1])
            mid = (strip_top[0] + strip_top[1]) // 2
            add("via4", via_x - half, mid - half, via_x + half, mid + half)

    # pins
    labels.append((nets["top_p"], Rect("m4", spine_right[0], plus_rows[0][0], spine_right[1], plus_rows[-1][1])))
    labels.append((nets["top_n"], Rect("m4", spine_left[0], minus_rows[0][0], spine_left[1], minus_rows[-1][1])))
    if nets["bottom_p"] != nets["ground"]:
        labels.append((nets["bottom_p"], Rect("m3", *top_spine)))
    if nets["bottom_n"] != nets["ground"]:
        labels.append((nets["bottom_n"], Rect("m3", *bottom_spine)))
    labels.append((nets["ground"], ground_top))

    array.rects, array.labels = rects, labels
    return array


def tile(name, count, unit: UnitShape, nets):
    return route(place(name, count, unit), unit, nets)


# MAGIC

def _um(value):
    if value % GRID:
        raise TilerError(f"coordinate {value} nm is off Magic's {GRID} nm grid")
    return f"{value / 1000:.3f}um"


def magic_script(array: ArrayLayout, unit_cell):
    lines = [
        "drc off",
        f"load {unit_cell}",
        f"cellname rename (UNNAMED) {array.name}",
        f"load {array.name}",
            ]
    for placed in array.units:
        lines += [
            "box 0 0 0 0",
            f"getcell {unit_cell} child 0 0 parent {_um(placed.x)} {_um(placed.y)}",
            f"identify {placed.name}",
            "select clear",
        ]
    for rect in array.rects:
        lines.append(f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"paint {rect.layer}")
    for index, (net, rect) in enumerate(array.labels, start=1):
        lines.append(f"box {_um(rect.x0)} {_um(rect.y0)} {_um(rect.x1)} {_um(rect.y1)}")
        lines.append(f"label {net} c {rect.layer}")
        lines.append(f"port make {index}")
    lines += [
        "select top cell",
        f"save {array.name}",
        f"gds write {array.name}",
        "quit -noprompt",
    ]
    return "\n".join(lines) + "\n"
