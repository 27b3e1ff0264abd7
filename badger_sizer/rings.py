import argparse
import collections
import dataclasses
import sys
from pathlib import Path

import klayout.db as kdb

from . import wires

MET3 = (70, 20)
CAPM = (89, 44)
LABEL_LAYERS = {
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
    "met5": ((72, 5), (72, 16)),
}

GDS_HEADER = b"\x00\x06\x00\x02"
TOLERANCE = 1
UNLABELLED = "(unlabelled)"
NO_PLATE = "(none)"
SIDES = (
    (-1, 0, "on its left"),
    (1, 0, "on its right"),
    (0, -1, "below it"),
    (0, 1, "above it"),
)


class RingInputError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Unit:
    box: kdb.Box
    x: int
    y: int
    top: str
    bottom: str
    top_ground: bool
    bottom_ground: bool

    @property
    def dummy(self) -> bool:
        return self.top_ground and self.bottom_ground

    def sort_key(self) -> tuple[int, ...]:
        return (self.y, self.x, self.box.bottom, self.box.left, self.box.top, self.box.right)


@dataclasses.dataclass
class RingReport:
    path: str
    cell: str
    failures: list[str]
    arrays: int
    units: int
    dummies: int
    others: int = 0     # MiM capacitors of another size, which belong to no array

    @property
    def passed(self) -> bool:
        return not self.failures

    def line(self) -> str:
        if self.passed:
            others = f", {self.others} other MiM capacitors left out" if self.others else ""
            return f"{self.path}: pass ({self.arrays} arrays, {self.units} units, {self.dummies} dummies{others})"
        line = f"{self.path}: FAIL: {self.failures[0]}"
        if len(self.failures) > 1:
            line += f" (and {len(self.failures) - 1} more)"
        return line


def read_layout(path: str | Path) -> kdb.Layout:
    try:
        with open(path, "rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RingInputError(f"cannot read {path}: {error.strerror or error}") from error
    if header != GDS_HEADER:
        raise RingInputError(f"cannot read {path}: not a GDS file (no GDS header record)")

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0].removesuffix(" in Layout.read")
        raise RingInputError(f"cannot read {path}: {reason}") from error
    return layout


def pick_cell(layout: kdb.Layout, path: str | Path, name: str | None) -> kdb.Cell:
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RingInputError(f"cannot check {path}: no cell named {name}")
        return cell

    tops = sorted(cell.name for cell in layout.top_cells())
    if not tops:
        raise RingInputError(f"cannot check {path}: the layout has no cell")
    if len(tops) > 1:
        raise RingInputError(
            f"cannot check {path}: the layout has {len(tops)} top cells ({', '.join(tops)}); pick one with --cell"
        )
    return layout.cell(tops[0])


def interior_point(polygon: kdb.Polygon) -> kdb.Point:
    centre = polygon.bbox().center()
    on_edge = any(edge.contains(centre) for edge in polygon.each_edge())
    if polygon.inside(centre) and not on_edge:
        return centre

    pieces = polygon.decompose_trapezoids()
    largest = max(pieces, key=lambda piece: piece.area())
    corners = list(largest.each_point())
    return kdb.Point(
        sum(point.x for point in corners) // len(corners),
        sum(point.y for point in corners) // len(corners),
    )


class Nets:
    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell
        self.extractor, self.metals = wires.trace(layout, cell)

        self.labels: dict[int, set[str]] = collections.defaultdict(set)
        for metal, text_layers in LABEL_LAYERS.items():
            for text in self.texts(text_layers).each():
                net = self.extractor.probe_net(self.metals[metal], text.position())
                if net is not None:
                    self.labels[net.cluster_id].add(text.string)

    def texts(self, layers: tuple[tuple[int, int], ...]) -> kdb.Texts:
        texts = kdb.Texts()
        for layer in layers:
            index = self.layout.find_layer(*layer)
            if index is not None:
                texts += kdb.Texts(self.cell.begin_shapes_rec(index))
        return texts

    def name_at(self, metal: str, point: kdb.Point, ground: str) -> tuple[str, bool]:
        net = self.extractor.probe_net(self.metals[metal], point)
        if net is None:
            return NO_PLATE, False
        labels = sorted(self.labels.get(net.cluster_id, ()))
        if not labels:
            return UNLABELLED, False
        return ",".join(labels), ground in labels


def extract_units(layout: kdb.Layout, cell: kdb.Cell, ground: str) -> list[Unit]:
    capm_index = layout.find_layer(*CAPM)
    if capm_index is None:
        return []
    capm = kdb.Region(cell.begin_shapes_rec(capm_index)).merged()
    if capm.is_empty():
        return []

    met3_index = layout.find_layer(*MET3)
    met3 = kdb.Region(cell.begin_shapes_rec(met3_index)) if met3_index is not None else kdb.Region()
    nets = Nets(layout, cell)

    units = []
    for polygon in capm.each():
        box = polygon.bbox()
        centre = box.center()
        top, top_ground = nets.name_at("capm", interior_point(polygon), ground)

        under = (kdb.Region(polygon) & met3).merged()
        if under.is_empty():
            bottom, bottom_ground = NO_PLATE, False
        else:
            plate = max(under.each(), key=lambda piece: (piece.area(), -piece.bbox().bottom, -piece.bbox().left))
            bottom, bottom_ground = nets.name_at("met3", interior_point(plate), ground)

        units.append(Unit(box, centre.x, centre.y, top, bottom, top_ground, bottom_ground))
    return sorted(units, key=Unit.sort_key)


def array_units(units: list[Unit]) -> tuple[list[Unit], int]:
    """The plates of the size that most plates share, the integration arrays' unit, and how many are left out.

    A whole filter also holds single MiM capacitors of other sizes (lead, Miller and coupling capacitors), which
    stand in no array. Ties go to the smaller plate.
    """
    sizes = collections.Counter((unit.box.width(), unit.box.height()) for unit in units)
    best = max(sizes.values())
    size = min((size for size, count in sizes.items() if count == best), key=lambda pair: (pair[0] * pair[1], pair))
    chosen = [unit for unit in units if (unit.box.width(), unit.box.height()) == size]
    return chosen, len(units) - len(chosen)


def group_arrays(units: list[Unit]) -> list[list[Unit]]:
    parent = list(range(len(units)))

    def root(i: int) -> int:
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    # Boxes each grown by half the smaller side touch when their gap is at most that side.
    order = sorted(range(len(units)), key=lambda i: units[i].box.left)
    for position, i in enumerate(order):
        first = units[i].box
        first_side = min(first.width(), first.height())
        for j in order[position + 1:]:
            second = units[j].box
            if second.left - first.right > first_side:
                break
            side = min(first_side, second.width(), second.height())
            gap_x = max(0, second.left - first.right, first.left - second.right)
            gap_y = max(0, second.bottom - first.top, first.bottom - second.top)
            if gap_x <= side and gap_y <= side:
                parent[root(j)] = root(i)

    groups = collections.defaultdict(list)
    for i, unit in enumerate(units):
        groups[root(i)].append(unit)
    arrays = [sorted(group, key=Unit.sort_key) for group in groups.values()]
    return sorted(arrays, key=lambda array: array[0].sort_key())


def most_common_step(lines: dict[int, list[int]]) -> int | None:
    counts = collections.Counter()
    for coordinates in lines.values():
        ordered = sorted(coordinates)
        for low, high in zip(ordered, ordered[1:]):
            if high > low:
                counts[high - low] += 1
    if not counts:
        return None
    best = max(counts.values())
    return min(step for step, count in counts.items() if count == best)


def array_pitch(array: list[Unit]) -> tuple[int | None, int | None]:
    rows = collections.defaultdict(list)
    columns = collections.defaultdict(list)
    for unit in array:
        rows[unit.y].append(unit.x)
        columns[unit.x].append(unit.y)
    return most_common_step(rows), most_common_step(columns)


class CentreIndex:
    def __init__(self, units: list[Unit]):
        self.units = collections.defaultdict(list)
        for unit in units:
            self.units[(unit.x, unit.y)].append(unit)

    def found(self, x: int, y: int, besides: Unit | None) -> bool:
        for dx in range(-TOLERANCE, TOLERANCE + 1):
            for dy in range(-TOLERANCE, TOLERANCE + 1):
                if any(unit is not besides for unit in self.units.get((x + dx, y + dy), ())):
                    return True
        return False


def ring_places(low_x, high_x, low_y, high_y, pitch_x, pitch_y):
    places = set()
    if pitch_x:
        for x in range(low_x, high_x + 1, pitch_x):
            places.update(((x, low_y), (x, high_y)))
    if pitch_y:
        for y in range(low_y, high_y + 1, pitch_y):
            places.update(((low_x, y), (high_x, y)))
    return sorted(places, key=lambda place: (place[1], place[0]))


def check_units(units: list[Unit], dbu: float) -> tuple[int, list[str]]:
    def at(x: int, y: int) -> str:
        return f"({x * dbu:.3f}, {y * dbu:.3f}) um"

    arrays = group_arrays(units)
    index = CentreIndex(units)
    failures = []
    for array in arrays:
        pitch_x, pitch_y = array_pitch(array)
        low_x = min(unit.x for unit in array)
        high_x = max(unit.x for unit in array)
        low_y = min(unit.y for unit in array)
        high_y = max(unit.y for unit in array)

        for unit in array:
            outer = (
                abs(unit.x - low_x) <= TOLERANCE
                or abs(unit.x - high_x) <= TOLERANCE
                or abs(unit.y - low_y) <= TOLERANCE
                or abs(unit.y - high_y) <= TOLERANCE
            )
            if outer and not unit.dummy:
                failures.append(
                    f"outer unit at {at(unit.x, unit.y)} is not a dummy: "
                    f"top plate on {unit.top}, bottom plate on {unit.bottom}"
                )
            if unit.top_ground:
                continue

            for step_x, step_y, place in SIDES:
                pitch = pitch_x if step_x else pitch_y
                prefix = f"unit at {at(unit.x, unit.y)} on net {unit.top} has no unit at the pitch {place}"
                if pitch is None:
                    direction = "horizontal" if step_x else "vertical"
                    failures.append(f"{prefix} (the array has no {direction} pitch)")
                    continue
                x = unit.x + step_x * pitch
                y = unit.y + step_y * pitch
                if not index.found(x, y, unit):
                    failures.append(f"{prefix} (expected at {at(x, y)})")

        # corners, and ring places beside interior dummies, border no signal unit
        for x, y in ring_places(low_x, high_x, low_y, high_y, pitch_x, pitch_y):
            if not index.found(x, y, None):
                failures.append(f"the outer ring has no unit at {at(x, y)}")
    return len(arrays), failures


def check_layout(path: str | Path, ground: str = "vss", cell: str | None = None) -> RingReport:
    """Check the dummy rings of one GDS; raises RingInputError when it cannot be read or has no cell to check."""
    layout = read_layout(path)
    target = pick_cell(layout, path, cell)
    layout.flatten(target.cell_index(), -1, True)

    units = extract_units(layout, target, ground)
    if not units:
        return RingReport(str(path), target.name, [f"no MiM unit in cell {target.name}"], 0, 0, 0)
    units, others = array_units(units)

    arrays, failures = check_units(units, layout.dbu)
    dummies = sum(1 for unit in units if unit.dummy)
    return RingReport(str(path), target.name, failures, arrays, len(units), dummies, others)


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(
        prog="badger-sizer check-rings",
        description="Check that every signal MiM unit is surrounded and every array has a grounded dummy ring.",
    )
    parser.add_argument("gds", nargs="+", metavar="GDS")
    parser.add_argument("--ground", default="vss", metavar="NAME", help="name of the ground net (default: vss)")
    parser.add_argument("--cell", metavar="NAME", help="cell to check (default: the single top cell)")
    options = parser.parse_args(argv)

    status = 0
    for path in options.gds:
        try:
            report = check_layout(path, ground=options.ground, cell=options.cell)
        except RingInputError as error:
            print(f"check-rings: {error}", file=sys.stderr)
            status = 2
            continue
        except RuntimeError as error:
            print(f"check-rings: cannot check {path}: {error}", file=sys.stderr)
            status = 2
            continue

        print(report.line())
        if not report.passed:
            status = max(status, 1)
    return status
