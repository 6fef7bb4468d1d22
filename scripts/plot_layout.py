#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plot_layout.py   picture of a drawn slice, cut into panels
# ----------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# implants and markers hide the devices at this scale
HIDDEN = {(93, 44), (94, 20), (95, 20), (64, 20)}


def panels(layout, top, count):
    """A new layout holding the top cell cut into count pieces, set side by side."""
    box = top.bbox()
    step = math.ceil(box.height() / count)
    gap = box.width() // 2
    sheet = db.Layout()
    sheet.dbu = layout.dbu
    cell = sheet.create_cell(top.name)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in HIDDEN or info.datatype in (5, 16):
            continue
        target = sheet.layer(info)
        shapes = db.Region(top.begin_shapes_rec(index))
        for part in range(count):
            window = db.Box(box.left, box.top - (part + 1) * step, box.right, box.top - part * step)
            move = db.Trans(part * (box.width() + gap), part * step)
            cell.shapes(target).insert((shapes & db.Region(window)).transformed(move))
    return sheet


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--panels", type=int, default=4)
    parser.add_argument("--height", type=int, default=900)
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(str(args.gds))
    sheet = panels(layout, layout.top_cell(), args.panels)
    extent = sheet.top_cell().bbox()
    width = max(1, round(args.height * extent.width() / extent.height()))

    properties = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    with tempfile.TemporaryDirectory() as folder:
        cut = pathlib.Path(folder) / "panels.gds"
        sheet.write(str(cut))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        view.load_layout(str(cut), True)
        if properties.exists():
            view.load_layer_props(str(properties))
        view.max_hier()
        view.zoom_fit()
        args.png.parent.mkdir(parents=True, exist_ok=True)
        view.save_image(str(args.png), width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
