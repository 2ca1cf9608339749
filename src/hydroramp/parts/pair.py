"""Interdigitated pair: devices A and B with a common source, fingers in motif order,
dummies at both row ends, inside its ring.

Ports: da db ga gb s, then the ring nets. The bulk is vdd (sg13_lv_pmos) or vss (sg13_lv_nmos).
Dummy fingers have gate, source and drain on the bulk net; LVS drops them as shorted devices,
so the netlist holds only A and B, each one device of `count` fingers.
"""
from __future__ import annotations

from ..record import Record
from . import ring
from .device import Mos


def bulk(rec: Record) -> str:
    return "vdd" if rec.is_pmos else "vss"


def ports(rec: Record) -> list[str]:
    extra = [n for n in ["vdd", "vss"] if n in ring.nets(rec) or n == bulk(rec)]
    return ["da", "db", "ga", "gb", "s"] + extra


def devices(rec: Record) -> list[Mos]:
    out = []
    for letter in rec.letters:
        n = rec.count(letter)
        x = letter.lower()
        out.append(Mos(f"m{x}", rec.device, f"d{x}", f"g{x}", "s", bulk(rec), rec.w * n, rec.l, n))
    return out


def terminals(rec: Record) -> dict:
    """Net of each letter's drain, the net that names its matched group in the layout."""
    return {letter: f"d{letter.lower()}" for letter in rec.letters}
