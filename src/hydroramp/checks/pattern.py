"""pattern: each row's fingers, read left to right, follow the motif with its dummies at both ends; a cap
array's units, row by row, follow its tiled motif inside its dummy rings."""
from __future__ import annotations

from ..expect import lacks
from .classify import labelled_rows, unit_rows

NAME = "pattern"


def rows(fingers, expect: dict) -> list[str]:
    """Each row's letters left to right, bottom row first."""
    return ["".join(c for _, c in row) for row in labelled_rows(fingers, expect)]


def check(view, expect: dict) -> tuple[bool, str]:
    why = lacks(expect, NAME)
    if why:
        return False, why
    if expect["part"] == "ring":
        return True, "n/a: a ring cell has no row of matched fingers"
    if expect["part"] == "caps":
        want, got = expect["array"], unit_rows(view.units(), expect)
        if got != want:
            return False, f"array reads {got}, expected {want}"
        return True, f"array of {len(want)} rows as expected"
    want = expect["rows"]
    if not want:
        return True, "n/a: no row expected"
    got = rows(view.fingers(), expect)
    if got != want:
        return False, f"rows read {got}, expected {want}"
    return True, f"rows {got}"
