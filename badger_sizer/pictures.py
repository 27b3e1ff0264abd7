import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .kit import KITS

MAX_HEIGHT_PX = 1200

# colour and KLayout stipple index of each drawn layer, used when the kit has no .lyp
LAYERS = (
    ("nwell", 64, 20, 0x8c8c8c, 2),
    ("diff", 65, 20, 0x00cc66, 5),
    ("tap", 65, 44, 0x99cc00, 5),
    ("poly", 66, 20, 0xff0000, 9),
    ("licon", 66, 44, 0x990000, 0),
    ("li1", 67, 20, 0xffcc33, 6),
    ("mcon", 67, 44, 0x663300, 0),
    ("met1", 68, 20, 0x0066ff, 10),
    ("via", 68, 44, 0x000099, 0),
    ("met2", 69, 20, 0xcc00cc, 14),
    ("via2", 69, 44, 0x660066, 0),
    ("met3", 70, 20, 0x00cccc, 8),
    ("capm", 89, 44, 0x996633, 4),
    ("via3", 70, 44, 0x006666, 0),
    ("met4", 71, 20, 0x33cc33, 12),
)


class PictureError(Exception):
    pass


def layer_properties():
    """the kit's KLayout layer properties file, or None when PDK_ROOT has none"""
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    folder = Path(root) / KITS["sky130"] / "libs.tech" / "klayout"
    found = sorted(folder.rglob(f"{KITS['sky130']}.lyp")) or sorted(folder.rglob("*.lyp"))
    return found[0] if found else None


def _fallback_layers(view):
    for name, layer, datatype, colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.name = f"{name} {layer}/{datatype}"
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)


def draw(gds_path, cell_name, png_path, width_px=800):
    """write a PNG of cell_name from gds_path, width_px wide, every hierarchy level shown"""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise PictureError(f"no GDS file {gds_path}")

    # VIEW SETUP
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("grid-show-ruler", "false")
    try:
        index = view.load_layout(str(gds_path), False)
    except RuntimeError as error:
        raise PictureError(f"cannot read {gds_path}: {error}") from error
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise PictureError(f"no cell {cell_name} in {gds_path}")
    box = cell.dbbox()
    if box.empty() or box.width() <= 0:
        raise PictureError(f"cell {cell_name} in {gds_path} is empty")

    # LAYERS
    properties = layer_properties()
    if properties is None:
        view.clear_layers()
        _fallback_layers(view)
    else:
        view.load_layer_props(str(properties), True)

    # PICTURE
    view.select_cell(cell.cell_index(), index)
    view.max_hier()
    view.zoom_fit()
    height_px = min(MAX_HEIGHT_PX, max(1, round(width_px * box.height() / box.width())))
    try:
        view.save_image_with_options(str(png_path), width_px, height_px, 0, 0, 0, db.DBox(), False)
    except RuntimeError as error:
        raise PictureError(f"cannot write {png_path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m badger_sizer.pictures")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.cell, args.png, args.width)
    except PictureError as error:
        print(f"pictures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
