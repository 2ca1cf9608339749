"""The cell catalogue: every cell a name and a record. Names are stable role names, the same in every view."""
from __future__ import annotations

from .record import Record, RecordError
from .parts import pair, ring

PARTS = {"pair": pair, "ring": ring}

# name: (part, record)
CELLS = {
    # Reference instance (architecture §2).
    "lib_pair": ("pair", Record("sg13_lv_pmos", 2, 2, fingers=2, pattern="ABBA", dummies=1, ring="ntap")),
    # Two more pair sizes for the library's growth.
    "lib_pair_n": ("pair", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="ABBA", dummies=1, ring="ptap")),
    "lib_pair_p4": ("pair", Record("sg13_lv_pmos", 1, 4, fingers=1, pattern="ABBA", dummies=2, ring="double")),
    # A ring alone of each kind, sized round the row its record describes.
    "lib_ring_ptap": ("ring", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="A", dummies=0, ring="ptap")),
    "lib_ring_ntap": ("ring", Record("sg13_lv_pmos", 2, 1, fingers=1, pattern="A", dummies=0, ring="ntap")),
    "lib_ring_double": ("ring", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="A", dummies=0, ring="double")),
}


def part(name: str):
    return PARTS[CELLS[name][0]]


def record(name: str) -> Record:
    return CELLS[name][1]


def check(name: str) -> None:
    """Part-level rules beyond the record's own."""
    kind, rec = CELLS[name]
    if kind == "pair" and rec.letters != ["A", "B"]:
        raise RecordError("pattern", rec.pattern, "a pair has the letters A and B")
    if kind == "ring" and rec.ring == "none":
        raise RecordError("ring", rec.ring, "a ring cell needs a ring")
