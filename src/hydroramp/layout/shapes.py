"""Small drawing helpers on klayout.db cells, in nm."""
from __future__ import annotations

try:
    import klayout.db as db
except ImportError:  # inside the KLayout application
    import pya as db

from . import layers as L
from . import rules as R


def li(layout, lp):
    return layout.layer(lp[0], lp[1])


def snap(v) -> int:
    """Down to the 5 nm grid."""
    v = int(v)
    return v - v % R.GRID


def box(cell, lp, x0, y0, x1, y1):
    x0, x1 = sorted((int(x0), int(x1)))
    y0, y1 = sorted((int(y0), int(y1)))
    # Refuse off-grid shapes here, so that a drawing error stops the build instead of reaching DRC
    if any(v % R.GRID for v in (x0, y0, x1, y1)):
        raise ValueError(f"shape off the {R.GRID} nm grid on layer {lp}: ({x0}, {y0}; {x1}, {y1})")
    cell.shapes(li(cell.layout(), lp)).insert(db.Box(x0, y0, x1, y1))


def via1(cell, x, y):
    """A Via1 centred on (x, y) with its Metal1 pad (V1.c, V1.c1) and Metal2 cover."""
    h = R.VIA1 // 2
    box(cell, L.VIA1, x - h, y - h, x + h, y + h)
    box(cell, L.METAL1, x - h - R.M1_VIA_SIDE, y - h - R.M1_VIA_END, x + h + R.M1_VIA_SIDE, y + h + R.M1_VIA_END)
    box(cell, L.METAL2, x - h - R.M1_VIA_END, y - h - 5, x + h + R.M1_VIA_END, y + h + 5)


def via2(cell, x, y):
    """A Via2 centred on (x, y) with its Metal2 pad along x and its Metal3 pad along y (V2.c1, M3.c1)."""
    h = R.VIA2 // 2
    box(cell, L.VIA2, x - h, y - h, x + h, y + h)
    box(cell, L.METAL2, x - h - R.VIA2_END, y - h - 5, x + h + R.VIA2_END, y + h + 5)
    box(cell, L.METAL3, x - h - 5, y - h - R.VIA2_END, x + h + 5, y + h + R.VIA2_END)


def via3(cell, x, y):
    """A Via3 centred on (x, y) with its Metal3 pad along y and its Metal4 pad along x (V3.c1, M4.c1)."""
    h = R.VIA3 // 2
    box(cell, L.VIA3, x - h, y - h, x + h, y + h)
    box(cell, L.METAL3, x - h - 5, y - h - R.VIA2_END, x + h + 5, y + h + R.VIA2_END)
    box(cell, L.METAL4, x - h - R.VIA2_END, y - h - 5, x + h + R.VIA2_END, y + h + 5)


def stack(cell, x, y, top: int):
    """Vias from Metal1 up to metal `top` (2, 3 or 4) on (x, y), each lone pad at least PAD square."""
    h = R.PAD // 2
    via1(cell, x, y)
    box(cell, L.METAL2, x - h, y - h, x + h, y + h)
    if top >= 3:
        via2(cell, x, y)
        box(cell, L.METAL3, x - h, y - h, x + h, y + h)
    if top >= 4:
        via3(cell, x, y)


def label(cell, metal_index, text, x0, y0, x1, y1):
    """A port: pin shape and text on one metal (Metal1 8/2 + 8/25, Metal2 10/2 + 10/25)."""
    _, draw, pin, txt = L.METALS[metal_index]
    box(cell, pin, x0, y0, x1, y1)
    layout = cell.layout()
    t = db.Text(text, db.Trans(db.Point(snap((int(x0) + int(x1)) // 2), snap((int(y0) + int(y1)) // 2))))
    cell.shapes(li(layout, txt)).insert(t)


def region(cell, lp):
    return db.Region(cell.begin_shapes_rec(li(cell.layout(), lp)))


def bbox_of(cell, lps):
    b = db.Box()
    for lp in lps:
        b += region(cell, lp).bbox()
    return b
