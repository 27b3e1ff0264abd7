import os
import re

import pytest

from badger_sizer import bench, design, kit, netlist, wires
from conftest import ROOT, built
from test_benches import BENCHES, setting, write_header

LAYERS = {"met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4"}


def tech_coefficients():
    """Area, fringe and sidewall capacitance of each metal from the kit's Magic technology, in aF."""
    text = (kit.magicrc().parent / "sky130A.tech").read_text()
    found = {}
    for layer, types in LAYERS.items():
        area = re.search(rf"^\s*defaultareacap\s+{types}\s+metal\d\s+([\d.]+)", text, re.MULTILINE)
        fringe = re.search(rf"^\s*defaultperimeter\s+{types}\s+metal\d\s+([\d.]+)", text, re.MULTILINE)
        side = re.search(rf"^\s*defaultsidewall\s+{types}\s+metal\d\s+([\d.]+)\s+([\d.]+)", text, re.MULTILINE)
        assert area and fringe and side, f"no extraction coefficients for {layer} in the technology file"
        found[layer] = (float(area.group(1)), float(fringe.group(1)), float(side.group(1)), float(side.group(2)))
    return found


def wiring_estimate_ff(gds):
    """Hand estimate of the wiring on one side of node X in integrator_x, as the integrator bench drives it.

    Every metal shape of x_p and of the CMFB input joined to it counts its area and its outline
    towards the substrate. The two output buses run side by side, and in antiphase their
    coupling counts twice over, in place of the fringe of the edge that faces the other bus.
    """
    coefficients = tech_coefficients()
    layout, cell = wires.read_cell(gds, "integrator_x")
    traced, regions = wires.trace(layout, cell)
    labels = {text: (conductor, position) for text, conductor, position in wires.labels_of(layout, cell)}

    def net(name):
        conductor, position = labels[name]
        return traced.probe_net(regions[conductor], position)

    total = 0.0
    for name in ("x_p", "sense_p"):
        for layer, (area, fringe, _, _) in coefficients.items():
            shapes = traced.shapes_of_net(net(name), regions[layer], True).merged()
            total += shapes.area() * layout.dbu ** 2 * area + shapes.perimeter() * layout.dbu * fringe

    # the bus pair: the widest third-metal shape of each side
    buses = []
    for name in ("x_p", "x_n"):
        shapes = traced.shapes_of_net(net(name), regions["met3"], True).merged()
        buses.append(max((polygon.bbox() for polygon in shapes.each()), key=lambda box: box.width()))
    plus, minus = buses
    facing = (min(plus.right, minus.right) - max(plus.left, minus.left)) * layout.dbu
    spacing = (max(plus.bottom, minus.bottom) - min(plus.top, minus.top)) * layout.dbu
    assert facing > 50 and 0 < spacing < 2
    _, fringe, side, offset = coefficients["met3"]
    total += facing * (2 * side / (spacing + offset) - fringe)
    return total / 1000


def cells_text(transconductors):
    arrays = [built(f"build/extracted/{name}.spice").read_text() for name in design.ARRAYS]
    return "\n".join([*transconductors, *arrays])


def node_x_ff(loaded, folder, transconductors):
    folder.mkdir()
    write_header(folder / "header.spice")
    (folder / "cells.spice").write_text(cells_text(transconductors))
    figures, _ = bench.run("integrator", loaded, setting(folder), BENCHES)
    return figures["cx_ff"]


def test_extracted_node_x_against_schematic_and_hand_wiring(tmp_path):
    loaded = design.load(ROOT / "design/image_filter.toml")
    drawn = [netlist.WRITERS[name](loaded) for name in netlist.CELLS]
    extracted = [built(f"build/extracted/{name}.spice").read_text() for name in netlist.CELLS]
    schematic_ff = node_x_ff(loaded, tmp_path / "schematic", drawn)
    extracted_ff = node_x_ff(loaded, tmp_path / "extracted", extracted)
    estimate_ff = wiring_estimate_ff(built("build/layout/integrator_x.gds"))
    print(f"node X at tt 27 C: schematic {schematic_ff:.1f} fF, extracted {extracted_ff:.1f} fF, "
          f"hand wiring {estimate_ff:.1f} fF")
    assert 10 < estimate_ff < 200
    # a factor of 2 either way on the wiring falls outside
    assert 0.67 * estimate_ff < extracted_ff - schematic_ff < 1.5 * estimate_ff


def test_hand_estimate_sees_the_bus_coupling():
    coefficients = tech_coefficients()
    _, fringe, side, offset = coefficients["met3"]
    # 100 um of two buses 0.38 um apart couple about ten times more than they fringe on that edge
    assert 100 * 2 * side / (0.38 + offset) > 3 * 100 * fringe


# BALANCE OF THE EXTRACTED NODES

def wiring_ff(cell, nets):
    """Capacitance that Magic's extraction hangs on each net of a cell, summed over its capacitors, fF."""
    from badger_sizer import extracted

    found = dict.fromkeys(nets, 0.0)
    for line in extracted._lines(built(f"build/extracted/{cell}.spice").read_text()):
        words = line.split()
        if words[0][0].upper() == "C":
            for net in nets:
                if net in words[1:3]:
                    found[net] += extracted._value(words[3], words[0]) * 1e15
    return found


BALANCE = 0.05      # a differential node's two sides, against the larger


@pytest.mark.parametrize("cell, plus, minus", [
    ("integrator_x", "x_p", "x_n"), ("integrator_x", "d_p", "d_n"),
    pytest.param("integrator_x", "out_p", "out_n", marks=pytest.mark.xfail(
        strict=True, reason="listed miss in tests/misses.md: the gm2 input buses of integrator_x")),
    ("integrator_out", "out_p", "out_n"), ("integrator_out", "x_p", "x_n")])
def test_differential_nodes_carry_equal_wiring(cell, plus, minus):
    found = wiring_ff(cell, (plus, minus))
    print(cell, found)
    assert found[plus] > 0 and found[minus] > 0
    assert abs(found[plus] - found[minus]) <= BALANCE * max(found.values())
