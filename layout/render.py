#!/usr/bin/env python3
"""Draw the top cell of a GDS to a PNG in the kit's layer colours."""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# NWell, Activ, GatPoly, Metal1 to Metal5, TopMetal1, TopMetal2
SHOWN = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
WIDTH = 900
SIZE_LIMIT = 200_000


class RenderError(Exception):
    pass


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise RenderError("PDK_ROOT is not set")
    path = Path(kit) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise RenderError(f"{path}: no such file")
    return path


def render(gds, png, top):
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RenderError(f"{gds}: unreadable layout ({str(error).split(' in Layout.read')[0]})") from None
    cell = layout.cell(top)
    if cell is None:
        raise RenderError(f"{gds}: no cell {top}")
    box = cell.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise RenderError(f"{gds}: cell {top} is empty")

    colours = layer_properties()
    height = max(200, min(1800, round(WIDTH * box.height() / box.width())))
    png.parent.mkdir(parents=True, exist_ok=True)
    scratch = png.with_name(png.stem + ".part.png")

    # the kit's hatching compresses poorly on a dense cell, so fall back to flat fills
    for style in ("hatched", "flat"):
        draw(gds, scratch, cell, box, height, colours, style == "flat")
        size = scratch.stat().st_size
        if size <= SIZE_LIMIT:
            scratch.replace(png)
            return height, size, style
    scratch.unlink()
    raise RenderError(f"{png}: {size} bytes even with flat fills, more than {SIZE_LIMIT}")


def draw(gds, png, cell, box, height, colours, solid):
    view = lay.LayoutView()
    view.set_config("drawing-workers", "1")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.select_cell(cell.cell_index(), index)
    view.load_layer_props(str(colours))

    # kit colours on the main layers only
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current().dup()
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
        if solid:
            properties.dither_pattern = 0
            properties.transparent = True
        view.set_layer_properties(entry, properties)
        entry.next()

    view.max_hier()
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(str(png), WIDTH, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", type=Path, default=ROOT / "build" / "gds" / "qvco_core.gds")
    parser.add_argument("png", nargs="?", type=Path, default=ROOT / "doc" / "qvco_core_layout.png")
    parser.add_argument("--top", default="qvco_core")
    arguments = parser.parse_args()
    try:
        height, size, style = render(arguments.gds, arguments.png, arguments.top)
    except RenderError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.png}: {WIDTH} x {height} px, {size} bytes, {style} fills")
    return 0


if __name__ == "__main__":
    sys.exit(main())
