"""LEF abstract from a GDS cell: size, pins on labelled metal, OBS for all other metal."""
from __future__ import annotations

from .shapes import db, li
from . import layers as L


def _um(v: int) -> str:
    return f"{v / 1000:.3f}"


def _rects(region) -> list:
    boxes = []
    for poly in region.merged().each():
        for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids) if hasattr(poly, "decompose_trapezoids") else [poly]:
            b = t.bbox()
            boxes.append((b.left, b.bottom, b.right, b.top))
    return sorted(boxes)


def pins(cell) -> dict:
    """net -> [(LEF layer, (x0, y0, x1, y1))]: each pin shape (purpose 2) under a text (purpose 25), both of the
    cell's own, so that a block's pins are its own ports and never those of the cells it places."""
    layout = cell.layout()
    out = {}
    for name, draw, pin, txt in L.METALS:
        pin_r = db.Region(cell.shapes(li(layout, pin)))
        for s in cell.shapes(li(layout, txt)).each():
            if s.is_text():
                p = s.text.trans.disp
                hit = pin_r.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                for poly in hit.each():
                    b = poly.bbox()
                    out.setdefault(s.text.string, []).append((name, (b.left, b.bottom, b.right, b.top)))
    return out


def write(cell, header: str) -> str:
    layout = cell.layout()
    bb = cell.bbox()
    assert bb.left == 0 and bb.bottom == 0, "cells are drawn with their box at the origin"
    name = cell.name
    lines = [header.rstrip("\n"), "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {_um(bb.width())} BY {_um(bb.height())} ;"]
    pin_map = pins(cell)
    for net in sorted(pin_map):
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
        lines += [f"  PIN {net}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT"]
        for lname, (x0, y0, x1, y1) in sorted(set(pin_map[net])):
            lines += [f"      LAYER {lname} ;", f"        RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for lname, draw, pin, txt in L.METALS:
        metal = db.Region(cell.begin_shapes_rec(li(layout, draw)))
        # Only labelled pin shapes are pins; the PCells draw unlabelled Metal1.pin shapes of their own.
        pin_r = db.Region([db.Box(*r) for net in pin_map for ln, r in pin_map[net] if ln == lname])
        rest = metal - pin_r
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {lname} ;")
        for x0, y0, x1, y1 in _rects(rest):
            lines.append(f"      RECT {_um(x0)} {_um(y0)} {_um(x1)} {_um(y1)} ;")
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
