"""Which matched group a finger belongs to, found by net."""
from __future__ import annotations


def letter(finger, expect: dict) -> str:
    """The group letter whose drain net the finger touches; 'D' for a dummy (every terminal on
    the bulk net); '?' for anything else."""
    sd = {finger.left, finger.right}
    hits = [c for c, g in sorted(expect.get("groups", {}).items()) if g["net"] in sd]
    if len(hits) == 1:
        return hits[0]
    bulk = expect.get("bulk")
    if not hits and bulk and finger.gate == bulk and finger.left == bulk and finger.right == bulk:
        return "D"
    return "?"
