from . import design as designs
from . import placer
from . import rows
from .cell_rows import PlacementError, bias_groups
from .drive_layout import EDGE, LEFT, SPINE, SPINE_GAP
from .netlist import PORTS
from .placer import Cell
from .rows import (DIFFUSION_FIRST, GATE_FIRST, LATCHUP, PITCH, STRIP_CLEARANCE, TAP, WELL_GAP, Sheet, bar_to_spine,
                   draw_row, on_grid, row_nets, tap_frame)

SPINE_PITCH = SPINE + SPINE_GAP
SPINE_LEAST = 2000          # height of a spine that takes a single bar
TRACK_GAP = 1000            # between two spines on one track


def bias(design: designs.Design):
    """The bias cell: rows of fingers stacked as in the drive, with bars to third-metal spines beside them.

    Returns the cell, whose pins are the spines of its ports, and the spines of the inner nets, whose labels
    keep their names through extraction."""
    circuit = design.circuit
    if circuit is None or circuit.bias_cell is None:
        raise PlacementError(f"{design.path}: no bias cell sized yet; run badger-sizer size")
    groups = bias_groups(circuit)
    sheet = Sheet()
    span = max(row.span() for group in groups.values() for row in group)
    column_left = LEFT
    right = column_left + TAP + EDGE + span
    column_right = right + EDGE

    # NMOS rows over the substrate strips, PMOS rows in the n-well, from the bottom
    bars, order, strips = [], {}, []
    level = TAP // 2
    strips.append(("p", level))
    for device, kind in (("nfet", "p"), ("pfet", "n")):
        if kind == "n":
            well_bottom = level + TAP // 2 + WELL_GAP
            level = well_bottom + rows.WELL_ENCLOSURE + TAP // 2
            strips.append(("n", level))
        for name, row in ((name, row) for name, group in groups.items() for row in group if row.kind == device):
            gates, diffusion = row_nets(row)
            y = level + PITCH + DIFFUSION_FIRST + (len(diffusion) - 1) * PITCH
            top = y + row.width + GATE_FIRST + (len(gates) - 1) * PITCH + PITCH
            if top - strips[-1][1] > LATCHUP:
                level += PITCH + STRIP_CLEARANCE
                strips.append((kind, level))
                y += PITCH + STRIP_CLEARANCE
            _, drawn, level, _ = draw_row(sheet, row, right - row.span(), y, gates, diffusion)
            bars += drawn
            order.setdefault(name, []).append(row.order())
        level += PITCH + STRIP_CLEARANCE
        strips.append((kind, level))
    well_top = level + TAP // 2 + rows.WELL_ENCLOSURE
    bars += tap_frame(sheet, strips, column_left, column_right, (well_bottom, well_top))

    # SPINES: nets whose bars lie far enough apart share a track, in the order of their lowest bar
    reach = {}
    for net, _, y, _ in bars:
        reach.setdefault(net, []).append(y)
    spans = {}
    for net, levels in reach.items():
        low = min(levels) - SPINE // 2
        spans[net] = (low, max(max(levels) + SPINE // 2, low + SPINE_LEAST))
    tracks, spines = [], {}
    for net in sorted(spans, key=lambda net: spans[net][0]):
        index = next((index for index, high in enumerate(tracks) if high + TRACK_GAP <= spans[net][0]), len(tracks))
        if index == len(tracks):
            tracks.append(0)
        tracks[index] = spans[net][1]
        spines[net] = on_grid(column_right + TAP + 1000 + SPINE // 2 + index * SPINE_PITCH)
    for net, layer, y, start in bars:
        bar_to_spine(sheet, layer, start, spines[net], y, spines[net], net)
    pins, names = {}, {}
    for net, x in spines.items():
        box = sheet.add("m3", x - SPINE // 2, spans[net][0], x + SPINE // 2, spans[net][1], net)
        (pins if net in PORTS["bias"] else names)[net] = box

    width = max(box.x1 for box in sheet.boxes)
    height = max(box.y1 for box in sheet.boxes)
    return Cell("bias", sheet, width, height, pins, order), names


def magic_script(cell: Cell, names):
    """The placer's script, with each inner net labelled on its spine as a name and not as a port."""
    def um(value):
        return f"{value / 1000:.3f}um"

    lines = []
    for net, box in names.items():
        lines += [f"box {um(box.x0)} {um(box.y0)} {um(box.x1)} {um(box.y1)}", f"label {net} c {box.layer}"]
    text = placer.magic_script(cell, list(cell.pins.items()))
    return text.replace("select top cell\n", "\n".join(lines + ["select top cell"]) + "\n", 1)
