"""Cascode current mirror: a mirror row and a cascode row, each in motif order, dummies at both ends
of both rows, inside its ring.

Letter A is the reference side, B the output; the ratio is B's count in the motif over A's (ABBA is
1:1, ABBBBA is 1:2). The mirror devices' gates are tied to ref, the drain of the reference cascode,
so that the mirror devices sit one saturation voltage above the rail (low-voltage cascode). The
cascode gate cas is a port: the block that places the mirror biases it.

Ports: ref out cas, then the ring nets. The bulk is vdd (sg13_lv_pmos) or vss (sg13_lv_nmos), and
it is also the mirror devices' source.
"""
from __future__ import annotations

from ..record import Record
from . import ring
from .device import Mos

# Drain, gate and source of each letter in each row
MIRROR = {"A": ("mid_a", "ref", None), "B": ("mid_b", "ref", None)}
CASCODE = {"A": ("ref", "cas", "mid_a"), "B": ("out", "cas", "mid_b")}


def bulk(rec: Record) -> str:
    return "vdd" if rec.is_pmos else "vss"


def ports(rec: Record) -> list[str]:
    extra = [n for n in ["vdd", "vss"] if n in ring.nets(rec) or n == bulk(rec)]
    return ["ref", "out", "cas"] + extra


def rows(rec: Record) -> list[dict]:
    """Nets of each letter, letter -> (drain, gate, source), bottom row first."""
    b = bulk(rec)
    return [{c: (d, g, s or b) for c, (d, g, s) in MIRROR.items()},
            {c: (d, g, s) for c, (d, g, s) in CASCODE.items()}]


def devices(rec: Record) -> list[Mos]:
    out = []
    for prefix, nets in zip(("m", "c"), rows(rec)):
        for letter in rec.letters:
            d, g, s = nets[letter]
            n = rec.count(letter)
            out.append(Mos(f"{prefix}{letter.lower()}", rec.device, d, g, s, bulk(rec), rec.w * n, rec.l, n))
    return out


def terminals(rec: Record) -> dict:
    """Net of each letter's cascode drain, the net that names its matched group in the layout."""
    return {c: CASCODE[c][0] for c in rec.letters}


def ratio(rec: Record) -> tuple[int, int]:
    """(reference fingers, output fingers) of one row."""
    return rec.count("A"), rec.count("B")
