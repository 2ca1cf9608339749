"""Which matched group a finger belongs to, found by net, and which row it stands in."""
from __future__ import annotations

from ..record import CAP_DUMMY


def letter(finger, expect: dict) -> str:
    """The group letter whose named net the finger's source or drain touches; 'D' for a dummy (every
    terminal on the bulk net); '?' for anything else."""
    sd = {finger.left, finger.right}
    hits = [c for c, g in sorted(expect.get("groups", {}).items()) if g["net"] in sd]
    if len(hits) == 1:
        return hits[0]
    bulk = expect.get("bulk")
    if not hits and bulk and finger.gate == bulk and finger.left == bulk and finger.right == bulk:
        return "D"
    return "?"


def letters(fingers, expect: dict) -> list[str]:
    """letter() of each finger, then a second pass: a finger left '?' whose source or drain is on a net
    that only fingers of one group touch (a mirror device under its cascode) joins that group."""
    out = [letter(f, expect) for f in fingers]
    groups = expect.get("groups", {})
    bulk = expect.get("bulk")
    touch = {}
    for f, c in zip(fingers, out):
        if c in groups:
            for net in (f.left, f.right):
                if net is not None and net != bulk:
                    touch.setdefault(net, set()).add(c)
    for i, f in enumerate(fingers):
        if out[i] != "?":
            continue
        found = set()
        for net in (f.left, f.right):
            if net is not None and net != bulk:
                found |= touch.get(net, set())
        if len(found) == 1:
            out[i] = found.pop()
    return out


def by_row(fingers) -> list[list]:
    """Fingers grouped into rows, bottom row first, each left to right. A finger whose channel overlaps
    a row's y span in height joins it, so that a finger moved a little up or down stays in its row."""
    out = []
    for f in sorted(fingers, key=lambda f: (f.box[1], f.box[0])):
        if out and f.box[1] <= out[-1][0]:
            out[-1][0] = max(out[-1][0], f.box[3])
            out[-1][1].append(f)
        else:
            out.append([f.box[3], [f]])
    return [sorted(fs, key=lambda f: f.box[0]) for _, fs in out]


def labelled_rows(fingers, expect: dict) -> list[list]:
    """by_row() with each finger's letters() label: rows of (finger, letter)."""
    label = dict(zip(map(id, fingers), letters(fingers, expect)))
    return [[(f, label[id(f)]) for f in row] for row in by_row(fingers)]


def unit_letter(unit, expect: dict) -> str:
    """The group letter whose top-plate net a cap unit is on; '.' for a dummy (both plates on the shield
    net); '?' for anything else."""
    hits = [c for c, g in sorted(expect.get("groups", {}).items()) if g["net"] == unit.top]
    if len(hits) == 1:
        return hits[0]
    shield = expect.get("shield")
    if not hits and shield and unit.top == shield and unit.bottom == shield:
        return CAP_DUMMY
    return "?"


def unit_rows(units, expect: dict) -> list[str]:
    """A cap array read as text: each row's unit letters left to right, top row first."""
    return ["".join(unit_letter(u, expect) for u in row) for row in by_row(units)][::-1]
