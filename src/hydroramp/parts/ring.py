"""Guard ring: one closed loop of tap all round its contents.

ptap: Activ + pSD in the substrate, on VSS. ntap: Activ in NWell, on VDD.
double: ptap inside ntap. The ring has no device; its nets are ports.
"""
from __future__ import annotations

from ..record import Record

NET = {"ptap": "vss", "ntap": "vdd"}


def kinds(rec: Record) -> list[str]:
    """Ring kinds from the inside out."""
    return {"none": [], "ptap": ["ptap"], "ntap": ["ntap"], "double": ["ptap", "ntap"]}[rec.ring]


def nets(rec: Record) -> list[str]:
    """Ring nets in port order (vdd before vss)."""
    return sorted({NET[k] for k in kinds(rec)}, key=["vdd", "vss"].index)


def ports(rec: Record) -> list[str]:
    return nets(rec)


def devices(rec: Record) -> list:
    return []
