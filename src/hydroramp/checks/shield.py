"""shield: every cap_cmim unit's top plate lies alone in a hole of a TopMetal1 polygon on the shield net, and
every bottom plate is on a net that the expectation allows (the array's port, or where a block binds it, vss
or the OTA's inverting input). Dummy units have both plates on the shield net."""
from __future__ import annotations

import klayout.db as db

from ..expect import lacks
from ..layout import layers as L
from .classify import unit_letter

NAME = "shield"


def _inside(poly) -> "db.Point":
    """A point inside a polygon that may have holes: the vertex mean of its first trapezoid, which is convex."""
    pts = list(poly.decompose_trapezoids()[0].each_point())
    return db.Point(sum(p.x for p in pts) // len(pts), sum(p.y for p in pts) // len(pts))


def holes(view) -> list:
    """(hole polygon, its area, the polygon that has it) for every hole of every TopMetal1 polygon."""
    out = []
    for poly in view.region(L.TOPMETAL1).each():
        for k in range(poly.holes()):
            hole = db.Polygon(list(poly.each_point_hole(k)))
            out.append((hole, hole.area(), poly))
    return out


class Squares:
    """Items by the grid squares their boxes touch, so that a point finds its candidates without a scan."""

    def __init__(self, items, box_of, step: int):
        self.step = max(step, 1)
        self.squares = {}
        for item in items:
            b = box_of(item)
            for gx in range(b.left // self.step, b.right // self.step + 1):
                for gy in range(b.bottom // self.step, b.top // self.step + 1):
                    self.squares.setdefault((gx, gy), []).append(item)

    def at(self, p) -> list:
        return self.squares.get((p.x // self.step, p.y // self.step), [])

    def under(self, box) -> list:
        """Each item once whose squares a box touches."""
        found = {}
        for gx in range(box.left // self.step, box.right // self.step + 1):
            for gy in range(box.bottom // self.step, box.top // self.step + 1):
                for item in self.squares.get((gx, gy), []):
                    found[id(item)] = item
        return list(found.values())


def _at(unit) -> str:
    x0, y0, x1, y1 = unit.box
    return f"unit at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) µm"


def check(view, expect: dict) -> tuple[bool, str]:
    why = lacks(expect, NAME)
    if why:
        return False, why
    if expect["part"] != "caps":
        return True, "n/a: no cap array expected"
    shield = expect["shield"]
    units = view.units()
    if not units:
        return False, "no cap_cmim unit (MIM shape) in the layout"
    tm1 = list(view.region(L.TOPMETAL1).each())
    found = holes(view)
    centres = [db.Point(int((u.box[0] + u.box[2]) // 2), int((u.box[1] + u.box[3]) // 2)) for u in units]
    step = min(u.box[2] - u.box[0] for u in units)
    plates = Squares(tm1, lambda p: p.bbox(), step)
    rings = Squares(found, lambda h: h[0].bbox(), step)
    points = Squares(centres, lambda c: db.Box(c, c), step)
    allowed = expect["bottom"]

    # Shapes first, so that a plate joined to the shield is named before the short it makes
    ring_of = []
    for u, c in zip(units, centres):
        plate = next((p for p in plates.at(c) if p.bbox().contains(c) and p.inside(c)), None)
        if plate is None:
            return False, f"{_at(u)} has no TopMetal1 plate over it"

        # A plate with a hole is joined to the TopMetal1 round it
        if plate.holes():
            return False, f"{_at(u)}: its top plate is not wholly inside its ring (joined to the TopMetal1 round it)"

        # The smallest hole round the plate's centre, from another polygon
        round_ = sorted((h for h in rings.at(c) if h[2] != plate and h[0].bbox().contains(c) and h[0].inside(c)),
                        key=lambda h: h[1])
        if not round_:
            return False, f"{_at(u)}: its top plate has no closed TopMetal1 ring round it (cut or open)"
        hole, _, ring = round_[0]
        shared = sum(1 for other in points.under(hole.bbox()) if hole.bbox().contains(other) and hole.inside(other))
        if shared != 1:
            return False, f"{_at(u)}: its ring holds {shared} top plates (a ring segment is cut)"
        ring_of.append(ring)

    nets = {}
    for u, ring in zip(units, ring_of):
        if id(ring) not in nets:
            p = _inside(ring)
            nets[id(ring)] = view.net_at(L.TOPMETAL1, p.x, p.y)
        net = nets[id(ring)]
        if net != shield:
            return False, f"{_at(u)}: its ring is on net {net}, expected {shield}"

        # Plates of a dummy on the shield net, of a matched unit's bottom on an allowed net
        letter = unit_letter(u, expect)
        if u.top == shield and u.bottom != shield:
            return False, f"dummy {_at(u)} has its bottom plate on {u.bottom}, expected {shield}"
        if letter in expect["groups"] and u.bottom not in allowed:
            return False, f"{_at(u)} has its bottom plate on {u.bottom}, expected one of {', '.join(allowed)}"
    return True, f"{len(units)} top plates each in a closed ring on {shield}; bottom plates on {', '.join(allowed)}"
