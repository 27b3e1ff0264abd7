import random

import klayout.db as kdb
import pytest

from badger_sizer import rings

PITCH = 12000
MET3 = (70, 20)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)


def new_layout() -> tuple[kdb.Layout, kdb.Cell, kdb.Cell]:
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    unit = layout.create_cell("mim_unit")
    unit.shapes(layout.layer(*MET3)).insert(kdb.Box(-4200, -4200, 4200, 4200))
    unit.shapes(layout.layer(*CAPM)).insert(kdb.Box(-4000, -4000, 4000, 4000))
    unit.shapes(layout.layer(*VIA3)).insert(kdb.Box(-1000, -1000, 1000, 1000))
    unit.shapes(layout.layer(*MET4)).insert(kdb.Box(-3000, -3000, 3000, 3000))
    return layout, top, unit


def draw_array(
    layout: kdb.Layout,
    top: kdb.Cell,
    unit: kdb.Cell,
    rows: int,
    columns: int,
    origin: tuple[int, int] = (0, 0),
    missing: frozenset = frozenset(),
    shifts: dict | None = None,
    signal_dummies: frozenset = frozenset(),
    flat: bool = False,
) -> None:
    shifts = shifts or {}
    met3 = top.shapes(layout.layer(*MET3))
    via3 = top.shapes(layout.layer(*VIA3))
    met4 = top.shapes(layout.layer(*MET4))
    met3_labels = top.shapes(layout.layer(*MET3_LABEL))
    met4_labels = top.shapes(layout.layer(*MET4_LABEL))
    left, bottom = origin
    right = left + (columns - 1) * PITCH
    upper = bottom + (rows - 1) * PITCH

    # vss frame around the array
    met3.insert(kdb.Box(left - 7000, bottom - 7000, right + 7000, bottom - 6000))
    met3.insert(kdb.Box(left - 7000, upper + 6000, right + 7000, upper + 7000))
    met3.insert(kdb.Box(left - 7000, bottom - 7000, left - 6000, upper + 7000))
    met3.insert(kdb.Box(right + 6000, bottom - 7000, right + 7000, upper + 7000))
    met3_labels.insert(kdb.Text("vss", kdb.Trans(left - 6500, bottom - 6500)))

    # signal columns
    for column in range(1, columns - 1 if rows > 2 else 1):
        x = left + column * PITCH
        net = "x_p" if column % 2 else "x_n"
        met4.insert(kdb.Box(x - 500, bottom + PITCH, x + 500, upper - PITCH))
        met4_labels.insert(kdb.Text(net, kdb.Trans(x, upper - PITCH)))

    for row in range(rows):
        for column in range(columns):
            site = (row, column)
            if site in missing:
                continue
            shift_x, shift_y = shifts.get(site, (0, 0))
            x = left + column * PITCH + shift_x
            y = bottom + row * PITCH + shift_y
            if flat:
                for layer in layout.layer_indexes():
                    for shape in unit.shapes(layer).each():
                        top.shapes(layer).insert(shape, kdb.Trans(x, y))
            else:
                top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x, y)))

            if 0 < row < rows - 1 and 0 < column < columns - 1:
                continue

            # dummy tie outwards to the frame
            if row == 0:
                direction = (0, -1)
            elif row == rows - 1:
                direction = (0, 1)
            elif column == 0:
                direction = (-1, 0)
            else:
                direction = (1, 0)
            met3.insert(outward_box(x, y, direction, 4200, 6000, 1000))
            if site in signal_dummies:
                met4_labels.insert(kdb.Text("x_p", kdb.Trans(x, y)))
                continue
            via3.insert(outward_box(x, y, direction, 4600, 5400, 400))
            met4.insert(outward_box(x, y, direction, 3000, 5600, 1000))


def outward_box(x: int, y: int, direction: tuple[int, int], near: int, far: int, half_width: int) -> kdb.Box:
    step_x, step_y = direction
    if step_x:
        return kdb.Box(x + step_x * near, y - half_width, x + step_x * far, y + half_width)
    return kdb.Box(x - half_width, y + step_y * near, x + half_width, y + step_y * far)


def write_array(path, rows: int = 5, columns: int = 6, **options) -> str:
    layout, top, unit = new_layout()
    draw_array(layout, top, unit, rows, columns, **options)
    if options.get("flat"):
        layout.delete_cell(unit.cell_index())
    layout.write(str(path))
    return str(path)


def um(x: float, y: float) -> str:
    return f"({x:.3f}, {y:.3f}) um"


@pytest.mark.parametrize("flat", [False, True])
def test_complete_ring_passes(tmp_path, capsys, flat):
    path = write_array(tmp_path / "ring.gds", flat=flat)

    report = rings.check_layout(path)
    assert report.passed, report.failures
    assert (report.arrays, report.units, report.dummies) == (1, 30, 18)

    assert rings.main([path]) == 0
    assert capsys.readouterr().out.strip() == f"{path}: pass (1 arrays, 30 units, 18 dummies)"


def test_missing_dummy_names_its_place(tmp_path, capsys):
    path = write_array(tmp_path / "hole.gds", missing=frozenset({(0, 2)}))

    report = rings.check_layout(path)
    assert not report.passed
    assert report.units == 29
    assert report.failures == [
        f"unit at {um(24, 12)} on net x_n has no unit at the pitch below it (expected at {um(24, 0)})",
        f"the outer ring has no unit at {um(24, 0)}",
    ]

    assert rings.main([path]) == 1
    line = capsys.readouterr().out.strip()
    assert line == f"{path}: FAIL: {report.failures[0]} (and 1 more)"


def test_dummy_on_signal_net_fails(tmp_path):
    path = write_array(tmp_path / "signal_dummy.gds", signal_dummies=frozenset({(0, 3)}))

    report = rings.check_layout(path)
    assert not report.passed
    assert report.dummies == 17
    assert report.failures[0] == f"outer unit at {um(36, 0)} is not a dummy: top plate on x_p, bottom plate on vss"
    assert f"unit at {um(36, 0)} on net x_p has no unit at the pitch below it (expected at {um(36, -12)})" in (
        report.failures
    )


@pytest.mark.parametrize(
    "shift, passed",
    [(0, True), (1, True), (2, False), (100, False)],
)
def test_outer_unit_off_pitch(tmp_path, shift, passed):
    path = write_array(tmp_path / "shifted.gds", shifts={(2, 0): (-shift, 0)})

    report = rings.check_layout(path)
    assert report.passed is passed, report.failures
    if not passed:
        expected = f"unit at {um(12, 24)} on net x_p has no unit at the pitch on its left (expected at {um(0, 24)})"
        assert report.failures[0] == expected


@pytest.mark.parametrize("corner", [(0, 0), (0, 5), (4, 0), (4, 5)])
def test_missing_corner_fails(tmp_path, corner):
    path = write_array(tmp_path / "corner.gds", missing=frozenset({corner}))

    report = rings.check_layout(path)
    row, column = corner
    assert report.failures == [f"the outer ring has no unit at {um(12 * column, 12 * row)}"]


def two_arrays(path, good_first: bool) -> str:
    layout, top, unit = new_layout()
    good = dict(origin=(0, 0))
    bad = dict(origin=(200000, 0), missing=frozenset({(2, 5)}))
    for options in (good, bad) if good_first else (bad, good):
        draw_array(layout, top, unit, 5, 6, **options)
    layout.write(str(path))
    return str(path)


def test_shape_order_does_not_change_verdict(tmp_path):
    forward = rings.check_layout(two_arrays(tmp_path / "forward.gds", good_first=True))
    backward = rings.check_layout(two_arrays(tmp_path / "backward.gds", good_first=False))

    assert not forward.passed and not backward.passed
    assert forward.failures == backward.failures
    assert forward.failures[0] == (
        f"unit at {um(248, 24)} on net x_n has no unit at the pitch on its right (expected at {um(260, 24)})"
    )
    assert (forward.arrays, forward.units) == (backward.arrays, backward.units) == (2, 59)


def test_file_order_does_not_change_verdict(tmp_path, capsys):
    good = write_array(tmp_path / "good.gds")
    bad = write_array(tmp_path / "bad.gds", missing=frozenset({(0, 2)}))

    assert rings.main([good, bad]) == 1
    forward = capsys.readouterr().out.splitlines()
    assert rings.main([bad, good]) == 1
    backward = capsys.readouterr().out.splitlines()

    assert forward == list(reversed(backward))
    assert forward[0].startswith(f"{good}: pass")
    assert forward[1].startswith(f"{bad}: FAIL: ")


def test_missing_file_is_an_error(tmp_path, capsys):
    path = str(tmp_path / "absent.gds")

    with pytest.raises(rings.RingInputError):
        rings.check_layout(path)
    assert rings.main([path]) == 2
    error = capsys.readouterr().err.strip()
    assert error.startswith(f"check-rings: cannot read {path}: ")
    assert "\n" not in error


def test_random_bytes_are_an_error(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(2048))

    with pytest.raises(rings.RingInputError):
        rings.check_layout(path)
    assert rings.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"check-rings: cannot read {path}: ")


@pytest.mark.parametrize("keep", [0.25, 0.5, 0.9])
def test_truncated_gds_is_an_error(tmp_path, capsys, keep):
    whole = write_array(tmp_path / "whole.gds")
    data = (tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: int(len(data) * keep)])

    assert rings.check_layout(whole).passed
    with pytest.raises(rings.RingInputError):
        rings.check_layout(path)
    assert rings.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith(f"check-rings: cannot read {path}: ")


def test_unreadable_file_does_not_hide_others(tmp_path, capsys):
    good = write_array(tmp_path / "good.gds")
    absent = str(tmp_path / "absent.gds")

    assert rings.main([absent, good]) == 2
    captured = capsys.readouterr()
    assert captured.out.strip() == f"{good}: pass (1 arrays, 30 units, 18 dummies)"
    assert absent in captured.err


def test_unknown_ground_makes_dummies_signal(tmp_path, capsys):
    path = write_array(tmp_path / "ring.gds")

    report = rings.check_layout(path, ground="gnd")
    assert not report.passed
    assert report.dummies == 0
    assert report.failures[0] == f"outer unit at {um(0, 0)} is not a dummy: top plate on vss, bottom plate on vss"
    not_dummy = [failure for failure in report.failures if "is not a dummy" in failure]
    assert len(not_dummy) == 18

    assert rings.main([path, "--ground", "gnd"]) == 1
    assert "FAIL" in capsys.readouterr().out
    assert rings.main([path, "--ground", "vss"]) == 0


def test_no_capm_fails(tmp_path):
    layout = kdb.Layout()
    top = layout.create_cell("EMPTY")
    top.shapes(layout.layer(*MET3)).insert(kdb.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "empty.gds")
    layout.write(path)

    report = rings.check_layout(path)
    assert report.failures == ["no MiM unit in cell EMPTY"]
    assert rings.main([path]) == 1


def test_several_top_cells_need_cell_option(tmp_path, capsys):
    layout, top, unit = new_layout()
    draw_array(layout, top, unit, 5, 6)
    layout.create_cell("OTHER")
    path = str(tmp_path / "two_tops.gds")
    layout.write(path)

    with pytest.raises(rings.RingInputError, match="OTHER, TOP"):
        rings.check_layout(path)
    assert rings.main([path]) == 2
    assert path in capsys.readouterr().err
    assert rings.main([path, "--cell", "TOP"]) == 0
    assert rings.main([path, "--cell", "NOPE"]) == 2


def test_array_without_vertical_pitch_fails(tmp_path):
    path = write_array(tmp_path / "row.gds", rows=1, columns=4)

    report = rings.check_layout(path)
    assert report.passed
    assert report.dummies == 4

    layout, top, unit = new_layout()
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(0, 0)))
    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(PITCH, 0)))
    path = str(tmp_path / "pair.gds")
    layout.write(path)

    report = rings.check_layout(path)
    assert report.failures[0].startswith(f"outer unit at {um(0, 0)} is not a dummy: top plate on (unlabelled)")
    assert f"unit at {um(0, 0)} on net (unlabelled) has no unit at the pitch below it (the array has no vertical pitch)" in (
        report.failures
    )


def test_no_arguments_is_a_usage_error():
    with pytest.raises(SystemExit) as raised:
        rings.main([])
    assert raised.value.code == 2


# UNITS OF THE ARRAYS AMONG OTHER MIM CAPACITORS

def plate(width: int, height: int, x: int) -> rings.Unit:
    return rings.Unit(kdb.Box(x, 0, x + width, height), x + width // 2, height // 2, "a", "b", False, False)


@pytest.mark.parametrize("order", [1, -1])
def test_the_most_common_plate_is_the_unit_in_either_order(order):
    units = [plate(8000, 8000, 10000 * index) for index in range(3)] + [plate(5000, 5000, 40000),
                                                                        plate(15000, 15000, 50000)]
    chosen, others = rings.array_units(units[::order])
    assert {(unit.box.width(), unit.box.height()) for unit in chosen} == {(8000, 8000)}
    assert (len(chosen), others) == (3, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_a_tie_of_plate_sizes_goes_to_the_smaller(order):
    units = [plate(8000, 8000, 0), plate(9000, 9000, 20000)]
    chosen, others = rings.array_units(units[::order])
    assert [unit.box.width() for unit in chosen] == [8000]
    assert others == 1


def test_a_single_capacitor_beside_an_array_is_left_out(tmp_path):
    path = write_array(tmp_path / "array.gds")
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    lone = kdb.Box(-60000, -60000, -55000, -55000)
    top.shapes(layout.layer(*rings.CAPM)).insert(lone)
    top.shapes(layout.layer(*rings.MET3)).insert(lone.enlarged(500, 500))
    layout.write(str(tmp_path / "with_lone.gds"))
    report = rings.check_layout(tmp_path / "with_lone.gds")
    assert report.passed, report.failures
    assert report.others == 1
