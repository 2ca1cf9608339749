"""centroid: each matched group's centroid on the common centroid within one 5 nm grid step, in x and y."""
from __future__ import annotations

from fractions import Fraction

from .classify import letter

NAME = "centroid"
TOLERANCE_NM = 5


def worst(offsets: dict) -> tuple:
    """(group, axis, |offset|) of the largest offset; offsets: group -> (dx, dy)."""
    best = None
    for g in sorted(offsets):
        for axis, v in zip("xy", offsets[g]):
            if best is None or abs(v) > best[2]:
                best = (g, axis, abs(v))
    return best


def offsets(fingers, expect: dict) -> dict:
    groups = {}
    for f in fingers:
        c = letter(f, expect)
        if c in expect.get("groups", {}):
            groups.setdefault(c, []).append(f.centre)
    pts = [p for ps in groups.values() for p in ps]
    if not pts:
        return {}
    cx = sum(p[0] for p in pts) / len(pts)
    cy = sum(p[1] for p in pts) / len(pts)
    return {g: (sum(p[0] for p in ps) / len(ps) - cx, sum(p[1] for p in ps) / len(ps) - cy)
            for g, ps in groups.items()}


def check(view, expect: dict) -> tuple[bool, str]:
    want = sorted(expect.get("groups", {}))
    if not want:
        return True, "n/a: no matched group expected"
    off = offsets(view.fingers(), expect)
    missing = [g for g in want if g not in off]
    if missing:
        return False, f"group {', '.join(missing)} has no finger in the layout"
    g, axis, v = worst(off)
    text = f"worst group {g} {float(v):.2f} nm off the common centroid in {axis} (limit {TOLERANCE_NM} nm)"
    return v <= TOLERANCE_NM, text
