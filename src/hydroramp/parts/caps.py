"""Unit-capacitor array: shielded cap_cmim units in motif order, tiled `fingers` times along each axis,
inside `dummies` rings of grounded units.

Each letter is one capacitor, its units in parallel between its top plate top_LETTER and the common bottom
plate. The bottom plate (Metal5) is the outer plate; the block that places the array wires it to vss or
to a virtual ground. Every top plate sits inside a closed TopMetal1 ring on vss. Dummy units have both
plates on vss; the netlist holds them as one shorted device, as the layout extracts.

Ports: top_A ... (lower-case letters), bottom, vss.
"""
from __future__ import annotations

from ..record import CAP_DUMMY, Record
from .device import Cap

GROUND = "vss"
BOTTOM = "bottom"


def top(letter: str) -> str:
    return f"top_{letter.lower()}"


def ports(rec: Record) -> list[str]:
    return [top(c) for c in rec.letters] + [BOTTOM, GROUND]


def dummies(rec: Record) -> int:
    return sum(r.count(CAP_DUMMY) for r in rec.array())


def devices(rec: Record) -> list[Cap]:
    out = [Cap(f"c{c.lower()}", rec.device, top(c), BOTTOM, rec.w, rec.l, rec.count(c)) for c in rec.letters]
    if dummies(rec):
        out.append(Cap("cdummy", rec.device, GROUND, GROUND, rec.w, rec.l, dummies(rec)))
    return out


def terminals(rec: Record) -> dict:
    """Net of each letter's top plate, the net that names its matched group in the layout."""
    return {c: top(c) for c in rec.letters}
