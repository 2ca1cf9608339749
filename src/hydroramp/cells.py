"""The cell catalogue: every cell a name and a record. Names are stable role names, the same in every view."""
from __future__ import annotations

import json
import os

from .record import Record, RecordError
from .parts import caps, mirror, mos, pair, ring
from . import blocks
from .blocks import ota, switches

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
    # The reset T-switch's cells
    **switches.RECORDS,
}

# Blocks: name -> description
BLOCKS = {ota.NAME: ota.block(), switches.NAME: switches.block()}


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


def load_records(path: str) -> dict:
    """The OTA's cells from a records file, JSON {cell: [part, record fields]}: every cell of the block once,
    each in the part the block wires and checked against it. Returns cell -> (part, Record)."""
    where = f"(in {path})"
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise RecordError("records", path, f"a readable records file ({e.strerror})") from None
    except UnicodeDecodeError:
        raise RecordError("records", path, "a records file of UTF-8 text") from None
    try:
        entries = json.loads(text)
    except json.JSONDecodeError as e:
        raise RecordError("records", f"line {e.lineno} column {e.colno}", f"valid JSON ({e.msg}) {where}") from None
    if not isinstance(entries, dict):
        raise RecordError("records", type(entries).__name__, f"a JSON object of cell: [part, record] {where}")
    wanted = ota.RECORDS
    unknown = sorted(set(entries) - set(wanted))
    if unknown:
        raise RecordError("cell", " ".join(unknown), f"a cell of block {ota.NAME}, one of "
                                                     f"{', '.join(wanted)} {where}")
    missing = [c for c in wanted if c not in entries]
    if missing:
        raise RecordError("cell", " ".join(missing), f"missing; block {ota.NAME} needs every one of "
                                                     f"{', '.join(wanted)} {where}")
    out = {}
    for cell in wanted:
        entry = entries[cell]
        if not (isinstance(entry, list) and len(entry) == 2 and isinstance(entry[0], str)):
            raise RecordError("cell", cell, f"a pair [part, record fields] {where}")
        kind, fields = entry
        if kind != wanted[cell][0]:
            raise RecordError("part", kind, f"{wanted[cell][0]} for {cell}, the part block {ota.NAME} wires "
                                            f"{where}")
        try:
            rec = Record.from_dict(fields)
            check_part(kind, rec)
        except RecordError as e:
            raise RecordError(e.field, e.value, f"{e.limit} (cell {cell} in {path})") from None
        out[cell] = (kind, rec)

    # The block wired from them
    try:
        blocks.check(ota.block(out), lambda part, rec: PARTS[part].ports(rec))
    except RecordError as e:
        raise RecordError(e.field, e.value, f"{e.limit} {where}") from None
    return out


def dump_records(records: dict) -> str:
    """A records file's text for cell -> (part, Record), as load_records reads it."""
    return json.dumps({cell: [kind, rec.to_dict()] for cell, (kind, rec) in records.items()},
                      indent=1, sort_keys=True) + "\n"
