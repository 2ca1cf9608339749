"""Common-gate row: one device (letter A) or a matched pair (A and B) on one gate net, each letter with a
drain and a source of its own, fingers in motif order, dummies at both row ends, inside its ring.

It serves single transistors and current sources, such as the OTA's nmos cascode pair and pmos tail source.

Ports: da sa g (letter A alone) or da db sa sb g (A and B), then the ring nets. The bulk is vdd
(sg13_lv_pmos) or vss (sg13_lv_nmos). Dummy fingers have gate, source and drain on the bulk net, as in
the pair, so the netlist holds one device a letter of `count` fingers.
"""
from __future__ import annotations

from ..record import Record
from . import ring
from .device import Mos

# Letter sets a mos part takes
LETTER_SETS = (["A"], ["A", "B"])
GATE = "g"


def bulk(rec: Record) -> str:
    return "vdd" if rec.is_pmos else "vss"


def drain(letter: str) -> str:
    return f"d{letter.lower()}"


def source(letter: str) -> str:
    return f"s{letter.lower()}"


def ports(rec: Record) -> list[str]:
    extra = [n for n in ["vdd", "vss"] if n in ring.nets(rec) or n == bulk(rec)]
    return [drain(c) for c in rec.letters] + [source(c) for c in rec.letters] + [GATE] + extra


def nets(rec: Record) -> dict:
    """Nets of each letter, letter -> (drain, gate, source)."""
    return {c: (drain(c), GATE, source(c)) for c in rec.letters}


def devices(rec: Record) -> list[Mos]:
    out = []
    for letter, (d, g, s) in nets(rec).items():
        n = rec.count(letter)
        out.append(Mos(f"m{letter.lower()}", rec.device, d, g, s, bulk(rec), rec.w * n, rec.l, n))
    return out


def terminals(rec: Record) -> dict:
    """Net of each letter's drain, the net that names its matched group in the layout."""
    return {c: drain(c) for c in rec.letters}
