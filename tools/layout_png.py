"""Draw one cell's layout as a PNG in the kit's layer colours.

Run as: klayout -zz -r tools/layout_png.py -rd gds=build/gds/CELL.gds -rd png=doc/CELL_layout.png [-rd width=900]
with KLAYOUT_PATH at the kit's libs.tech/klayout and PDK_ROOT set: the layer properties are the kit's sg13g2.lyp
under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout. Every hierarchy level is drawn, without text labels. The height
follows the cell's aspect ratio, at most 900 px; a taller cell is drawn centred in that height.
"""
import os
import sys

import pya

# The -rd options
OPTIONS = {k: v for k, v in globals().items() if k in ("gds", "png", "width") and isinstance(v, str)}

LAYER_FILE = "sg13g2.lyp"
MAX_HEIGHT = 900

# The kit's colours are light (yellow, white substrate frame), drawn for a dark background
BACKGROUND = "#000000"


def fail(text):
    """Stop with exit 1: KLayout exits 0 on a SystemExit that carries a message."""
    print(f"layout_png: {text}", file=sys.stderr)
    sys.exit(1)


def layer_file():
    """The kit's sg13g2.lyp, or None."""
    if not os.environ.get("PDK_ROOT"):
        return None
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    for folder, _, files in sorted(os.walk(root)):
        if LAYER_FILE in files:
            return os.path.join(folder, LAYER_FILE)
    return None


def main():
    gds, png = OPTIONS.get("gds"), OPTIONS.get("png")
    if not gds or not png:
        fail("give -rd gds=CELL.gds -rd png=CELL.png")
    try:
        width = int(OPTIONS.get("width", "900"))
    except ValueError:
        width = 0
    if width <= 0:
        fail(f"width {OPTIONS['width']} is not a positive number of pixels")

    # Layer properties
    lyp = layer_file()
    if lyp is None:
        fail(f"no {LAYER_FILE} under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout (PDK_ROOT {os.environ.get('PDK_ROOT')})")

    # Layout
    if not os.path.isfile(gds):
        fail(f"{gds} is missing or not a file")
    view = pya.LayoutView()
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"{gds} is not readable: {str(error).splitlines()[0]}")
    layout = view.cellview(index).layout()
    tops = sorted(cell.name for cell in layout.top_cells())
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, not one: {' '.join(tops) or 'none'}")
    box = layout.top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{gds}: top cell {tops[0]} is empty")

    # Drawing
    view.load_layer_props(lyp)
    view.set_config("background-color", BACKGROUND)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # Picture
    height = min(MAX_HEIGHT, max(1, round(width * box.height() / box.width())))
    try:
        view.save_image_with_options(png, width, height, 0, 1, 0, pya.DBox(), False)
    except RuntimeError as error:
        fail(f"{png} is not written: {str(error).splitlines()[0]}")
    print(f"layout_png: {png}, {width} x {height} px, {os.path.getsize(png)} bytes")


main()
