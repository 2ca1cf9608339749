"""The cell catalogue: every cell a name and a record. Names are stable role names, the same in every view."""
from __future__ import annotations

import os

from .record import Record, RecordError
from .parts import caps, mirror, mos, pair, ring
from . import blocks
from .blocks import ota

PARTS = {"pair": pair, "mirror": mirror, "mos": mos, "ring": ring, "caps": caps}

# name: (part, record)
CELLS = {
    # Reference instance
    "lib_pair": ("pair", Record("sg13_lv_pmos", 2, 2, fingers=2, pattern="ABBA", dummies=1, ring="ntap")),
    # Two more pair sizes for the library's growth.
    "lib_pair_n": ("pair", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="ABBA", dummies=1, ring="ptap")),
    "lib_pair_p4": ("pair", Record("sg13_lv_pmos", 1, 4, fingers=1, pattern="ABBA", dummies=2, ring="double")),
    # Reference cascode mirror, and three more mirrors: a pmos 1:2, an nmos of l 1 µm and a long nmos in a
    # double ring.
    "lib_mirror": ("mirror", Record("sg13_lv_pmos", 4, 2, fingers=1, pattern="ABBA", dummies=1, ring="ntap")),
    "lib_mirror_p2": ("mirror", Record("sg13_lv_pmos", 4, 2, fingers=1, pattern="ABBBBA", dummies=1, ring="ntap")),
    "lib_mirror_n": ("mirror", Record("sg13_lv_nmos", 2, 1, fingers=2, pattern="ABBA", dummies=1, ring="ptap")),
    "lib_mirror_n4": ("mirror", Record("sg13_lv_nmos", 2, 4, fingers=1, pattern="ABBA", dummies=1, ring="double")),
    # Common-gate rows for the library's growth: an nmos cascode pair and a single pmos current source.
    "lib_mos_n": ("mos", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="ABBA", dummies=1, ring="ptap")),
    "lib_mos_p": ("mos", Record("sg13_lv_pmos", 2, 2, fingers=2, pattern="A", dummies=1, ring="ntap")),
    # A ring alone of each kind, sized round the row its record describes.
    "lib_ring_ptap": ("ring", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="A", dummies=0, ring="ptap")),
    "lib_ring_ntap": ("ring", Record("sg13_lv_pmos", 2, 1, fingers=1, pattern="A", dummies=0, ring="ntap")),
    "lib_ring_double": ("ring", Record("sg13_lv_nmos", 2, 1, fingers=1, pattern="A", dummies=0, ring="double")),
    # Reference unit-capacitor array; the one-capacitor form of the integrating capacitor; the smallest unit.
    "lib_caps": ("caps", Record("cap_cmim", 5, 5, fingers=3, pattern="AB/BA", dummies=1)),
    "lib_caps_a16": ("caps", Record("cap_cmim", 6, 6, fingers=4, pattern="A", dummies=1)),
    "lib_caps_min": ("caps", Record("cap_cmim", 2.4, 2.4, fingers=3, pattern="AB/BA", dummies=1)),
    # The OTA's primitive cells, named by their roles
    **ota.RECORDS,
}

# Blocks: name -> description
BLOCKS = {ota.NAME: ota.block()}


def part(name: str):
    return PARTS[CELLS[name][0]]


def record(name: str) -> Record:
    return CELLS[name][1]


def check(name: str) -> None:
    """Part-level rules beyond the record's own."""
    check_part(*CELLS[name])


def check_part(kind: str, rec: Record) -> None:
    if kind not in PARTS:
        raise RecordError("part", kind, "one of " + ", ".join(sorted(PARTS)))
    if kind == "caps":
        if not rec.is_cap:
            raise RecordError("device", rec.device, "a caps array takes cap_cmim")
        return
    if rec.is_cap:
        raise RecordError("device", rec.device, f"a {kind} takes sg13_lv_nmos or sg13_lv_pmos")
    if kind in ("pair", "mirror") and rec.letters != ["A", "B"]:
        raise RecordError("pattern", rec.pattern, f"a {kind} has the letters A and B")
    if kind == "mos" and rec.letters not in mos.LETTER_SETS:
        raise RecordError("pattern", rec.pattern, "a mos part has the letter A alone, or the letters A and B")
    if kind == "ring" and rec.ring == "none":
        raise RecordError("ring", rec.ring, "a ring cell needs a ring")


def check_block(name: str) -> None:
    """A block's wiring against its parts, each instance's record against its part, and each instance's cell
    as the catalogue holds it."""
    block = BLOCKS[name]
    for inst in block.instances:
        check_part(inst.part, inst.record)
        if CELLS.get(inst.cell) != (inst.part, inst.record):
            raise RecordError("cell", inst.cell, f"the catalogue's part and record (block {name})")
    blocks.check(block, lambda part, rec: PARTS[part].ports(rec))


def load_cases(folder: str) -> dict:
    """Cells from record files FOLDER/PART/NAME.json, each checked as a record and against its part."""
    out = {}
    if not os.path.isdir(folder):
        raise RecordError("cases", folder, "a folder of PART/NAME.json record files")
    for kind in sorted(os.listdir(folder)):
        sub = os.path.join(folder, kind)
        if not os.path.isdir(sub):
            continue
        for f in sorted(os.listdir(sub)):
            if not f.endswith(".json"):
                continue
            path = os.path.join(sub, f)
            try:
                with open(path) as fh:
                    rec = Record.from_json(fh.read())
                check_part(kind, rec)
            except RecordError as e:
                raise RecordError(e.field, e.value, f"{e.limit} (in {path})") from None
            out[f[:-len(".json")]] = (kind, rec)
    if not out:
        raise RecordError("cases", folder, "at least one PART/NAME.json record file")
    return out
