from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import pytest

from badger_sizer import pictures
from badger_sizer.pictures import PictureError, draw

WHITE = 0xffffffff


def tiny_gds(folder, width_um=10.0, height_um=4.0, plate="child"):
    """a top cell of met1 rectangles and a met2 plate placed in a child cell, in the top cell or nowhere"""
    layout = db.Layout()
    layout.dbu = 0.001
    met1 = layout.layer(68, 20)
    met2 = layout.layer(69, 20)
    top = layout.create_cell("block")

    top.shapes(met1).insert(db.DBox(0, 0, width_um, 0.5))
    top.shapes(met1).insert(db.DBox(0, height_um - 0.5, width_um, height_um))
    top.shapes(met1).insert(db.DBox(0, 0, 0.5, height_um))
    if plate == "top":
        top.shapes(met2).insert(db.DBox(1, 1, width_um - 1, height_um - 1))
    elif plate == "child":
        child = layout.create_cell("plate")
        child.shapes(met2).insert(db.DBox(0, 0, width_um - 2, height_um - 2))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(1, 1))))

    path = folder / f"tiny_{plate}.gds"
    layout.write(str(path))
    return path


def colours(png, left=0, top=0, width=None, height=None):
    """distinct pixel values of png, or of the window given in pixels"""
    picture = lay.PixelBuffer.read_png(str(png))
    width = picture.width() - left if width is None else width
    height = picture.height() - top if height is None else height
    return {picture.pixel(x, y) for y in range(top, top + height) for x in range(left, left + width)}


# PICTURE

@pytest.mark.parametrize("width_px", [400, 333])
def test_picture_has_the_width_and_the_aspect_of_the_cell(tmp_path, width_px):
    png = tmp_path / "block.png"
    draw(tiny_gds(tmp_path), "block", png, width_px)

    picture = lay.PixelBuffer.read_png(str(png))
    assert picture.width() == width_px
    assert abs(picture.height() - width_px * 4.0 / 10.0) <= 1
    assert len(colours(png)) > 2


def test_child_cells_are_drawn_as_if_flat(tmp_path):
    # a cell left unexpanded is drawn as a frame with its name in place of its shapes
    pictures_of = {}
    for plate in ("child", "top", None):
        pictures_of[plate] = tmp_path / f"{plate}.png"
        draw(tiny_gds(tmp_path, plate=plate), "block", pictures_of[plate], 400)

    assert pictures_of["child"].read_bytes() == pictures_of["top"].read_bytes()
    assert pictures_of["top"].read_bytes() != pictures_of[None].read_bytes()


def test_fallback_colours_without_a_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert pictures.layer_properties() is None

    png = tmp_path / "block.png"
    draw(tiny_gds(tmp_path), "block", png, 400)
    assert len(colours(png)) > 2
    assert colours(png, 190, 70, 20, 20) - {WHITE}


def test_tall_cell_is_held_to_the_height_limit(tmp_path):
    png = tmp_path / "tall.png"
    draw(tiny_gds(tmp_path, width_um=2.0, height_um=10.0), "block", png, 400)

    picture = lay.PixelBuffer.read_png(str(png))
    assert (picture.width(), picture.height()) == (400, pictures.MAX_HEIGHT_PX)


def test_same_bytes_from_run_to_run(tmp_path):
    gds = tiny_gds(tmp_path)
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    draw(gds, "block", first)
    draw(gds, "block", second)
    assert first.read_bytes() == second.read_bytes()


# ERRORS

def test_missing_gds_is_named(tmp_path):
    missing = tmp_path / "absent.gds"
    with pytest.raises(PictureError, match="absent.gds"):
        draw(missing, "block", tmp_path / "block.png")


def test_missing_cell_is_named(tmp_path):
    with pytest.raises(PictureError, match="no cell nowhere"):
        draw(tiny_gds(tmp_path), "nowhere", tmp_path / "block.png")
    assert not (tmp_path / "block.png").exists()


# COMMAND LINE

def test_main_is_silent_on_success(tmp_path, capsys):
    png = tmp_path / "block.png"
    assert pictures.main([str(tiny_gds(tmp_path)), "block", str(png)]) == 0
    assert capsys.readouterr() == ("", "")
    assert png.is_file()


@pytest.mark.parametrize("gds_name, cell", [("absent.gds", "block"), ("tiny_child.gds", "nowhere")])
def test_main_fails_in_one_line(tmp_path, capsys, gds_name, cell):
    tiny_gds(tmp_path)
    assert pictures.main([str(tmp_path / gds_name), cell, str(tmp_path / "block.png")]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert len(output.err.strip().splitlines()) == 1
    assert (gds_name if cell == "block" else cell) in output.err


# MANUAL LOOK

def test_gm_unit_picture(root):
    # written for viewing by eye, nothing about it is asserted
    gds = Path(root) / "build" / "layout" / "gm_unit.gds"
    if not gds.is_file():
        pytest.skip(f"{gds} is not built")
    draw(gds, "gm_unit", "/tmp/gm_unit.png")
