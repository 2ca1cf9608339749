"""guard ring: every expected ring is there; its Activ and its Metal1 are each one polygon with exactly one
hole; that hole holds every device the ring guards (each finger's channel, and a ring cell's guarded box);
no device's Activ joins the ring's; the ring is on its net."""
from __future__ import annotations

import klayout.db as db

from ..expect import lacks
from ..layout import layers as L

NAME = "guard ring"


def _um(box: "db.Box") -> str:
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) µm"


def guarded(view, expect: dict) -> list:
    """(name, box) of each device a ring guards."""
    out = [(f"finger at {_um(db.Box(*f.box))}", db.Box(*f.box)) for f in view.fingers()]
    if "guards" in expect:
        out.append((f"guarded box at {_um(db.Box(*expect['guards']))}", db.Box(*expect["guards"])))
    return out


def outside(poly, devices: list) -> list:
    """The devices that a polygon's one hole does not hold wholly; every device where it has no one hole."""
    if poly.holes() != 1:
        return list(devices)
    hole = db.Region(db.Polygon(list(poly.each_point_hole(0))))
    spill = db.Region([box for _, box in devices]) - hole
    if spill.is_empty():
        return []
    return [d for d in devices if not (db.Region(d[1]) - hole).is_empty()]


def _implant(view, kind: str) -> "db.Region":
    """Where Activ is a tap of one kind: pSD outside NWell (ptap), NWell outside pSD (ntap)."""
    psd, nwell = view.region(L.PSD), view.region(L.NWELL)
    return psd - nwell if kind == "ptap" else nwell - psd


def _taps(view, kind: str) -> list:
    """Activ shapes that are taps (no gate over them) of one kind, merged."""
    act = view.region(L.ACTIV)
    taps = act.not_interacting(view.region(L.GATPOLY))
    return list((taps & _implant(view, kind)).merged().each())


def _joined(view, kind: str) -> list:
    """Activ polygons with a hole and a tap of one kind that a gate touches: a ring joined to a device."""
    act = view.region(L.ACTIV)
    rings = act.interacting(view.region(L.GATPOLY)).interacting(_implant(view, kind))
    return [p for p in rings.each() if p.holes() > 0]


def one(view, kind: str, net: str, devices: list) -> tuple[bool, str]:
    taps = _taps(view, kind)
    closed = [p for p in taps if p.holes() == 1]
    if not closed:
        joined = _joined(view, kind)
        if joined:
            where = next((name for name, box in devices if not (db.Region(box) & db.Region(joined[0])).is_empty()),
                         "a device")
            return False, f"{kind} ring Activ is joined to the Activ of the {where} (a device across the ring)"
        if not taps:
            return False, f"no {kind} ring round the devices"
        return False, f"{kind} ring Activ is not one polygon with one hole round the devices (cut or open)"

    # The ring whose hole holds every device; else the one that holds most, to name a device it leaves out
    act = next((p for p in closed if not outside(p, devices)), None)
    if act is None:
        nearest = min(closed, key=lambda p: len(outside(p, devices)))
        missed = outside(nearest, devices)
        more = f" and {len(missed) - 1} more" if len(missed) > 1 else ""
        return False, f"{kind} ring's hole does not hold the {missed[0][0]}{more} (a device outside or across the ring)"
    m1 = view.region(L.METAL1).interacting(db.Region(act))
    m1ring = next((p for p in m1.each() if not outside(p, devices)), None)
    if m1ring is None:
        return False, f"{kind} ring Metal1 is not one polygon with one hole round the devices"
    b = act.bbox()
    got = view.net_at(L.METAL1, b.left + 1, b.center().y)
    if got != net:
        return False, f"{kind} ring is on net {got}, expected {net}"
    return True, f"{kind} ring closed on {net}"


def check(view, expect: dict) -> tuple[bool, str]:
    why = lacks(expect, NAME)
    if why:
        return False, why
    rings = expect["rings"]
    if not rings:
        return True, "n/a: no ring expected"
    devices = guarded(view, expect)
    if not devices:
        return False, "no device in the layout for the ring to guard"
    texts = []
    for r in rings:
        ok, text = one(view, r["kind"], r["net"], devices)
        if not ok:
            return False, text
        texts.append(text)
    return True, "; ".join(texts)
