from dataclasses import dataclass, field

from . import design as designs
from . import rows
from . import tiler
from .cell_rows import INTEGRATORS, PlacementError, cmfb_rows, gm_unit_rows, load_rows
from .rows import (BAR, CONTACT, DIFF_SPACE, M1_COLUMN, POLY_CONTACT, TAP, Placed, Row, Sheet, bar, columns_to,
                   gate_contacts, on_grid, place_row, strap_exit, tap_strip, via1_at, via2_at, via3_at)

CELLS = ("gm_unit", "integrator_x", "integrator_out")
STRAP = POLY_CONTACT + CONTACT // 2     # diffusion edge to the centre of a gate strap
GAP1 = 140
EDGE = 600                  # row ends to the tap strips
VIA_HALF = rows.VIA1_PAD // 2
DELTA = 760                 # third-metal pitch of two buses
BUS = 380                   # third-metal buses, as wide as a via2 landing
OUTPUT_CLEARANCE = 600      # outer input bus of an integrator to the output bars of its units


@dataclass
class Cell:
    name: str
    sheet: Sheet
    width: int = 0
    height: int = 0
    pins: dict = field(default_factory=dict)    # net: Box
    order: dict = field(default_factory=dict)   # row name: finger order


# GM_UNIT

def gm_unit(design: designs.Design):
    circuit = design.circuit
    if circuit is None:
        raise PlacementError(f"{design.path}: no transconductors sized yet; run badger-sizer size")
    stack, tails = gm_unit_rows(circuit)
    sheet = Sheet()

    span = max([stack.span()] + [row.span() for row in tails])
    riser_left = TAP + 300
    left = riser_left + 310
    centre = on_grid(left + span // 2)
    strap_down = STRAP + CONTACT // 2 + GAP1 + BAR // 2 + 50   # strap centre to the next bar centre

    # tail rows from the bottom, mirrored in turn so that neighbours share bars
    y = TAP + GAP1 + BAR // 2
    vss_bars, tail_bars, straps = [y], [], []
    placed_tails = []
    for index, row in enumerate(tails):
        x = on_grid(centre - row.span() // 2)
        if index % 2 == 0:
            bottom = y + strap_down + STRAP
            placed = place_row(sheet, row, x, bottom)
            straps.append(gate_contacts(sheet, placed, "vtail", "bottom", reach=(riser_left - CONTACT // 2 - rows.LI_REACH, None)))
            columns_to(sheet, placed, "vss", y)
            y = placed.top + BAR // 2 + GAP1 + 50
            tail_bars.append(y)
            columns_to(sheet, placed, "tail", y)
        else:
            bottom = y + BAR // 2 + GAP1 + 50
            placed = place_row(sheet, row, x, bottom)
            columns_to(sheet, placed, "tail", y)
            straps.append(gate_contacts(sheet, placed, "vtail", "top", reach=(riser_left - CONTACT // 2 - rows.LI_REACH, None)))
            y = placed.top + STRAP + strap_down
            vss_bars.append(y)
            columns_to(sheet, placed, "vss", y)
        placed_tails.append(placed)

    # STACK: pair and cascodes in one diffusion, each cascode node a bare stripe between two gates
    stack_x = on_grid(centre - stack.span() // 2)
    stack_y = y + BAR // 2 + GAP1 + 50 + STRAP + CONTACT // 2 + GAP1 + 50
    placed_stack = place_row(sheet, stack, stack_x, stack_y)
    columns_to(sheet, placed_stack, "tail", y)
    tail_bars.append(y)
    pair_gates = [on_grid((x0 + x1) // 2) for x0, x1, finger in placed_stack.gates if finger.gate == "inp"]
    reach = (min(pair_gates) - CONTACT // 2 - rows.LI_REACH, max(pair_gates) + CONTACT // 2 + rows.LI_REACH)
    strap_a = gate_contacts(sheet, placed_stack, "inp", "top", reach=reach, bar=False)
    strap_b = gate_contacts(sheet, placed_stack, "inn", "bottom", reach=reach, bar=False)
    strap_c = gate_contacts(sheet, placed_stack, "vcasn", "top", bar=False, level=1)
    _dummy_gates(sheet, placed_stack)

    # inputs leave on second metal, equally long: inp from a tail column at the top, inn from the
    # middle drain at the bottom, where neither column runs
    inner = [x for x in placed_stack.columns("tail") if reach[0] < x < reach[1]]
    exit_a = max(inner)
    exit_b = min(placed_stack.columns("outp"), key=lambda x: abs(x - centre))
    strap_exit(sheet, strap_a, exit_a)
    strap_exit(sheet, strap_b, exit_b)
    riser_right = left + span + EDGE // 2
    # the inn pin ends clear of the tail riser, so that an integrator can drop a stub from it
    length = max(exit_a - left, riser_right + BAR // 2 + GAP1 + rows.VIA2_PAD - exit_b)
    line_a = bar(sheet, "m2", exit_a - length, exit_a, (strap_a.y0 + strap_a.y1) // 2, "inp")
    line_b = bar(sheet, "m2", exit_b, exit_b + length, (strap_b.y0 + strap_b.y1) // 2, "inn")

    # The bias lines shield each input bus of an integrator from the one two pitches further out,
    # and the output bars stay clear above the outer bus, which carries another node of the filter.
    vcasn_line = (line_a.y0 + line_a.y1) // 2 + DELTA
    vtail_line = (line_b.y0 + line_b.y1) // 2 - DELTA

    # outputs: outn on the lower bar and outp on the upper, each bar as long as the other and
    # each pin rising from the lower bar's level, so that both are equally long
    outn_bar = vcasn_line + DELTA + BUS // 2 + OUTPUT_CLEARANCE + BAR // 2
    outp_bar = outn_bar + BAR + GAP1 + 50
    top_tap = outp_bar + BAR // 2 + GAP1 + 200
    outn_x, outp_x = placed_stack.columns("outn"), placed_stack.columns("outp")
    columns_to(sheet, placed_stack, "outn", outn_bar, "m2")
    columns_to(sheet, placed_stack, "outp", outp_bar, "m2")
    # outn's columns run on to the upper bar's level, as long as outp's
    for x in outn_x:
        sheet.add("m1", x - M1_COLUMN // 2, outn_bar, x + M1_COLUMN // 2, outp_bar + BAR // 2, "outn")
    length = max(outn_x) - min(outn_x) + EDGE
    pin_n = on_grid(max(outn_x) - length)
    pin_p = on_grid(min(outp_x) + length)
    outputs = {}
    for net, level, start, end, pin in (("outn", outn_bar, pin_n, max(outn_x), pin_n),
                                        ("outp", outp_bar, min(outp_x), pin_p, pin_p)):
        bar(sheet, "m2", start - BAR // 2, end + VIA_HALF, level, net)
        outputs[net] = sheet.add("m2", pin - BAR // 2, outn_bar - BAR // 2, pin + BAR // 2, top_tap + TAP, net)

    # cascode gates: their strap runs out past the outn pin and rises there to the vcasn line
    exit_c = pin_n - BAR - GAP1 - 100
    strap_c = sheet.add("li", exit_c - CONTACT // 2 - rows.LI_REACH, strap_c.y0, strap_c.x1, strap_c.y1, "vcasn")
    strap_exit(sheet, strap_c, exit_c)
    _stub(sheet, exit_c, (strap_c.y0 + strap_c.y1) // 2, vcasn_line, "vcasn")

    width = on_grid(max(left + span + 2 * EDGE + TAP, pin_p + BAR // 2 + EDGE + TAP, line_b.x1 + EDGE + TAP))

    # tail riser on the right, vtail riser on the left
    for level in tail_bars:
        xs = [x for placed in placed_tails + [placed_stack] for x in placed.columns("tail")]
        sheet.add("m1", min(xs) - M1_COLUMN // 2, level - BAR // 2, riser_right + VIA_HALF, level + BAR // 2, "tail")
        via1_at(sheet, riser_right, level, "tail")
    sheet.add("m2", riser_right - BAR // 2, min(tail_bars), riser_right + BAR // 2, max(tail_bars), "tail")
    levels = []
    for strap in straps:
        strap_exit(sheet, strap, riser_left)
        levels.append((strap.y0 + strap.y1) // 2)
    sheet.add("m2", riser_left - BAR // 2, min(levels), riser_left + BAR // 2, max(levels + [vtail_line]), "vtail")
    via2_at(sheet, riser_left, vtail_line, "vtail")

    # vss bars reach the left and right tap strips
    for level in vss_bars:
        sheet.add("m1", TAP, level - BAR // 2, width - TAP, level + BAR // 2, "vss")

    # substrate taps around the cell
    height = top_tap + TAP
    bottom_tap = tap_strip(sheet, "p", 0, width, 0, "vss")
    tap_strip(sheet, "p", 0, width, top_tap, "vss")
    for x in (0, width - TAP):
        rows.tap_column(sheet, "p", x, 0, height, "vss")

    # lines across the cell for the integrators, on third metal
    pins = {
        "vtail": bar(sheet, "m3", 0, width, vtail_line, "vtail"),
        "vcasn": bar(sheet, "m3", 0, width, vcasn_line, "vcasn"),
    }
    via2_at(sheet, exit_c, vcasn_line, "vcasn")
    pins["inp"] = line_a
    pins["inn"] = line_b
    pins["outn"], pins["outp"] = outputs["outn"], outputs["outp"]
    pins["vss"] = bottom_tap
    cell = Cell("gm_unit", sheet, width, height, pins,
                {"pair": [name if name == "dummy" else name[:2] for name in stack.order()
                          if name == "dummy" or name[:2] in ("M1", "M2")],
                 "stack": stack.order(), "tail": [row.order() for row in tails]})
    return cell


def _dummy_gates(sheet, placed):
    """Each dummy's gate joins its outer stripe through a poly contact below the row."""
    half = CONTACT // 2
    for x0, x1, finger in placed.gates:
        if finger.device != "dummy":
            continue
        centre = on_grid((x0 + x1) // 2)
        outer = placed.stripes[0][0] if centre < _middle(placed) else placed.stripes[-1][0]
        sheet.add("poly", x0, placed.y - rows.ENDCAP, x1, placed.y - rows.PAD_FAR, "tail")
        sheet.add("poly", centre - 165, placed.y - rows.PAD_NEAR, centre + 165, placed.y - rows.PAD_FAR, "tail")
        sheet.add("pc", centre - half, placed.y - POLY_CONTACT - CONTACT, centre + half, placed.y - POLY_CONTACT, "tail")
        sheet.add("li", min(outer, centre - rows.LI_REACH) - half, placed.y - POLY_CONTACT - CONTACT,
                  max(outer, centre + rows.LI_REACH) + half, placed.y - POLY_CONTACT, "tail")
        sheet.add("li", outer - half, placed.y - POLY_CONTACT - CONTACT, outer + half, placed.y, "tail")


def _middle(placed):
    xs = [x for x, _ in placed.stripes]
    return (min(xs) + max(xs)) // 2


# MAGIC

def magic_script(cell: Cell, labels):
    return tiler.script(cell.name, cell.sheet.instances, cell.sheet.boxes, labels)


# INTEGRATORS

BUS_GAP = 700               # unit top to the lower output bus
LOAD_MARGIN = 1000          # load rows to the cell's left edge and to the CMFB
CAP_GAP = 3000              # between the capacitor plates
UNIT_GAP = 300              # between gm_unit instances, whose tap contacts may not meet across cells


@dataclass(frozen=True)
class Capacitor:
    name: str       # the netlist's
    cell: str       # generated MiM cell
    shape: object   # tiler.UnitShape about the cell origin
    top: str        # net of the top plate
    bottom: str


def _single(row: Row, island):
    return Row(row.kind, row.length, row.width, (island,))


def _place_islands(sheet, row: Row, centres, y):
    """Each island of a row centred on its own x."""
    placed = None
    for island, centre in zip(row.islands, centres):
        one = place_row(sheet, _single(row, island), on_grid(centre - _single(row, island).span() // 2), y)
        if placed is None:
            placed = one
        else:
            placed.stripes += one.stripes
            placed.gates += one.gates
    placed.row = row
    return placed


def _island_centres(row: Row, x):
    centres, cursor = [], x
    for island in row.islands:
        span = _single(row, island).span()
        centres.append(on_grid(cursor + span // 2))
        cursor += span + DIFF_SPACE
    return centres


def _stub(sheet, x, y0, y1, net, layer="m2"):
    return sheet.add(layer, x - BAR // 2, y0, x + BAR // 2, y1, net)


def _comb(sheet, placed: Placed, net, y, centre, span):
    """First-metal columns of one net within an island span, joined by a first-metal bar at y."""
    low, high = columns_to(sheet, placed, net, y, within=(centre - span // 2, centre + span // 2))
    return bar(sheet, "m1", low - M1_COLUMN // 2, high + M1_COLUMN // 2, y, net)


def _clear_of(x, taken, space=BAR + GAP1 + rows.GRID * 8):
    while any(abs(x - other) < space for other in taken):
        x += rows.GRID * 20
    return x


def integrator(design: designs.Design, name, unit: Cell, capacitors):
    """integrator_x or integrator_out: gm_unit row, matched buses, loads in an n-well, CMFB and capacitors."""
    circuit = design.circuit
    node, _, transconductors = INTEGRATORS[name]
    (first, first_in, first_out), (second, second_in, second_out) = transconductors
    sheet = Sheet()
    pins = {}
    plus, minus = f"{node}_p", f"{node}_n"

    # GM_UNIT ROW: the second transconductor split about the first
    counts = circuit.integrators
    left_count = counts[second] // 2
    order = [second] * left_count + [first] * counts[first] + [second] * (counts[second] - left_count)
    pitch = unit.width + UNIT_GAP
    placements, seen = [], {first: 0, second: 0}
    for index, gm in enumerate(order):
        sheet.instances.append(("gm_unit", f"xg{gm[2]}_{seen[gm]}", index * pitch, 0))
        seen[gm] += 1
        placements.append((gm, index * pitch))
    units_right = len(order) * pitch - UNIT_GAP
    unit_top = unit.height

    # INPUT BUSES: the first transconductor's on the pin levels, the second's two pitches further out,
    # past the unit's vcasn and vtail lines
    inp, inn = unit.pins["inp"], unit.pins["inn"]
    y_inp, y_inn = (inp.y0 + inp.y1) // 2, (inn.y0 + inn.y1) // 2
    inputs = {}
    for gm, x in placements:
        nets = (first_in if gm == first else second_in).split()
        offset = 0 if gm == first else 2 * DELTA
        x_plus, x_minus = x + inp.x0 + rows.VIA2_PAD // 2, x + inn.x1 - rows.VIA2_PAD // 2
        if offset:
            _stub(sheet, x_plus, y_inp, y_inp + offset, nets[0])
            _stub(sheet, x_minus, y_inn - offset, y_inn, nets[1])
        via2_at(sheet, x_plus, y_inp + offset, nets[0])
        via2_at(sheet, x_minus, y_inn - offset, nets[1])
        inputs.setdefault(nets[0], (y_inp + offset, []))[1].append(x_plus)
        inputs.setdefault(nets[1], (y_inn - offset, []))[1].append(x_minus)

    # OUTPUT BUSES: every stub runs past both, so that the + and - stubs are equally long
    y_low = unit_top + BUS_GAP + BAR // 2
    y_high = y_low + DELTA
    stub_top = y_high + rows.VIA2_PAD // 2
    outputs = {plus: [], minus: []}
    for gm, x in placements:
        for pin, net in zip(("outp", "outn"), (first_out if gm == first else second_out).split()):
            box = unit.pins[pin]
            centre = x + (box.x0 + box.x1) // 2
            _stub(sheet, centre, unit_top - rows.VIA1_PAD, stub_top, net)
            via2_at(sheet, centre, y_low if net == plus else y_high, net)
            outputs[net].append(centre)

    # LOADS: cascodes over sources, one island of each above the other
    cascode, source = load_rows(circuit, name)
    load_left = TAP + LOAD_MARGIN
    centres = _island_centres(cascode, load_left)
    load_right = load_left + cascode.span()
    spans = [max(_single(cascode, one).span(), _single(source, other).span())
             for one, other in zip(cascode.islands, source.islands)]
    x_bar = stub_top + GAP1 + BAR + 200
    cascode_y = x_bar + BAR // 2 + GAP1 + STRAP + CONTACT // 2 + GAP1 + 200
    placed_cascode = _place_islands(sheet, cascode, centres, cascode_y)
    strap_cascode = gate_contacts(sheet, placed_cascode, "vcasp", "bottom", reach=(load_left - 700, None))
    pins["vcasp"] = strap_exit(sheet, strap_cascode, load_left - 700 + CONTACT // 2 + rows.LI_REACH)
    drains = {plus: [], minus: []}
    columns = _cap_columns(capacitors, load_left, load_right)
    taken = [value for values in outputs.values() for value in values]
    taken += [x for _, _, top_x, strip_x in columns for x in (top_x, strip_x)]
    for island, centre, span in zip(cascode.islands, centres, spans):
        net = island.nets[1]
        _comb(sheet, placed_cascode, net, x_bar, centre, span)
        x = _clear_of(centre, taken)
        via1_at(sheet, x, x_bar, net)
        _stub(sheet, x, y_low - rows.VIA2_PAD // 2, x_bar, net)
        via2_at(sheet, x, y_low if net == plus else y_high, net)
        drains[net].append(x)
    source_bar = placed_cascode.top + BAR // 2 + GAP1 + 200
    for island, centre, span in zip(cascode.islands, centres, spans):
        _comb(sheet, placed_cascode, island.nets[0], source_bar, centre, span)
    source_y = source_bar + BAR // 2 + GAP1 + 200
    placed_source = _place_islands(sheet, source, centres, source_y)
    combs = [_comb(sheet, placed_source, island.nets[1], source_bar, centre, span)
             for island, centre, span in zip(source.islands, centres, spans)]
    # the inner pair of blocks share one bar, and the outer pair join over it on second metal
    bar(sheet, "m1", combs[1].x0, combs[2].x1, source_bar, combs[1].net)
    for comb in (combs[0], combs[3]):
        via1_at(sheet, on_grid((comb.x0 + comb.x1) // 2), source_bar, comb.net)
    bar(sheet, "m2", on_grid((combs[0].x0 + combs[0].x1) // 2) - VIA_HALF, on_grid((combs[3].x0 + combs[3].x1) // 2) + VIA_HALF,
        source_bar, combs[0].net)
    control_x = load_right + 700
    strap_source = gate_contacts(sheet, placed_source, "control", "top", reach=(None, control_x + 300))
    y_control = (strap_source.y0 + strap_source.y1) // 2
    vdd_y = placed_source.top + STRAP + CONTACT // 2 + GAP1 + 400
    columns_to(sheet, placed_source, "vdd", vdd_y + TAP // 2)

    # output buses, both over the same span
    taps = outputs[plus] + outputs[minus] + drains[plus] + drains[minus]
    bus_span = (min(taps) - rows.VIA2_PAD // 2, max(taps) + rows.VIA2_PAD // 2)

    # CMFB beside the loads
    cmfb_left = max(units_right, control_x + 1500)
    cmfb, cmfb_pins, cmfb_right = _cmfb(sheet, circuit.cmfb, cmfb_left, source_y, y_control, vdd_y, name)
    pins.update(cmfb_pins)

    # control line over the source row, from the load gates to the CMFB
    strap_exit(sheet, strap_source, control_x)
    bar(sheet, "m2", load_left, cmfb["control_x"] + BAR // 2, y_control, "control")
    width = cmfb_right + TAP

    # taps and n-well
    pins["vss"] = tap_strip(sheet, "p", units_right + UNIT_GAP, width, 0, "vss")
    pins["vdd"] = tap_strip(sheet, "n", TAP, width - TAP, vdd_y, "vdd")
    pdiff = [box for box in sheet.boxes if box.layer == "pdiff"]
    sheet.add("nwell", TAP - rows.WELL_ENCLOSURE, min(box.y0 for box in pdiff) - 400,
              width - TAP + rows.WELL_ENCLOSURE, vdd_y + TAP + rows.WELL_ENCLOSURE)

    # CAPACITORS in a row above the well, each + one at the same height as its - twin
    caps_y = vdd_y + TAP + rows.WELL_ENCLOSURE + 2500
    drops = {}
    for cap, x, top_x, strip_x in columns:
        y = on_grid(caps_y - cap.shape.plate[1])
        sheet.instances.append((cap.cell, cap.name.lower(), x, y))
        drops.setdefault(cap.top, []).append((top_x, y + cap.shape.top[1]))
        drops.setdefault(cap.bottom, []).append((strip_x, y + cap.shape.strip[1]))
    for net, places in drops.items():
        if net in (plus, minus):
            level, bottom = (y_low if net == plus else y_high), y_low - rows.VIA3_PAD // 2
        elif net == "control":
            level = bottom = y_control
            bottom -= rows.VIA3_PAD // 2
        else:
            level = inputs[net][0]
            bottom = min(inputs[other][0] for other in inputs if other.split("_")[0] == net.split("_")[0]) - rows.VIA3_PAD // 2
        for x, top in places:
            _stub(sheet, x, bottom, top, net, "m4")
            via3_at(sheet, x, level, net)
            if net in (plus, minus):
                bus_span = (min(bus_span[0], x - rows.VIA3_PAD // 2), max(bus_span[1], x + rows.VIA3_PAD // 2))
            elif net != "control":
                inputs[net][1].append(x)
            if net == "control":
                via2_at(sheet, x, level, net)

    for net, level in ((plus, y_low), (minus, y_high)):
        pins[net] = bar(sheet, "m3", *bus_span, level, net, BUS)
    _input_buses(sheet, inputs, pins)

    # supplies and biases of the units, joined across the gaps and labelled in this cell
    for net in ("vtail", "vcasn", "vss"):
        box = unit.pins[net]
        for index in range(1, len(order)):
            sheet.add(box.layer, index * pitch - UNIT_GAP - 200, box.y0, index * pitch + 200, box.y1, net)
        if net != "vss":
            pins[net] = sheet.add(box.layer, 0, box.y0, 2000, box.y1, net)
    sheet.add("m1", units_right - 200, 0, units_right + UNIT_GAP, TAP, "vss")
    height = max([box.y1 for box in sheet.boxes] + [caps_y + cap.shape.plate[3] - cap.shape.plate[1] for cap in capacitors])
    return Cell(name, sheet, width, height, pins,
                {"order": order, "cascode": cascode.order(), "source": source.order()})


def _cap_columns(capacitors, left, right):
    """Each capacitor's origin and the x of its top-plate and bottom-plate drops, the row centred over the loads."""
    found = []
    cursor = on_grid((left + right) // 2 - sum(cap.shape.plate[2] - cap.shape.plate[0] + CAP_GAP for cap in capacitors) // 2)
    for cap in capacitors:
        plate, top, strip = cap.shape.plate, cap.shape.top, cap.shape.strip
        x = cursor - plate[0]
        found.append((cap, x, on_grid(x + (top[0] + top[2]) // 2), on_grid(x + (strip[0] + strip[2]) // 2)))
        cursor += plate[2] - plate[0] + CAP_GAP
    return found


def _input_buses(sheet, inputs, pins):
    """Each differential pair of input buses over the same length."""
    by_pair = {}
    for net, (level, xs) in inputs.items():
        by_pair.setdefault(net.rsplit("_", 1)[0], {})[net] = (level, xs)
    for pair in by_pair.values():
        low = min(min(xs) for _, xs in pair.values()) - rows.VIA3_PAD // 2
        high = max(max(xs) for _, xs in pair.values()) + rows.VIA3_PAD // 2
        for net, (level, _) in pair.items():
            pins[net] = bar(sheet, "m3", low, high, level, net, BUS)


def _cmfb(sheet, cmfb, x, source_y, y_control, vdd_y, cell):
    """Sense pairs and tails at the bottom, the PMOS mirror in the load's band, joined by second-metal risers."""
    sense, tail, mirror = cmfb_rows(cmfb, cell)
    pins = {}
    left = x + 1200
    width = max(sense.span(), tail.span(), mirror.span())
    centre = on_grid(left + width // 2)

    # tails over the substrate taps, gates below
    tail_y = TAP + GAP1 + STRAP + CONTACT // 2 + GAP1 + 200
    sense_centres = _island_centres(sense, on_grid(centre - sense.span() // 2))
    pair_centres = [on_grid((sense_centres[0] + sense_centres[1]) // 2), on_grid((sense_centres[2] + sense_centres[3]) // 2)]
    placed_tail = _place_islands(sheet, tail, pair_centres, tail_y)
    strap = gate_contacts(sheet, placed_tail, "vcmfb", "bottom", reach=(left - 900, None))
    pins["vcmfb"] = strap_exit(sheet, strap, left - 900 + CONTACT // 2 + rows.LI_REACH)
    columns_to(sheet, placed_tail, "vss", TAP // 2)
    sources = placed_tail.top + BAR // 2 + GAP1 + 200
    sense_y = sources + BAR // 2 + GAP1 + STRAP + CONTACT // 2 + GAP1 + 200
    placed_sense = _place_islands(sheet, sense, sense_centres, sense_y)
    for net, centre_x in (("sp", pair_centres[0]), ("sn", pair_centres[1])):
        span = sense_centres[1] - sense_centres[0] + _single(sense, sense.islands[0]).span()
        _comb(sheet, placed_tail, net, sources, centre_x, span)
        _comb(sheet, placed_sense, net, sources, centre_x, span)

    # sense gates below, vcm above
    strap_p = gate_contacts(sheet, placed_sense, "sense_p", "bottom", reach=(left - 900, None), bar=False)
    strap_n = gate_contacts(sheet, placed_sense, "sense_n", "bottom", reach=(None, left + width + 900), bar=False)
    pins["sense_p"] = strap_exit(sheet, strap_p, left - 900 + CONTACT // 2 + rows.LI_REACH)
    pins["sense_n"] = strap_exit(sheet, strap_n, left + width + 900 - CONTACT // 2 - rows.LI_REACH)
    strap_vcm = gate_contacts(sheet, placed_sense, "vcm", "top", bar=False)
    gap_x = on_grid((sense_centres[1] + sense_centres[2]) // 2)
    pins["vcm"] = strap_exit(sheet, strap_vcm, gap_x)

    # mirror on second metal, control on a first-metal bar above it
    mirror_bar = placed_sense.top + STRAP + CONTACT // 2 + GAP1 + 200 + BAR // 2
    control_bar = mirror_bar + BAR + GAP1 + 200
    columns_to(sheet, placed_sense, "mirror", mirror_bar, "m2")
    columns_to(sheet, placed_sense, "control", control_bar)

    # PMOS mirror in the load's band, its gate joined to its drain
    placed_mirror = _place_islands(sheet, mirror, _island_centres(mirror, on_grid(centre - mirror.span() // 2)), source_y)
    gate = gate_contacts(sheet, placed_mirror, "mirror", "top")
    columns_to(sheet, placed_mirror, "vdd", vdd_y + TAP // 2)
    (drain_m,) = placed_mirror.columns("mirror")[:1]
    (drain_c,) = placed_mirror.columns("control")[:1]
    level = placed_mirror.y - BAR // 2 - GAP1 - 200
    for net in ("mirror", "control"):
        columns_to(sheet, placed_mirror, net, level, "m2")
    strap_exit(sheet, gate, drain_m, via1=False)
    sheet.add("m1", drain_m - M1_COLUMN // 2, placed_mirror.top, drain_m + M1_COLUMN // 2, y_control, "mirror")

    # risers, the bars stretched under them
    xs = placed_sense.columns("mirror") + [drain_m]
    bar(sheet, "m2", min(xs) - VIA_HALF, max(xs) + VIA_HALF, mirror_bar, "mirror")
    xs = placed_sense.columns("control") + [drain_c]
    bar(sheet, "m1", min(xs) - VIA_HALF, max(xs) + VIA_HALF, control_bar, "control")
    _stub(sheet, drain_m, mirror_bar, level, "mirror")
    _stub(sheet, drain_c, control_bar, y_control, "control")
    via1_at(sheet, drain_c, control_bar, "control")
    return {"control_x": drain_c}, pins, left + width + 1200
