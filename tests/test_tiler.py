import pytest

from badger_sizer import tiler

# the generated 8 x 8 um unit: capm off the plate centre, as the kit's generator draws it
UNIT = tiler.UnitShape(plate=(-4930, -4200, 4930, 4200), cap=(-4730, -4000, 3270, 4000),
                       top=(-1490, -3805, 30, 3805), strip=(4430, -4140, 4910, 4140))
NETS = {"top_p": "x_p", "top_n": "x_n", "bottom_p": "d_p", "bottom_n": "d_n", "ground": "vss"}


@pytest.mark.parametrize("count", [2, 3, 4, 5, 7, 8, 9, 27, 28])
def test_centroids_coincide(count):
    array = tiler.tile("array", count, UNIT, NETS)
    roles = [placed.role for placed in array.units]
    assert roles.count("+") == count and roles.count("-") == count

    plus = tiler.centroid(array, "+", UNIT)
    minus = tiler.centroid(array, "-", UNIT)
    assert abs(plus[0] - minus[0]) < 0.01 and abs(plus[1] - minus[1]) < 0.01


def test_centroid_tells_apart_a_lopsided_pattern():
    array = tiler.place("array", 8, UNIT)
    first = next(placed for placed in array.units if placed.role == "+")
    last = [placed for placed in array.units if placed.role == "-"][-1]
    first.role, last.role = "-", "+"
    plus = tiler.centroid(array, "+", UNIT)
    minus = tiler.centroid(array, "-", UNIT)
    assert abs(plus[0] - minus[0]) > 1 or abs(plus[1] - minus[1]) > 1


def test_ring_surrounds_the_pattern():
    grid = tiler.with_ring(tiler.interleave(8))
    assert len(grid) == 6 and all(len(row) == 6 for row in grid)
    for index, row in enumerate(grid):
        assert row[0] == row[-1] == "ring"
        if index in (0, 5):
            assert set(row) == {"ring"}
        else:
            assert "ring" not in row[1:-1]


def test_interior_dummies_only_for_odd_counts():
    for count in (2, 4, 8, 28):
        assert not any("hole" in row for row in tiler.interleave(count))
    for count in (3, 7, 27):
        assert any("hole" in row for row in tiler.interleave(count))


def test_one_unit_per_side_is_refused():
    with pytest.raises(tiler.TilerError, match="common centroid"):
        tiler.interleave(1)


def test_script_stays_on_magic_grid():
    array = tiler.tile("array", 8, UNIT, NETS)
    script = tiler.magic_script(array, "unit")
    assert script.count("getcell unit") == 36
    assert "label x_p" in script and "label vss" in script
    off_grid = tiler.Rect("m3", 0, 0, 1002, 500)
    array.rects.append(off_grid)
    with pytest.raises(tiler.TilerError, match="grid"):
        tiler.magic_script(array, "unit")
