"""guard ring: every expected ring is there; its Activ and its Metal1 are each one polygon with
exactly one hole; the hole holds every device the ring guards; the ring is on its net."""
from __future__ import annotations

import klayout.db as db

from ..layout import layers as L

NAME = "guard ring"


def _guarded(view, expect: dict) -> "db.Box":
    b = db.Box()
    for f in view.fingers():
        b += db.Box(*f.box)
    if "guards" in expect:
        b += db.Box(*expect["guards"])
    return b


def _closed_round(poly, guarded: "db.Box") -> bool:
    if poly.holes() != 1:
        return False
    hole = db.Polygon(list(poly.each_point_hole(0)))
    return db.Region(hole).covering(db.Region(guarded)).count() == 1 if not guarded.empty() else True


def _contains(outer: "db.Box", inner: "db.Box") -> bool:
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def _taps(view, kind: str):
    """Activ shapes that are taps (no gate over them) of one kind, merged."""
    act = view.region(L.ACTIV)
    taps = act.not_interacting(view.region(L.GATPOLY))
    psd, nwell = view.region(L.PSD), view.region(L.NWELL)
    if kind == "ptap":
        return (taps & psd).merged() - nwell
    return (taps & nwell).merged() - psd


def one(view, kind: str, net: str, guarded: "db.Box") -> tuple[bool, str]:
    taps = _taps(view, kind)
    round_ = [p for p in taps.each() if _contains(p.bbox(), guarded)] if not guarded.empty() else list(taps.each())
    if not round_:
        return False, f"no {kind} ring round the devices"
    act = next((p for p in round_ if _closed_round(p, guarded)), None)
    if act is None:
        return False, f"{kind} ring Activ is not one polygon with one hole round the devices (cut or open)"
    m1 = view.region(L.METAL1).interacting(db.Region(act))
    m1ring = next((p for p in m1.each() if _closed_round(p, guarded)), None)
    if m1ring is None:
        return False, f"{kind} ring Metal1 is not one polygon with one hole round the devices"
    b = act.bbox()
    got = view.net_at(L.METAL1, b.left + 1, b.center().y)
    if got != net:
        return False, f"{kind} ring is on net {got}, expected {net}"
    return True, f"{kind} ring closed on {net}"


def check(view, expect: dict) -> tuple[bool, str]:
    rings = expect.get("rings", [])
    if not rings:
        return True, "n/a: no ring expected"
    guarded = _guarded(view, expect)
    texts = []
    for r in rings:
        ok, text = one(view, r["kind"], r["net"], guarded)
        if not ok:
            return False, text
        texts.append(text)
    return True, "; ".join(texts)
