"""Writes a small PNG of each drawn block from its GDS, for the documents.

Run it with the interpreter that has KLayout's module ($PYTHON_EXE).
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900


def plot(gds, png, title):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "4")
    view.load_layout(str(gds), True)
    if os.path.exists(LAYERS):
        view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))

    # title above the block, on a layer of its own
    text_layer = layout.layer(235, 4)
    cell = view.cellview(0).cell
    margin = box.height() * 0.06
    cell.shapes(text_layer).insert(db.DText(title, box.left, box.top + margin))
    view.add_missing_layers()
    view.zoom_box(db.DBox(box.left, box.bottom, box.right, box.top + 2 * margin))

    view.save_image(str(png), WIDTH, height)
    return png


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("blocks", nargs="+", help="block names, read from build/layout/BLOCK.gds")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    for block in args.blocks:
        gds = Path("build/layout") / f"{block}.gds"
        png = Path(args.out) / f"layout_{block}.png"
        plot(gds, png, f"{block}, drawn by layout/{block}.tcl, plotted by piglux/layout_plot.py")
        print(f"{png}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
