"""Guard rings: a closed loop of tap round a box, Activ and Metal1 each one polygon with one hole.

ptap: Activ + pSD in the substrate. ntap: Activ in NWell (n+ by default, no pSD).
Cont runs the whole loop at the Cnt.b pitch.
"""
from __future__ import annotations

from .shapes import db, li, box, snap
from . import layers as L
from . import rules as R


def _loop(cell, lp, outer: "db.Box", width: int):
    r = db.Region(outer) - db.Region(outer.enlarged(-width, -width))
    cell.shapes(li(cell.layout(), lp)).insert(r)


def _conts(cell, outer: "db.Box"):
    """Cont centred in the loop, on all four sides; corners once."""
    hc = R.CONT // 2
    inset = R.TAP_W // 2
    x0, y0, x1, y1 = outer.left + inset, outer.bottom + inset, outer.right - inset, outer.top - inset
    pitch = R.CONT + R.CONT_SPACE

    def run(a, b):
        n = (b - a) // pitch + 1
        span = (n - 1) * pitch
        start = a + snap(((b - a) - span) // 2)
        return [start + i * pitch for i in range(n)]

    pts = set()
    for x in run(x0, x1):
        pts.add((x, y0))
        pts.add((x, y1))
    for y in run(y0, y1)[1:-1]:
        pts.add((x0, y))
        pts.add((x1, y))
    for x, y in sorted(pts):
        box(cell, L.CONT, x - hc, y - hc, x + hc, y + hc)


def draw(cell, kind: str, inner: "db.Box", fill_well: bool = False) -> "db.Box":
    """Draw one ring whose Activ hole is `inner`; return the Activ's outer box.

    fill_well: for an ntap ring round pmos devices, the NWell covers the whole inside.
    """
    outer = inner.enlarged(R.TAP_W, R.TAP_W)
    _loop(cell, L.ACTIV, outer, R.TAP_W)
    _loop(cell, L.METAL1, outer, R.TAP_W)
    _conts(cell, outer)
    if kind == "ptap":
        _loop(cell, L.PSD, outer.enlarged(R.PSD_ENC, R.PSD_ENC), R.TAP_W + 2 * R.PSD_ENC)
    elif kind == "ntap":
        wo = outer.enlarged(R.NW_ENC, R.NW_ENC)
        if fill_well:
            box(cell, L.NWELL, wo.left, wo.bottom, wo.right, wo.top)
        else:
            _loop(cell, L.NWELL, wo, R.TAP_W + 2 * R.NW_ENC)
    else:
        raise ValueError(kind)
    return outer
