"""One netlisted device: what both netlist paths and the expectations read."""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction


@dataclass(frozen=True)
class Mos:
    name: str            # instance name without the 'x' that the SPICE writer adds
    model: str           # sg13_lv_nmos or sg13_lv_pmos
    d: str
    g: str
    s: str
    b: str
    w: Fraction          # total width over ng fingers, µm (the kit's convention)
    l: Fraction
    ng: int

    @property
    def nets(self) -> tuple[str, str, str, str]:
        return (self.d, self.g, self.s, self.b)


@dataclass(frozen=True)
class Cap:
    name: str            # instance name without the 'x' that the SPICE writer adds
    model: str           # cap_cmim
    plus: str            # top plate (MIM and TopMetal1), the kit's first terminal
    minus: str           # bottom plate (Metal5)
    w: Fraction          # one unit's plate, µm
    l: Fraction
    m: int               # units in parallel

    @property
    def nets(self) -> tuple[str, str]:
        return (self.plus, self.minus)
