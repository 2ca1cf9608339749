"""centroid: in each row, each matched group's centroid is exactly the row's common centroid, in x and y.

Compared in integer database units: for groups g with n_g fingers and channel-centre sums S_g, the check
holds where n_all·S_g = n_g·S_all for every group and axis, so one finger moved by one 5 nm grid step fails.
Sums are of x0 + x1 (twice the centre), which keeps half-unit centres exact.
"""
from __future__ import annotations

from fractions import Fraction

from ..expect import lacks
from .classify import labelled_rows, letters, unit_letter

NAME = "centroid"


def worst(offsets: dict) -> tuple:
    """(group, axis, |offset|) of the largest offset; offsets: group -> (dx, dy)."""
    best = None
    for g in sorted(offsets):
        for axis, v in zip("xy", offsets[g]):
            if best is None or abs(v) > best[2]:
                best = (g, axis, abs(v))
    return best


def sums(fingers, expect: dict, labels=None) -> dict:
    """group -> (fingers, sum of x0 + x1, sum of y0 + y1), all integers in database units.
    labels: each finger's letter, where the fingers are one row of a larger set."""
    if labels is None:
        labels = letters(fingers, expect)
    out = {}
    for f, c in zip(fingers, labels):
        if c in expect.get("groups", {}):
            x0, y0, x1, y1 = f.box
            n, sx, sy = out.get(c, (0, 0, 0))
            out[c] = (n + 1, sx + x0 + x1, sy + y0 + y1)
    return out


def mismatches(s: dict) -> dict:
    """group -> (n_all·Sx_g − n_g·Sx_all, n_all·Sy_g − n_g·Sy_all): zero where the centroids agree."""
    n_all = sum(v[0] for v in s.values())
    sx_all = sum(v[1] for v in s.values())
    sy_all = sum(v[2] for v in s.values())
    return {g: (n_all * sx - n * sx_all, n_all * sy - n * sy_all) for g, (n, sx, sy) in s.items()}


def offsets(s: dict) -> dict:
    """group -> (dx, dy) of its centroid from the common one, in nm, for the report; s from sums()."""
    n_all = sum(v[0] for v in s.values())
    return {g: (Fraction(mx, 2 * n_all * s[g][0]), Fraction(my, 2 * n_all * s[g][0]))
            for g, (mx, my) in mismatches(s).items()}


def check_units(view, expect: dict, want: list) -> tuple[bool, str]:
    """A cap array: each group's units on the common centroid of the whole array."""
    units = view.units()
    s = sums(units, expect, [unit_letter(u, expect) for u in units])
    missing = [g for g in want if g not in s]
    if missing:
        return False, f"group {', '.join(missing)} has no unit in the layout"
    if all(m == (0, 0) for m in mismatches(s).values()):
        return True, f"every group exactly on the common centroid of {sum(v[0] for v in s.values())} units"
    g, axis, v = worst(offsets(s))
    return False, f"worst group {g} {float(v):.2f} nm off the common centroid in {axis} (exact match required)"


def check(view, expect: dict) -> tuple[bool, str]:
    why = lacks(expect, NAME)
    if why:
        return False, why
    if expect["part"] == "ring":
        return True, "n/a: a ring cell has no matched group"
    want = sorted(expect["groups"])
    if not want:
        return True, "n/a: no matched group expected"
    if expect["part"] == "caps":
        return check_units(view, expect, want)
    rows = labelled_rows(view.fingers(), expect)
    carrying = [i for i, row in enumerate(rows, 1) if any(c in want for _, c in row)]

    # Each expected row carries identified fingers
    expected = len(expect["rows"])
    if len(carrying) < expected:
        groups = " or ".join(want)
        i = next((i for i in range(1, len(rows) + 1) if i not in carrying), None)
        if i is None:
            return False, f"row {len(rows) + 1}: no finger in the layout ({len(rows)} of {expected} rows found)"
        reads = "".join(c for _, c in rows[i - 1])
        return False, (f"row {i}: no finger identified as group {groups} (row reads {reads}); "
                       f"{len(carrying)} of {expected} rows carry the groups")
    if not carrying:
        return False, f"group {', '.join(want)} has no finger in the layout"
    worst_row = None
    for i in carrying:
        row = rows[i - 1]
        s = sums([f for f, _ in row], expect, [c for _, c in row])
        missing = [g for g in want if g not in s]
        if missing:
            return False, f"row {i}: group {', '.join(missing)} has no finger"
        if all(m == (0, 0) for m in mismatches(s).values()):
            continue
        g, axis, v = worst(offsets(s))
        if worst_row is None or v > worst_row[3]:
            worst_row = (i, g, axis, v)
    if worst_row is None:
        each = f" in each of {len(carrying)} rows" if len(carrying) > 1 else ""
        return True, "every group exactly on the common centroid" + each
    i, g, axis, v = worst_row
    return False, f"row {i}: worst group {g} {float(v):.2f} nm off the common centroid in {axis} (exact match required)"
