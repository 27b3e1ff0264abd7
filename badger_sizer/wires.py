from pathlib import Path

import klayout.db as kdb

ROUTING = {     # name: (gds layer, datatype, width in nm the placer draws)
    "met1": (68, 20, 230),
    "met2": (69, 20, 320),
    "met3": (70, 20, 320),
    "met4": (71, 20, 320),
}

# METAL STACK
CONDUCTORS = {
    "li1": (67, 20),
    "met1": (68, 20),
    "met2": (69, 20),
    "met3": (70, 20),
    "met4": (71, 20),
    "met5": (72, 20),
}
CUTS = (
    ("mcon", (67, 44), "li1", "met1"),
    ("via", (68, 44), "met1", "met2"),
    ("via2", (69, 44), "met2", "met3"),
    ("via3", (70, 44), "met3", "met4"),
    ("via4", (71, 44), "met4", "met5"),
)
LABEL_DATATYPES = (5, 20)
CAPM = (89, 44)     # MiM top plate, which a via3 over it joins to met4 and not to met3


class WireError(Exception):
    pass


def read_cell(gds_path, cell_name, flat=True):
    path = Path(gds_path)
    if not path.is_file():
        raise WireError(f"{path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise WireError(f"{path} is not a readable GDS: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise WireError(f"{path} has no cell {cell_name}")
    if flat:
        layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def labels_of(layout, cell):
    """(text, conductor name, position) for every text on a conductor's label or drawing layer."""
    found = []
    for conductor, (number, _) in CONDUCTORS.items():
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(kdb.Shapes.STexts):
                found.append((shape.text_string, conductor, shape.text_pos))
    return found


def trace(layout, cell):
    """Connectivity of li1 to met5 and of the MiM top plates. Returns the netlist and the regions by name.

    A via3 that overlaps a capm lands on the top plate, not on the met3 below it.
    """
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    regions = {name: netlist.make_layer(layout.layer(*pair), name) for name, pair in CONDUCTORS.items()}
    regions["capm"] = netlist.make_layer(layout.layer(*CAPM), "capm")
    for region in regions.values():
        netlist.connect(region)
    for name, pair, below, above in CUTS:
        cut = netlist.make_layer(layout.layer(*pair), name)
        if name == "via3":
            plate = cut.overlapping(regions["capm"])
            netlist.register(plate, "via3_capm")
            netlist.connect(plate)
            netlist.connect(regions["capm"], plate)
            netlist.connect(plate, regions[above])
            cut = cut - plate
            netlist.register(cut, "via3_met3")
        netlist.connect(cut)
        netlist.connect(regions[below], cut)
        netlist.connect(cut, regions[above])
    netlist.extract_netlist()
    return netlist, regions


def net_lengths(gds_path, cell_name, nets, layers=ROUTING, top=False, own=False):
    """Length in um of each labelled net as merged metal area over drawn width, so pads and vias count as their area.

    With top, only the cell's own labels name the nets, because a subcell's label may lie on another net in each
    place the cell is used. With own, only the cell's own wiring counts, not its subcells'.
    """
    layout, cell = read_cell(gds_path, cell_name, flat=False)
    labels = labels_of(layout, cell) if top else None
    if own:
        for placed in list(cell.each_inst()):
            placed.delete()
    layout.flatten(cell.cell_index(), -1, True)
    netlist, regions = trace(layout, cell)
    labels = labels_of(layout, cell) if labels is None else labels

    # nets under each label
    probed = {}
    for net in nets:
        placed = [(conductor, position) for text, conductor, position in labels if text == net]
        if not placed:
            raise WireError(f"net {net} has no label in cell {cell_name}")
        probed[net] = []
        for conductor, position in placed:
            found = netlist.probe_net(regions[conductor], position)
            if found is None:
                raise WireError(f"label {net} at {position} in cell {cell_name} lands on no {conductor} shape")
            probed[net].append(found)

    # merged area over width
    traced = {pair: regions[name] for name, pair in CONDUCTORS.items()}
    lengths = {}
    for net, found in probed.items():
        total = 0.0
        for name, (number, datatype, width_nm) in layers.items():
            layer = traced.get((number, datatype))
            if layer is None:
                raise WireError(f"{name} ({number}/{datatype}) is not a traced metal layer")
            shapes = kdb.Region()
            for piece in found:
                shapes += netlist.shapes_of_net(piece, layer, True)
            total += shapes.merged().area() * layout.dbu ** 2 / (width_nm / 1000)
        lengths[net] = total
    return lengths


def mismatch(lengths, plus, minus):
    """Length difference of two nets as a fraction of the longer one."""
    a, b = lengths[plus], lengths[minus]
    for net, length in ((plus, a), (minus, b)):
        if length <= 0:
            raise WireError(f"net {net} has no wire length")
    return abs(a - b) / max(a, b)
