import heapq
import itertools
from dataclasses import dataclass, field
from pathlib import Path

from . import placer
from . import tiler
from .rows import GRID, TAP, Box, Sheet

# RULES, nm
METALS = ("m1", "m2", "m3", "m4", "m5")
CONDUCTORS = {"m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5"}
SPACING = {"m1": 140, "m2": 140, "m3": 300, "m4": 300, "m5": 1600}
WIDE = 3000                 # a shape wider than this one takes the wide-metal spacing
WIDE_SPACING = {"m1": 280, "m2": 280, "m3": 400, "m4": 400, "m5": 1600}
CAP_SPACE = {"m3": tiler.CAP_SPACE, "m4": 300}     # from a MiM top plate (capm)

# cut, the metal below and above, and the pads (width, height) each of them needs
VIAS = {
    "via1": (260, "m1", "m2", (320, 260), (260, 320)),
    "via2": (280, "m2", "m3", (370, 280), (370, 370)),
    "via3": (320, "m3", "m4", (500, 500), (380, 380)),
    "via4": (1600, "m4", "m5", (1600, 1600), (1600, 1600)),
}

# WIRING, nm
TRUNK = 400                 # fourth-metal verticals of the signal and bias nets
LINE = 1600                 # fifth-metal horizontals
NODE_D = 3200               # the node D straps, short and wide
SUPPLY = 1000               # second-metal drops onto an integrator's supply strip
SUPPLY_LINE = 3200          # the bias cell's supply lines, which also feed the drive's vdd
RING = 5000                 # each supply ring
RING_GAP = 2000
MARGIN = 3000               # inner ring to the cells
TRACK = 2000                # pitch of the fourth-metal verticals
ARRAY_GAP = 4000            # between the two arrays, for two trunks and a shield
TRUNK_OFFSET = 1000         # array edge to its top-plate trunk
CELL_GAP = 2000             # between the drive and the bias cell
CLEAR = 1000                # a cell's edge to the nearest block wire that passes it
EDGE = TAP // 2             # an integrator's edge to the middle of its vss tap strip
VSS_PITCH = 20000           # between the vias down onto an integrator's vss edge
VDD_PITCH = 25000           # between the drops from an integrator's vdd strip
ROW = 3000                  # half the height searched for a via in C2's bottom unit row
TURN = 1400                 # a sense wire's turn beyond the buses it passes
LABEL = 1000                # length of a plain label's box
STEP = 50                   # search step of a via spot
TRIES = 200000              # points tried for one via spot
LABEL_PAD = (400, 650)      # fourth metal under a port's label, 0.26 um2 against the least of 0.24

# The block's ports in the order of its .subckt line, and each instance's pins by the net they join. They are
# written here apart from the netlister's, so that LVS compares two statements of the block.
TRIMS = tuple(f"trim{bit}" for bit in range(6))
PORTS = ("inp", "inn", "outp", "outn", "iref", *TRIMS, "vdd", "vss")
BIASES = {net: net for net in ("vtail", "vcasn", "vcasp", "vcm", "vcmfb")}
RAILS = {"vdd": "vdd", "vss": "vss"}
BLOCK = {
    "xb": ("bias", {"iref": "iref", **{bit: bit for bit in TRIMS}, **BIASES, "vbn": "vbn", "vbp": "vbp",
                    "vtp": "vtp", "vtl": "vtl", **RAILS}),
    "xd": ("drive", {"inp": "inp", "inn": "inn", "d_p": "d_p", "d_n": "d_n", "sense_p": "d_p", "sense_n": "d_n",
                     "vbn": "vbn", "vbp": "vbp", "vrn": "vdd", "vrp": "vss", "vtp": "vtp", "vtl": "vtl",
                     "vcm": "vcm", "vcmfb": "vcmfb", **RAILS}),
    "xx": ("integrator_x", {"d_p": "d_p", "d_n": "d_n", "out_p": "outp", "out_n": "outn", "x_p": "x_p",
                            "x_n": "x_n", "sense_p": "x_p", "sense_n": "x_n", **BIASES, **RAILS}),
    "xc1": ("cap_array_c1", {"x_p": "x_p", "x_n": "x_n", "vss": "vss"}),
    "xo": ("integrator_out", {"x_p": "x_p", "x_n": "x_n", "fb_p": "outp", "fb_n": "outn", "out_p": "outp",
                              "out_n": "outn", "sense_p": "outp", "sense_n": "outn", **BIASES, **RAILS}),
    "xc2": ("cap_array_c2", {"out_p": "outp", "out_n": "outn", "d_p": "d_p", "d_n": "d_n", "vss": "vss"}),
}
CELLS = tuple(dict.fromkeys(cell for cell, _ in BLOCK.values()))
INNER = ("d_p", "d_n", "x_p", "x_n", "vtail", "vcasn", "vcasp", "vcm", "vcmfb", "vbn", "vbp", "vtp", "vtl")


class BlockError(Exception):
    pass


def snap(value):
    return value - value % GRID


# PLACED CELLS

@dataclass(frozen=True)
class Instance:
    """A cell placed in the block: Magic puts the child's origin at x, y; "v" turns it upside down
    and "h" mirrors it left to right about that point."""
    name: str
    cell: str
    x: int
    y: int
    orientation: str = ""

    def point(self, x, y):
        if self.orientation == "v":
            return self.x + x, self.y - y
        if self.orientation == "h":
            return self.x - x, self.y + y
        return self.x + x, self.y + y

    def box(self, x0, y0, x1, y1):
        ax, ay = self.point(x0, y0)
        bx, by = self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)


@dataclass
class Footprint:
    """A cell's drawn metal read back from its GDS, in nm about its origin: boxes as (x0, y0, x1, y1, ports,
    polygon), ports the ports on that box's net, empty for every net that is no port."""
    name: str
    bbox: tuple
    shapes: dict = field(default_factory=dict)      # layer: boxes
    pins: dict = field(default_factory=dict)        # port: (layer, x0, y0, x1, y1)


POLYGONS = itertools.count()


def _boxes(region, scale, ports):
    """The rectangles of a merged region, each with its ports and a number of the polygon it belongs to."""
    import klayout.db as kdb

    found = []
    for polygon in region.merged().each():
        number = next(POLYGONS)
        for piece in kdb.Region(polygon).decompose_trapezoids_to_region().each():
            box = piece.bbox()
            found.append((box.left * scale, box.bottom * scale, box.right * scale, box.top * scale, ports, number))
    return found


def footprint(gds, name, pins):
    """pins maps each port to (layer, x0, y0, x1, y1) on its metal, as the placer or the tiler drew it."""
    import klayout.db as kdb

    from . import wires

    try:
        layout, cell = wires.read_cell(gds, name)
    except wires.WireError as error:
        raise BlockError(str(error)) from error
    traced, regions = wires.trace(layout, cell)
    scale = round(layout.dbu * 1000)
    bbox = cell.bbox()
    found = Footprint(name, (bbox.left * scale, bbox.bottom * scale, bbox.right * scale, bbox.top * scale),
                      pins=dict(pins))
    # ports that the cell joins share one net, as a faulty cell may
    nets = {}
    for port, (layer, x0, y0, x1, y1) in pins.items():
        net = traced.probe_net(regions[CONDUCTORS[layer]], kdb.DPoint((x0 + x1) / 2000, (y0 + y1) / 2000))
        if net is None:
            raise BlockError(f"{name}: the pin {port} lands on no {layer} shape of {gds}")
        nets.setdefault(net.cluster_id, (net, []))[1].append(port)
    for layer in METALS:
        region = regions[CONDUCTORS[layer]]
        rest = region.dup()
        boxes = []
        for net, ports in nets.values():
            own = traced.shapes_of_net(net, region, True)
            boxes += _boxes(own, scale, tuple(ports))
            rest -= own
        found.shapes[layer] = boxes + _boxes(rest, scale, ())
    found.shapes["capm"] = _boxes(regions["capm"].dup(), scale, ())
    return found


def cell_pins(drawn):
    """{port: (layer, x0, y0, x1, y1)} of a placer.Cell or a tiler.ArrayLayout."""
    if isinstance(drawn, tiler.ArrayLayout):
        return {net: (rect.layer, rect.x0, rect.y0, rect.x1, rect.y1) for net, rect in drawn.labels}
    return {net: (box.layer, box.x0, box.y0, box.x1, box.y1) for net, box in drawn.pins.items()}


# OBSTACLES

BUCKET = 5000


def _gap(a, b):
    """Distance between two boxes, corner to corner as the crow flies, 0 when they touch or overlap."""
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return (dx * dx + dy * dy) ** 0.5


def _narrow(box):
    return min(box[2] - box[0], box[3] - box[1])


class Index:
    """Boxes of the placed cells and of the block's own wiring, bucketed by position, each with the block nets
    it carries (none for a cell's inner net, more than one where a faulty cell joins its ports) and its owner."""

    def __init__(self):
        self.buckets = {}

    def add(self, layer, box, nets, owner, polygon=None):
        entry = (box, nets, owner, polygon)
        for key in self._keys(layer, box, 0):
            self.buckets.setdefault(key, []).append(entry)

    def _keys(self, layer, box, reach):
        for i in range((box[0] - reach) // BUCKET, (box[2] + reach) // BUCKET + 1):
            for j in range((box[1] - reach) // BUCKET, (box[3] + reach) // BUCKET + 1):
                yield layer, i, j

    def near(self, layer, box, reach):
        seen = set()
        for key in self._keys(layer, box, reach):
            for entry in self.buckets.get(key, ()):
                if id(entry) not in seen:
                    seen.add(id(entry))
                    yield entry

    def conflicts(self, layer, box, net):
        """Entries that a box of net on layer would short or come too close to.

        Shapes of the same net may touch, but not come closer than the spacing without touching,
        because the rule decks measure between shapes and know no nets."""
        found = []
        space = max(SPACING[layer], WIDE_SPACING[layer])
        close = []
        for other, nets, owner, polygon in self.near(layer, box, space):
            gap = _gap(box, other)
            wide = max(_narrow(box), _narrow(other)) > WIDE
            limit = WIDE_SPACING[layer] if wide else SPACING[layer]
            if gap < limit:
                close.append((gap, other, net is not None and net in nets, nets, owner, polygon))

        # a cell's polygon comes in rectangles: touching one of them joins the whole polygon
        joined = {polygon for gap, _, same, _, _, polygon in close if gap == 0 and same and polygon is not None}
        for gap, other, same, nets, owner, polygon in close:
            if same and (gap == 0 or polygon in joined):
                continue
            found.append((other, "/".join(sorted(nets)) or None, owner))
        if layer in CAP_SPACE:
            for other, _, owner, _ in self.near("capm", box, CAP_SPACE[layer]):
                if _gap(box, other) < CAP_SPACE[layer]:
                    found.append((other, "capm", owner))
        return found


# BLOCK

@dataclass
class Block:
    width: int = 0
    height: int = 0
    instances: list = field(default_factory=list)
    boxes: list = field(default_factory=list)        # Box with its net
    labels: list = field(default_factory=list)       # (net, Box), the ports in order
    names: list = field(default_factory=list)        # (net, Box), plain labels
    index: Index = field(default_factory=Index)
    footprints: dict = field(default_factory=dict)   # instance name: Footprint
    nets: dict = field(default_factory=dict)         # instance name: {port: block net}

    # CELLS

    def place(self, instance: Instance, found: Footprint, nets):
        self.instances.append(instance)
        self.footprints[instance.name] = found
        self.nets[instance.name] = nets
        for layer, boxes in found.shapes.items():
            for x0, y0, x1, y1, ports, polygon in boxes:
                self.index.add(layer, instance.box(x0, y0, x1, y1), frozenset(nets[port] for port in ports),
                               instance.name, (instance.name, polygon))

    def bbox(self, name):
        return self.instance(name).box(*self.footprints[name].bbox)

    def instance(self, name):
        return next(instance for instance in self.instances if instance.name == name)

    def pin(self, name, port):
        """A pin's box in the block, and its layer."""
        layer, *box = self.footprints[name].pins[port]
        return layer, self.instance(name).box(*box)

    def shapes(self, name, port, layer):
        """The block boxes of a cell's own metal on layer that carry the port's net."""
        instance = self.instance(name)
        return [instance.box(*box[:4]) for box in self.footprints[name].shapes[layer] if port in box[4]]

    # WIRING

    def add(self, layer, x0, y0, x1, y1, net):
        box = Box(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1), net)
        for value in (box.x0, box.y0, box.x1, box.y1):
            if value % GRID:
                raise BlockError(f"{layer} box of {net} at {value} nm is off the {GRID} nm grid")
        self.boxes.append(box)
        if layer in METALS:
            self.index.add(layer, (box.x0, box.y0, box.x1, box.y1), frozenset((net,)), "block")
        return box

    def hline(self, layer, x0, x1, y, net, width):
        return self.add(layer, min(x0, x1) - width // 2, y - width // 2, max(x0, x1) + width // 2, y + width // 2, net)

    def vline(self, layer, x, y0, y1, net, width):
        return self.add(layer, x - width // 2, min(y0, y1) - width // 2, x + width // 2, max(y0, y1) + width // 2, net)

    def via(self, name, x, y, net, lower=True, upper=True):
        size, below, above, pad_below, pad_above = VIAS[name]
        half = size // 2
        self.add(name, x - half, y - half, x + half, y + half, net)
        for wanted, layer, (width, height) in ((lower, below, pad_below), (upper, above, pad_above)):
            if wanted:
                self.add(layer, x - width // 2, y - height // 2, x + width // 2, y + height // 2, net)

    def stack(self, x, y, net, low, high, landing=True):
        """Vias from metal low up to metal high at one point, with every pad between. landing False leaves
        out the pad on low, where the via lands on a cell's own wide enough shape."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.via(f"via{level + 1}", x, y, net, lower=landing or level > first)

    def pads(self, low, high, landing=True):
        """(layer, width, height) of every pad of a stack from low to high."""
        first, last = METALS.index(low), METALS.index(high)
        found = []
        for level in range(first, last):
            _, below, above, pad_below, pad_above = VIAS[f"via{level + 1}"]
            if landing or level > first:
                found.append((below, *pad_below))
            found.append((above, *pad_above))
        return found

    def clear(self, layer, box, net):
        return not self.index.conflicts(layer, box, net)

    def fits(self, x, y, net, pads):
        return all(self.clear(layer, (x - w // 2, y - h // 2, x + w // 2, y + h // 2), net) for layer, w, h in pads)

    def spot(self, name, port, low, high, near, within=None, landing=False, route=None):
        """The point of a cell's port shapes on metal low nearest to near, where a stack up to metal high clears
        every other net. within is a box that holds the point, and route(x, y) may refuse a point whose onward
        wire does not clear."""
        size = VIAS[f"via{METALS.index(low) + 1}"][0]
        net = self.nets[name][port]
        pads = self.pads(low, high, landing)
        boxes = []
        for x0, y0, x1, y1 in self.shapes(name, port, low):
            x0, y0, x1, y1 = x0 + size // 2, y0 + size // 2, x1 - size // 2, y1 - size // 2
            if within is not None:
                x0, y0, x1, y1 = max(x0, within[0]), max(y0, within[1]), min(x1, within[2]), min(y1, within[3])
            if x0 <= x1 and y0 <= y1:
                boxes.append(_candidates(x0, y0, x1, y1, near))
        for tried, (_, x, y) in enumerate(heapq.merge(*boxes)):
            if tried > TRIES:
                break
            if self.fits(x, y, net, pads) and (route is None or route(x, y)):
                return x, y
        raise BlockError(f"no room for vias from {low} to {high} on {port} of {name} near {_um(near)}")

    def check(self):
        """Every block box on a metal against the cells and the rest of the block."""
        found = []
        for box in self.boxes:
            if box.layer not in METALS:
                continue
            area = (box.x0, box.y0, box.x1, box.y1)
            for other, net, owner in self.index.conflicts(box.layer, area, box.net):
                found.append(f"{box.layer} of {box.net} at {_um(area)} against {net or 'an inner net'} of "
                             f"{owner} at {_um(other)}")
        return found


def _candidates(x0, y0, x1, y1, near):
    """Points of a box on the search step, as (distance, x, y) in rising distance from near."""
    cx = snap(min(max(near[0], x0), x1))
    cy = snap(min(max(near[1], y0), y1))
    cx += GRID if cx < x0 else 0
    cy += GRID if cy < y0 else 0
    base = abs(near[0] - cx) + abs(near[1] - cy)
    reach = max(cx - x0, x1 - cx) + max(cy - y0, y1 - cy)
    for ring in range(reach // STEP + 1):
        for across in range(ring + 1):
            dx, dy = across * STEP, (ring - across) * STEP
            for x in {cx - dx, cx + dx}:
                if x0 <= x <= x1:
                    for y in {cy - dy, cy + dy}:
                        if y0 <= y <= y1:
                            yield base + ring * STEP, x, y


def _um(box):
    return "(" + ", ".join(f"{value / 1000:.3f}" for value in box) + ")"


# FLOORPLAN

def _centre(box):
    return (box[0] + box[2]) // 2, (box[1] + box[3]) // 2


class Plan:
    """The floorplan and the wiring of image_filter, drawn into a Block.

    The arrays stand in the middle, integrator_out above them and integrator_x below turned upside down,
    so that both rows of gm_units face the arrays. The drive cell, mirrored so that its transistors face
    the arrays, stands at the left with the bias cell above it. Long wires run on fifth metal across and
    on fourth metal up and down, so that no two of them cross on one layer."""

    def __init__(self, built, out_dir):
        out_dir = Path(out_dir)
        missing = [cell for cell in CELLS if cell not in built]
        if missing:
            raise BlockError(f"image_filter needs the cells {', '.join(missing)} of the same run")
        self.block = Block()
        self.found = {}
        for cell in CELLS:
            gds = out_dir / f"{cell}.gds"
            if not gds.is_file():
                raise BlockError(f"{gds} is not built")
            self.found[cell] = footprint(gds, cell, cell_pins(built[cell]))
        self.nets = {}
        for instance, (cell, nets) in BLOCK.items():
            self.nets[instance] = dict(nets)

    def build(self):
        self.place()
        self.rings()
        self.trunks()
        self.node_d()
        self.integrator_ends()
        self.drive_pins()
        self.bias_lines()
        self.bundle_trunks()
        self.supplies()
        self.ports()
        return self.block

    def bbox(self, name):
        return self.block.bbox(name)

    def pin(self, name, port):
        return self.block.pin(name, port)[1]

    # PLACEMENT

    def place(self):
        found = {instance: self.found[cell] for instance, (cell, _) in BLOCK.items()}
        inner = 2 * RING + RING_GAP + MARGIN
        self.inner = inner

        # drive at the left, mirrored, its bottom set later by node D
        drive = found["xd"].bbox
        self.drive_x = inner + drive[2]
        self.column_right = self.drive_x - drive[0]

        # bundle of bias trunks, then the integrators' left ends
        self.bundle = [self.column_right + TRACK * (index + 1) for index in range(5)]
        integrator = found["xx"].bbox
        self.origin = self.bundle[-1] + TRACK - integrator[0]

        # integrator_x upside down: its vss edge on top, one line under it
        self.bottom_line = inner + LINE // 2
        self.x_y = inner + LINE + CLEAR + integrator[3]

        # between integrator_x and the arrays: the vss strap over its edge, its vcmfb line, then node D
        self.x_vss = self.x_y - EDGE
        self.x_vcmfb = self.x_vss + LINE + SPACING["m5"]
        self.d_n = self.x_vcmfb + LINE // 2 + SPACING["m5"] + NODE_D // 2
        self.d_p = self.d_n + NODE_D + SPACING["m5"]

        # arrays, C2 first, their trunks over the integrators' buses
        c2, c1 = found["xc2"].bbox, found["xc1"].bbox
        width = (c2[2] - c2[0]) + ARRAY_GAP + (c1[2] - c1[0])
        low, high = self._array_span(found)
        if high - low < width:
            raise BlockError(f"the arrays need {width / 1000:.2f} um between their trunks where the "
                             f"integrators' buses leave {(high - low) / 1000:.2f} um")
        left = snap((low + high) // 2 - width // 2)
        array_y = snap(self.d_p + NODE_D // 2 + CLEAR)
        self.c2_x, self.c2_y = left - c2[0], array_y - c2[1]
        self.c1_x, self.c1_y = left + (c2[2] - c2[0]) + ARRAY_GAP - c1[0], array_y - c1[1]

        # between the arrays and integrator_out: the vss strap under its edge and its vcmfb and vcm lines,
        # clear of C2's fifth-metal strap to its inner dummy
        c2_top = self.c2_y + c2[3]
        self.o_y = c2_top + SPACING["m5"] + LINE // 2 + 2 * (LINE + SPACING["m5"]) - EDGE
        self.o_vss = self.o_y + EDGE
        self.o_vcmfb = self.o_vss - LINE - SPACING["m5"]
        self.o_vcm = self.o_vcmfb - LINE - SPACING["m5"]

        self.drive_y = self._drive_height(found["xd"])
        bias = found["xb"].bbox
        self.bias_x = self.column_right - bias[2]
        self.bias_y = self.drive_y + drive[3] + CELL_GAP - bias[1]

        for name, x, y, turn in (("xd", self.drive_x, self.drive_y, "h"), ("xb", self.bias_x, self.bias_y, ""),
                                 ("xx", self.origin, self.x_y, "v"), ("xc2", self.c2_x, self.c2_y, ""),
                                 ("xc1", self.c1_x, self.c1_y, ""), ("xo", self.origin, self.o_y, "")):
            self.block.place(Instance(name, BLOCK[name][0], x, y, turn), found[name], self.nets[name])

        top = max(self.bbox(name)[3] for name in ("xb", "xo"))
        right = self.bbox("xx")[2]
        self.width = right + MARGIN + 2 * RING + RING_GAP
        self.height = top + MARGIN + 2 * RING + RING_GAP
        self.block.width, self.block.height = self.width, self.height

    def _array_span(self, found):
        """The x range, from the integrators' left ends, in which both arrays' trunks reach every bus they drop on."""
        spans = []
        for cell, ports in ((found["xo"], ("out_n", "fb_n", "out_p", "fb_p", "x_n", "x_p")),
                            (found["xx"], ("out_n", "out_p", "x_n", "x_p"))):
            for port in ports:
                _, x0, _, x1, _ = cell.pins[port]
                spans.append((port, x0 + VIAS["via3"][0] // 2, x1 - VIAS["via3"][0] // 2))
        low = max(x0 for port, x0, _ in spans if port.startswith(("out_n", "fb_n"))) + TRUNK_OFFSET
        high = min(x1 for port, _, x1 in spans if port == "x_p") - TRUNK_OFFSET
        return self.origin + low, self.origin + high

    def _drive_height(self, drive):
        """The lowest drive position at which both node D straps meet room for their vias on the drive's spines."""
        local = Index()
        nets = self.nets["xd"]
        for layer, boxes in drive.shapes.items():
            for x0, y0, x1, y1, ports, polygon in boxes:
                local.add(layer, (x0, y0, x1, y1), frozenset(nets[port] for port in ports), "xd", polygon)
        pads = Block().pads("m3", "m5", landing=False)
        # room under the drive for the via that takes its vss line under the vdd ring
        lowest = self.inner + CLEAR - drive.bbox[1]
        for y in range(lowest, lowest + drive.bbox[3], 100):
            fits = True
            for port, level in (("d_p", self.d_p), ("d_n", self.d_n)):
                _, x0, y0, x1, y1 = drive.pins[port]
                x, height = (x0 + x1) // 2, level - y
                if not y0 + 500 <= height <= y1 - 500:
                    fits = False
                    break
                for layer, w, h in pads:
                    box = (x - w // 2, height - h // 2, x + w // 2, height + h // 2)
                    if local.conflicts(layer, box, nets[port]):
                        fits = False
                        break
            if fits:
                return y
        raise BlockError("no height of the drive cell gives its node D spines room for the straps")

    # RINGS

    def rings(self):
        """vss outside, vdd inside: fifth metal along the top and bottom, fourth metal up the sides, joined at
        the corners, so that a wire can cross a side on the other metal."""
        self.ring = {}
        for net, offset in (("vss", 0), ("vdd", RING + RING_GAP)):
            x0, y0, x1, y1 = offset, offset, self.width - offset, self.height - offset
            self.block.add("m5", x0, y0, x1, y0 + RING, net)
            self.block.add("m5", x0, y1 - RING, x1, y1, net)
            self.block.add("m4", x0, y0, x0 + RING, y1, net)
            self.block.add("m4", x1 - RING, y0, x1, y1, net)
            for x in (x0, x1 - RING):
                for y in (y0, y1 - RING):
                    self.block.add("via4", x + 200, y + 200, x + RING - 200, y + RING - 200, net)
            half = RING // 2
            self.ring[net] = {"left": x0 + half, "right": x1 - half, "bottom": y0 + half, "top": y1 - half}

    # PATHS

    def path(self, net, layer, points, width=TRUNK):
        """A line through points, each leg as wide as the line and reaching past both corners."""
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 == x1:
                self.block.vline(layer, x0, y0, y1, net, width)
            elif y0 == y1:
                self.block.hline(layer, x0, x1, y0, net, width)
            else:
                raise BlockError(f"{net}: a leg from {(x0, y0)} to {(x1, y1)} is not straight")

    def path_clear(self, net, layer, points, width=TRUNK):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            half = width // 2
            box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
            if not self.block.clear(layer, box, net):
                return False
        return True

    def local(self, name, x, y):
        return self.block.instance(name).point(snap(x), snap(y))

    def local_pin(self, name, port):
        """A pin's centre and box in the cell's own coordinates."""
        _, x0, y0, x1, y1 = self.found[BLOCK[name][0]].pins[port]
        return snap((x0 + x1) // 2), snap((y0 + y1) // 2), (x0, y0, x1, y1)

    # SIGNAL TRUNKS

    def trunks(self):
        """The top plates of each array on fourth-metal trunks beside it, from integrator_out's buses down to
        integrator_x's, the two arrays' trunks apart by a grounded shield. Both trunks of a pair span the
        levels of both, past a bus where their twin's lies further out, so that the two are equally long."""
        c2, c1 = self.bbox("xc2"), self.bbox("xc1")
        self.trunk = {"outn": c2[0] - TRUNK_OFFSET, "outp": c2[2] + TRUNK_OFFSET,
                      "x_n": c1[0] - TRUNK_OFFSET, "x_p": c1[2] + TRUNK_OFFSET}
        spines = {"outn": ("xc2", "out_n"), "outp": ("xc2", "out_p"), "x_n": ("xc1", "x_n"), "x_p": ("xc1", "x_p")}
        levels = {}
        for net, x in self.trunk.items():
            levels[net] = []
            for name in ("xo", "xx"):
                for port, other in self.nets[name].items():
                    layer, box = self.block.pin(name, port)
                    if other != net or layer != "m3":
                        continue
                    y = snap((box[1] + box[3]) // 2)
                    half = VIAS["via3"][0] // 2
                    landing = min(max(x, box[0] + half), box[2] - half)
                    if landing != x:
                        self.block.hline("m4", x, landing, y, net, TRUNK)
                    self.block.via("via3", snap(landing), y, net, lower=False)
                    levels[net].append(y)
            name, port = spines[net]
            spine = self.pin(name, port)
            middle = snap((spine[1] + spine[3]) // 2)
            self.block.hline("m4", snap((spine[0] + spine[2]) // 2), x, middle, net, TRUNK)
            levels[net].append(middle)
        self.trunk_levels = {}
        for pair in (("outp", "outn"), ("x_p", "x_n")):
            span = (min(min(levels[net]) for net in pair), max(max(levels[net]) for net in pair))
            for net in pair:
                self.block.vline("m4", self.trunk[net], *span, net, TRUNK)
                self.trunk_levels[net] = span

        # vss lines from integrator_x's edge to integrator_out's: a shield between the arrays, and one as far
        # outside each outer trunk, so that every trunk has the same neighbours
        shield = snap((c2[2] + c1[0]) // 2)
        away = shield - self.trunk["outp"]
        for x in (shield, self.trunk["outn"] - away, self.trunk["x_p"] + away):
            low = self.block.spot("xx", "vss", "m1", "m4", (x, self.x_vss), within=(x, self.x_y - TAP, x, self.x_y))
            high = self.block.spot("xo", "vss", "m1", "m4", (x, self.o_vss), within=(x, self.o_y, x, self.o_y + TAP))
            for point in (low, high):
                self.block.stack(*point, "vss", "m1", "m4", landing=False)
            self.block.vline("m4", x, low[1], high[1], "vss", TRUNK)

    # NODE D

    def node_d(self):
        """Two straps from the drive's spines under the arrays. Each drops onto integrator_x's bus and climbs
        into the bottom unit row of C2 onto a bottom-plate track. The d_n climb stands right of everything of
        d_p, so that the straps never cross, and as far left as integrator_x's d_p bus allows, so that node D
        stays short."""
        block = self.block
        starts = {}
        for port, level in (("d_p", self.d_p), ("d_n", self.d_n)):
            box = self.pin("xd", port)
            x = snap((box[0] + box[2]) // 2)
            block.stack(x, level, port, "m3", "m5", landing=False)
            starts[port] = x

        def drop(port, near, within):
            """A via onto integrator_x's bus of port, its fourth-metal wire up to the strap clear."""
            strap = self.d_n if port == "d_n" else self.d_p
            bus = self.pin("xx", port)
            half = VIAS["via4"][0] // 2

            def route(x, y):
                pad = (x - half, strap - half, x + half, strap + half)
                return (self.path_clear(port, "m4", [(x, y), (x, strap)])
                        and block.clear("m4", pad, port) and block.clear("m5", pad, port))

            return block.spot("xx", port, "m3", "m4", (near, (bus[1] + bus[3]) // 2), within=within, route=route)

        c2 = self.bbox("xc2")
        row = self.c2_y
        pitch = LINE + SPACING["m5"]
        below = self.bbox("xx")[1::2]
        first, _ = drop("d_p", self.pin("xx", "d_p")[0], None)
        x_n, y_n = block.spot("xc2", "d_n", "m3", "m5", (first + pitch, row),
                              within=(first + pitch, row - ROW, c2[2], row + ROW))
        limit = x_n - pitch
        x_p, y_p = block.spot("xc2", "d_p", "m3", "m5", (limit, row), within=(c2[0], row - ROW, limit, row + ROW))
        for x, y, net in ((x_n, y_n, "d_n"), (x_p, y_p, "d_p")):
            block.stack(x, y, net, "m3", "m5", landing=False)
            block.vline("m5", x, self.d_n if net == "d_n" else self.d_p, y, net, LINE)

        # the d_p drop as near the d_n climb as it may stand, so that the straps come out nearly as long
        ends = {}
        for port, near, within in (("d_p", limit, (self.origin, below[0], limit, below[1])),
                                   ("d_n", x_n, (self.origin, below[0], x_n + pitch, below[1]))):
            x, y = drop(port, near, within)
            strap = self.d_n if port == "d_n" else self.d_p
            block.via("via3", x, y, port, lower=False)
            block.vline("m4", x, y, strap, port, TRUNK)
            block.via("via4", x, strap, port)
            ends[port] = max(x, x_n if port == "d_n" else x_p)

        # both straps start at the outer spine
        start = min(starts.values())
        for port, level in (("d_p", self.d_p), ("d_n", self.d_n)):
            block.add("m5", start - LINE // 2, level - NODE_D // 2, ends[port] + LINE // 2, level + NODE_D // 2, port)
            block.names.append((port, Box("m5", starts[port], level - LABEL // 2, starts[port] + LABEL,
                                          level + LABEL // 2, port)))

    # INTEGRATOR ENDS

    def integrator_ends(self):
        """At each integrator's right end the CMFB's sense inputs join the node's own buses, and vcm and vcmfb
        leave on fourth metal for their fifth-metal lines. A sense_n wire turns on the side of its pins away
        from the vcm wire, so that the two never cross."""
        self.junctions = {net: [] for net in ("vcm", "vcmfb", "vcasp", "vcasn", "vtail")}
        for name, plus, minus, vcmfb_line, vcm_line in (("xx", "x_p", "x_n", self.x_vcmfb, self.bottom_line),
                                                        ("xo", "fb_p", "out_n", self.o_vcmfb, self.o_vcm)):
            instance = self.block.instance(name)
            sense_p, sense_n = self.local_pin(name, "sense_p"), self.local_pin(name, "sense_n")
            vcmfb, vcm = self.local_pin(name, "vcmfb"), self.local_pin(name, "vcm")
            plus_bus, minus_bus = self.local_pin(name, plus), self.local_pin(name, minus)
            net_p, net_n = self.nets[name]["sense_p"], self.nets[name]["sense_n"]
            inset = VIAS["via3"][0] // 2 + STEP

            # the vcm wire leaves away from the arrays under integrator_x and towards them over integrator_out;
            # the sense_n wire turns on the other side of the pins
            line = vcm_line - instance.y if instance.orientation == "" else instance.y - vcm_line
            vcm_rises = line > vcm[1]

            x_plus = plus_bus[2][2] - inset
            self._local_path(name, net_p, [sense_p[:2], (x_plus, sense_p[1]), (x_plus, plus_bus[1])])
            x_minus = min(minus_bus[2][2] - inset, x_plus - TRUNK - SPACING["m4"] - 2 * STEP)
            if vcm_rises:
                turn = (vcmfb[1] + sense_n[1]) // 2
            else:
                turn = max(plus_bus[2][3], minus_bus[2][3]) + TURN
            self._local_path(name, net_n, [sense_n[:2], (sense_n[0], turn), (x_minus, turn), (x_minus, minus_bus[1])])
            for pin, net in ((sense_p, net_p), (sense_n, net_n)):
                self.block.stack(*self.local(name, *pin[:2]), net, "m2", "m4")
            for bus, x, net in ((plus_bus, x_plus, net_p), (minus_bus, x_minus, net_n)):
                self.block.via("via3", *self.local(name, x, bus[1]), net, lower=False)

            # vcmfb and vcm down or up to their lines, then left to the bundle
            for pin, line, net in ((vcmfb, vcmfb_line, "vcmfb"), (vcm, vcm_line, "vcm")):
                x, y = self.local(name, *pin[:2])
                self.block.stack(x, y, net, "m2", "m4")
                self.block.vline("m4", x, y, line, net, TRUNK)
                self.block.via("via4", x, line, net)
                self.block.hline("m5", self.bundle[0 if net == "vcm" else 1], x, line, net, LINE)
                self.junctions[net].append((line, "m5"))

        # left ends: the bias lines of both integrators, from the bundle's three right trunks
        for name in ("xx", "xo"):
            for port, trunk in (("vcasp", 2), ("vcasn", 3), ("vtail", 4)):
                layer, box = self.block.pin(name, port)
                x_trunk = self.bundle[trunk]
                centre = _centre(box)
                if layer == "m3":
                    def route(x, y, port=port, x_trunk=x_trunk):
                        return self.path_clear(port, "m4", [(x_trunk, y), (x, y)])

                    x, y = self.block.spot(name, port, "m3", "m4", centre, route=route)
                    self.block.via("via3", x, y, port, lower=False)
                else:
                    x, y = snap(centre[0]), snap(centre[1])
                    self.block.stack(x, y, port, layer, "m4")
                self.block.hline("m4", x_trunk, x, y, port, TRUNK)
                self.junctions[port].append((y, "m4"))

    def _local_path(self, name, net, points):
        self.path(net, "m4", [self.local(name, x, y) for x, y in points])

    # BIAS BUNDLE

    def bundle_trunks(self):
        """The bundle's trunks, once every line that joins them is drawn."""
        for index, net in enumerate(("vcm", "vcmfb", "vcasp", "vcasn", "vtail")):
            x = self.bundle[index]
            levels = self.junctions[net]
            for y, layer in levels:
                if layer == "m5":
                    self.block.via("via4", x, y, net)
            ys = [y for y, _ in levels]
            self.block.vline("m4", x, min(ys), max(ys), net, TRUNK)
            self.block.names.append((net, Box("m4", x - TRUNK // 2, min(ys), x + TRUNK // 2, min(ys) + LABEL, net)))

    # DRIVE

    def drive_pins(self):
        """The drive's sense inputs onto its own node D spines, its bias inputs on nested fourth-metal wires
        up to the bias cell's lines, and its supplies and triode biases on fifth metal to the rings."""
        block = self.block

        # the highest bias pin turns up nearest the drive's spines, so that no two of its wires cross
        ports = sorted(("vtp", "vbn", "vbp", "vcm", "vcmfb", "vtl"), key=lambda port: -_centre(self.pin("xd", port))[1])
        right = max(self.pin("xd", port)[2] for port in BLOCK["xd"][1])
        targets = {port: snap(right + (index + 1) * TRACK) for index, port in enumerate(ports)}
        for port, spine in (("sense_p", "d_p"), ("sense_n", "d_n")):
            targets[port] = snap(sum(self.pin("xd", spine)[0::2]) // 2)

        # pins whose spans overlap take rising heights from the one nearest the spines
        self.turns = {}
        for port in sorted(targets, key=lambda port: -self.pin("xd", port)[0]):
            target = targets[port]
            net = self.nets["xd"][port]
            box = self.pin("xd", port)

            def route(x, y, target=target, net=net):
                half = VIAS["via3"][4][0] // 2
                pad = (target - half, y - half, target + half, y + half)
                return self.path_clear(net, "m4", [(x, y), (target, y)]) and block.clear("m4", pad, net)

            x, y = self.block.spot("xd", port, "m3", "m4", ((box[0] + box[2]) // 2, box[1]), route=route)
            block.via("via3", x, y, net, lower=False)
            block.hline("m4", x, target, y, net, TRUNK)
            if port.startswith("sense"):
                block.via("via3", target, y, net, lower=False)
            else:
                self.turns[port] = (target, y)

        # Supplies: no wire crosses the drive's capacitors, which would load their gate plates. vrn joins
        # the drive's own vdd spine, vss and vrp run down past the drive's bottom to the vss ring, and vdd
        # rises to the bias cell's vdd line (drawn with the bias cell's lines).
        self._drive_vrn()
        self._drive_vss()
        vdd = self.pin("xd", "vdd")
        top = self.bbox("xd")[3]
        self.drive_vdd = self.block.spot("xd", "vdd", "m3", "m4", ((vdd[0] + vdd[2]) // 2, vdd[3]),
                                         route=lambda x, y: self.path_clear("vdd", "m4", [(x, y), (x, top)], LINE))
        block.via("via3", *self.drive_vdd, "vdd", lower=False)

        self.inputs = {port: self.label_pad("xd", port) for port in ("inp", "inn")}

    def _drive_vrn(self):
        vdd = self.pin("xd", "vdd")
        target = snap((vdd[0] + vdd[2]) // 2)
        box = self.pin("xd", "vrn")
        half = VIAS["via3"][4][0] // 2

        def route(x, y):
            pad = (target - half, y - half, target + half, y + half)
            return self.path_clear("vdd", "m4", [(x, y), (target, y)]) and self.block.clear("m4", pad, "vdd")

        x, y = self.block.spot("xd", "vrn", "m3", "m4", _centre(box),
                               within=(box[0], vdd[1] + VIAS["via3"][0], box[2], box[3]), route=route)
        self.block.via("via3", x, y, "vdd", lower=False)
        self.block.hline("m4", x, target, y, "vdd", TRUNK)
        self.block.via("via3", target, y, "vdd", lower=False)

    def _drive_vss(self):
        """vrp across on fifth metal to a line down the vss spine, which crosses the vdd ring on fourth metal."""
        block = self.block
        spine = self.pin("xd", "vss")
        x = snap((spine[0] + spine[2]) // 2)
        inner_top = 2 * RING + RING_GAP
        cross = inner_top + SPACING["m5"] + LINE // 2

        def route(x_pin, y):
            return (self.path_clear("vss", "m5", [(x_pin, y), (x, y), (x, cross)], LINE)
                    and block.fits(x, cross, "vss", block.pads("m4", "m5")))

        x_pin, y = block.spot("xd", "vrp", "m3", "m5", _centre(self.pin("xd", "vrp")), route=route)
        block.stack(x_pin, y, "vss", "m3", "m5", landing=False)
        self.path("vss", "m5", [(x_pin, y), (x, y), (x, cross)], LINE)
        block.via("via4", x, cross, "vss")
        end = self.ring["vss"]["bottom"]
        block.vline("m4", x, cross, end, "vss", LINE)
        block.via("via4", x, end, "vss")
        at = block.spot("xd", "vss", "m3", "m5", (x, (spine[1] + spine[3]) // 2), within=(x, cross, x, y))
        block.stack(*at, "vss", "m3", "m5", landing=False)

    def _across(self, net, name, port, near, rising=None):
        """A spine of net up to fifth metal and across to the ring's left side, the line as wide as two. rising
        is the foot of a fourth-metal wire that climbs to the line and joins it."""
        block = self.block
        end = self.ring[net]["left"]
        half = VIAS["via4"][0] // 2

        def route(x, y):
            pads = [(end, y)] + ([(rising[0], y)] if rising else [])
            return (self.path_clear(net, "m5", [(x, y), (end, y)], SUPPLY_LINE)
                    and all(block.clear("m4", (px - half, y - half, px + half, y + half), net) for px, _ in pads)
                    and (rising is None or self.path_clear(net, "m4", [rising, (rising[0], y)], LINE)))

        x, y = block.spot(name, port, "m3", "m5", near, route=route)
        block.stack(x, y, net, "m3", "m5", landing=False)
        block.hline("m5", x, end, y, net, SUPPLY_LINE)
        block.via("via4", end, y, net)
        if rising:
            block.vline("m4", rising[0], rising[1], y, net, LINE)
            block.via("via4", rising[0], y, net)
        return y

    # BIAS CELL

    def bias_lines(self):
        """One fifth-metal line from each of the bias cell's spines: the drive's biases from their turns, the
        integrators' biases on to the bundle, and the supplies out to the rings. Each line takes the lowest
        height its spine leaves free, the spines that end lowest first."""
        block = self.block
        lines = {}
        for port in ("vtl", "vtp", "vbn", "vbp", "vcm", "vcmfb"):
            lines[port] = (self.turns[port][0], None)
        for index, port in ((2, "vcasp"), (3, "vcasn"), (4, "vtail")):
            lines[port] = (None, self.bundle[index])
        for port in ("vcm", "vcmfb"):
            lines[port] = (lines[port][0], self.bundle[0 if port == "vcm" else 1])
        for port in ("vss", "vdd"):
            lines[port] = ("ring", None)

        self.bias_levels = {}
        for port in sorted(lines, key=lambda port: self.pin("xb", port)[3]):
            box = self.pin("xb", port)
            spine = snap((box[0] + box[2]) // 2)
            left, right = lines[port]
            net = self.nets["xb"][port]
            if left == "ring":
                rising = self.drive_vdd if port == "vdd" else None
                self.bias_levels[port] = self._across(net, "xb", port, (spine, box[1]), rising)
                continue
            x0 = spine if left is None else left
            x1 = spine if right is None else right
            half = VIAS["via4"][0] // 2

            def route(x, y, x0=x0, x1=x1, net=net):
                ends = [(end - half, y - half, end + half, y + half) for end in (x0, x1)]
                return (self.path_clear(net, "m5", [(x0, y), (x1, y)], LINE)
                        and all(block.clear("m4", pad, net) for pad in ends))

            x, y = self.block.spot("xb", port, "m3", "m5", (spine, box[1]), route=route)
            block.stack(x, y, net, "m3", "m5", landing=False)
            block.hline("m5", x0, x1, y, net, LINE)
            for end in (x0, x1):
                if end != x:
                    block.via("via4", end, y, net)
            self.bias_levels[port] = y
            if right is not None:
                self.junctions[port].append((y, "m5"))

        # the drive's wires rise from their turns to these lines
        for port, (x, y) in self.turns.items():
            block.vline("m4", x, y, self.bias_levels[port], port, TRUNK)
            if port not in ("vcm", "vcmfb"):
                block.names.append((port, Box("m4", x - TRUNK // 2, y, x + TRUNK // 2, y + LABEL, port)))

        # the reference and the trim code labelled on pads over their spines
        self.bias_ports = {port: self.label_pad("xb", port) for port in PORTS
                           if port in BLOCK["xb"][1] and port not in ("vdd", "vss")}

    def label_pad(self, name, port):
        """A fourth-metal pad on a via over a cell's pin, for the block's port label. It is as narrow as the via
        pad, so that it clears the next spine, and long enough for the least area."""
        net = self.nets[name][port]
        width, height = LABEL_PAD

        def pad(x, y):
            return x - width // 2, y - height // 2, x + width // 2, y + height // 2

        x, y = self.block.spot(name, port, "m3", "m4", _centre(self.pin(name, port)),
                               route=lambda x, y: self.block.clear("m4", pad(x, y), net))
        self.block.via("via3", x, y, net, lower=False)
        return self.block.add("m4", *pad(x, y), net)

    # SUPPLIES

    def supplies(self):
        """Each integrator's vss edge under a fifth-metal strap out to the vss ring, with jumpers onto the arrays'
        ground straps, and its vdd strip on second-metal drops to the vdd ring beyond its capacitors."""
        block = self.block
        c2, c1 = self.bbox("xc2"), self.bbox("xc1")
        strap = tiler.STRAP // 2
        for name, level, arrays in (("xx", self.x_vss, ((c2, c2[1] + strap), (c1, c1[1] + strap))),
                                    ("xo", self.o_vss, ((c2, c2[3] - strap),))):
            box = self.bbox(name)
            right = self.ring["vss"]["right"]
            block.hline("m5", box[0] + LINE, right, level, "vss", LINE)
            block.via("via4", right, level, "vss")
            band = (level - EDGE, level + EDGE)
            for x in range(box[0] + VSS_PITCH // 4, box[2] - CLEAR, VSS_PITCH):
                try:
                    spot = self.block.spot(name, "vss", "m1", "m5", (x, level),
                                           within=(x - VSS_PITCH // 2, band[0], x + VSS_PITCH // 2, band[1]))
                except BlockError:
                    continue
                block.stack(*spot, "vss", "m1", "m5", landing=False)

            # jumpers onto the arrays' ground straps
            for array, target in arrays:
                for x in (array[0] + (array[2] - array[0]) // 4, array[0] + 3 * (array[2] - array[0]) // 4):
                    def route(x, y, target=target):
                        return self.path_clear("vss", "m4", [(x, y), (x, target)])

                    spot = self.block.spot(name, "vss", "m1", "m5", (x, level),
                                           within=(box[0], band[0], box[2], band[1]), route=route)
                    block.stack(*spot, "vss", "m1", "m5", landing=False)
                    block.vline("m4", spot[0], spot[1], target, "vss", TRUNK)

        # vdd drops, outward from each strip past the capacitors
        for name, side in (("xx", "bottom"), ("xo", "top")):
            box = self.bbox(name)
            strip = self.pin(name, "vdd")
            end = self.ring["vdd"][side]
            sign = -1 if side == "bottom" else 1
            for x in range(box[0] + VDD_PITCH // 2, box[2] - VDD_PITCH // 4, VDD_PITCH):
                def drop(x, y):
                    start = y - sign * VIAS["via1"][4][1] // 2
                    return (x - SUPPLY // 2, min(start, end), x + SUPPLY // 2, max(start, end))

                def route(x, y):
                    pads = block.pads("m2", "m5")
                    return block.clear("m2", drop(x, y), "vdd") and block.fits(x, end, "vdd", pads)

                try:
                    x, y = self.block.spot(name, "vdd", "m1", "m2", (x, (strip[1] + strip[3]) // 2),
                                           within=(x - VDD_PITCH // 2, strip[1], x + VDD_PITCH // 2, strip[3]),
                                           route=route)
                except BlockError:
                    continue
                block.via("via1", x, y, "vdd", lower=False)
                block.add("m2", *drop(x, y), "vdd")
                block.stack(x, end, "vdd", "m2", "m5")

    # PORTS

    def ports(self):
        block = self.block
        found = dict(self.inputs)
        found.update(self.bias_ports)
        for net in ("outp", "outn", "x_p", "x_n"):
            x = self.trunk[net]
            low, high = self.trunk_levels[net]
            y = snap((low + high) // 2)
            label = Box("m4", x - TRUNK // 2, y - LABEL // 2, x + TRUNK // 2, y + LABEL // 2, net)
            if net in PORTS:
                found[net] = label
            else:
                block.names.append((net, label))
        middle = snap(self.width // 2)
        for net in ("vss", "vdd"):
            y = self.ring[net]["bottom"]
            found[net] = Box("m5", middle - LABEL, y - LABEL, middle + LABEL, y + LABEL, net)
        block.labels = [(port, found[port]) for port in PORTS]
        named = {net for net, _ in block.names}
        missing = [net for net in INNER if net not in named]
        if missing:
            raise BlockError(f"no plain label for {', '.join(missing)}")


# MAGIC

def magic_script(block: Block):
    instances = [(placed.cell, placed.name, placed.x, placed.y, placed.orientation) for placed in block.instances]
    cells = sorted({placed.cell for placed in block.instances})
    return tiler.script("image_filter", instances, block.boxes, block.labels, preload=cells, names=block.names)


def plan(built, out_dir):
    """The block drawn from the cells of one run, whose GDS lie in out_dir. Fails on any wire that comes too
    close to another net."""
    block = Plan(built, out_dir).build()
    found = block.check()
    if found:
        shown = "\n  ".join(found[:20])
        raise BlockError(f"image_filter: {len(found)} block wires too close to another net:\n  {shown}")
    return block


def as_cell(block: Block):
    """The block as a placer.Cell, its pins the labelled ports."""
    sheet = Sheet(list(block.boxes), [(placed.cell, placed.name, placed.x, placed.y) for placed in block.instances])
    return placer.Cell("image_filter", sheet, block.width, block.height, dict(block.labels))


# WIRE LENGTHS

def wire_lengths(gds, nets, own=False):
    """Length in um of each net named by a label of the top cell, as wires.net_lengths measures it. The cells' own
    labels are left out, because a gm_unit's outp lies on another net in each integrator. With own, only the top
    cell's wiring counts."""
    from . import wires

    try:
        return wires.net_lengths(gds, "image_filter", nets, dict(wires.ROUTING, met5=(72, 20, LINE)), top=True, own=own)
    except wires.WireError as error:
        raise BlockError(str(error)) from error
