import re

import klayout.db as kdb
import pytest

from badger_sizer import design, layout, rings
from conftest import built

PAIRS = {"cap_array_c1": ("x_p", "x_n"), "cap_array_c2": ("out_p", "out_n")}


def units_by_net(path):
    drawing = rings.read_layout(path)
    cell = rings.pick_cell(drawing, path, None)
    drawing.flatten(cell.cell_index(), -1, True)
    return drawing.dbu, rings.extract_units(drawing, cell, "vss")


def centroid(units, net, dbu):
    chosen = [unit for unit in units if unit.top == net]
    return (sum(unit.x for unit in chosen) * dbu / len(chosen),
            sum(unit.y for unit in chosen) * dbu / len(chosen), len(chosen))


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_built_array_keeps_its_ring(cell):
    report = rings.check_layout(built(f"build/layout/{cell}.gds"))
    assert report.passed, report.failures
    assert report.arrays == 1


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_built_centroids_coincide(root, cell):
    plus, minus = PAIRS[cell]
    count = design.load(root / "design/image_filter.toml").units_per_side[cell]
    dbu, units = units_by_net(built(f"build/layout/{cell}.gds"))
    x_plus, y_plus, found_plus = centroid(units, plus, dbu)
    x_minus, y_minus, found_minus = centroid(units, minus, dbu)
    assert found_plus == found_minus == count
    assert abs(x_plus - x_minus) < 0.01 and abs(y_plus - y_minus) < 0.01


def test_odd_counts_build_with_interior_dummies(root, tmp_path):
    text = (root / "design/image_filter.toml").read_text()
    text = re.sub(r"(\[cap_array_c1\]\nunits_per_side = )\d+", r"\g<1>7", text)
    text = re.sub(r"(\[cap_array_c2\]\nunits_per_side = )\d+", r"\g<1>9", text)
    path = tmp_path / "odd.toml"
    path.write_text(text)
    odd = design.load(path)
    assert odd.units_per_side == {"cap_array_c1": 7, "cap_array_c2": 9}

    layout.build(odd, tmp_path / "layout")
    for cell, (plus, minus) in PAIRS.items():
        gds = tmp_path / "layout" / f"{cell}.gds"
        report = rings.check_layout(gds)
        assert report.passed, report.failures
        dbu, units = units_by_net(gds)
        x_plus, y_plus, found_plus = centroid(units, plus, dbu)
        x_minus, y_minus, found_minus = centroid(units, minus, dbu)
        assert found_plus == found_minus == odd.units_per_side[cell]
        assert abs(x_plus - x_minus) < 0.01 and abs(y_plus - y_minus) < 0.01


def test_every_port_is_labelled_on_metal_in_the_top_cell():
    expected = {"cap_array_c1": {"x_p", "x_n", "vss"},
                "cap_array_c2": {"out_p", "out_n", "d_p", "d_n", "vss"}}
    for cell, ports in expected.items():
        drawing = kdb.Layout()
        drawing.read(str(built(f"build/layout/{cell}.gds")))
        top = drawing.top_cell()
        names = set()
        for layer in ((70, 5), (71, 5)):
            index = drawing.find_layer(*layer)
            if index is not None:
                names |= {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
        assert names == ports


def net_totals(path):
    totals = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and len(fields) == 4:
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + float(fields[3]) * 1e15
    return totals


@pytest.mark.parametrize("cell, pairs", [
    ("cap_array_c1", [("x_p", "x_n")]),
    ("cap_array_c2", [("out_p", "out_n"), ("d_p", "d_n")]),
])
def test_extracted_wiring_is_equal_for_both_sides(cell, pairs):
    totals = net_totals(built(f"build/extracted/{cell}.spice"))
    for plus, minus in pairs:
        assert totals[plus] > 10 and totals[minus] > 10
        assert totals[plus] == pytest.approx(totals[minus], rel=0.03), (plus, minus)
