"""Extracted parasitics of the OTA's cells and wiring from data/parasitics/ota.csv (doc/parasitics.md)."""
from __future__ import annotations

import csv
import hashlib
import math
import os
from dataclasses import dataclass

from .record import Record, RecordError

FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "data",
                    "parasitics", "ota.csv")
COLUMNS = ("key", "kind", "net", "other", "value")
CELL_KINDS = ("cap", "area", "perimeter")
BLOCK_KINDS = ("wiring",)
KINDS = CELL_KINDS + BLOCK_KINDS
BLOCK = "ota"
GROUND = "vss"                  # the substrate of every cell and of the block
COMMAND = "python3 design/parasitics.py --records FILE"


class ParasiticsError(ValueError):
    """A row the table lacks, naming the record and the command that makes it, or a table that cannot be read,
    naming the file and line."""


@dataclass(frozen=True)
class Table:
    path: str
    rows: dict                  # (key, kind) -> {(net, other): value}


def cell_key(part: str, record: Record) -> str:
    """A cell's key: its part and record as the `* record` line of cells/CELL.spice gives them."""
    return f"{part} {record.to_json()}"


def block_key(records: dict) -> str:
    """The block's key from its cells' records (cell -> (part, Record)): the block's name and the first 12 hex
    digits of the sha256 of one line a cell, `CELL PART RECORD`, in sorted cell order."""
    text = "\n".join(f"{cell} {cell_key(*records[cell])}" for cell in sorted(records)) + "\n"
    return f"{BLOCK} {hashlib.sha256(text.encode()).hexdigest()[:12]}"


def _check_key(key: str, kind: str) -> str | None:
    """Why `key` cannot be the key of a row of `kind`, or None."""
    if kind in BLOCK_KINDS:
        name, _, digest = key.partition(" ")
        if name != BLOCK or len(digest) != 12 or any(c not in "0123456789abcdef" for c in digest):
            return f"key {key!r}: a block key, '{BLOCK}' and 12 hex digits"
        return None
    part, _, text = key.partition(" ")
    try:
        record = Record.from_json(text)
    except RecordError as e:
        return f"key {key!r}: PART and a record ({e})"
    if cell_key(part, record) != key:
        return f"key {key!r}: PART and the record as Record.to_json writes it"
    return None


def load(path: str = None) -> Table:
    """The table at `path` (data/parasitics/ota.csv by default). Lines starting with '#' are comments."""
    path = path or FILE
    try:
        with open(path, encoding="utf-8", newline="") as f:
            lines = f.read().split("\n")
    except FileNotFoundError:
        raise ParasiticsError(f"{path}: missing table file; python3 design/parasitics.py writes it") from None
    except (OSError, UnicodeDecodeError) as e:
        raise ParasiticsError(f"{path}: unreadable table file: {e}") from None
    if lines and lines[-1] == "":
        lines.pop()
    header, rows, seen = None, {}, {}
    for n, line in enumerate(lines, 1):
        if line.startswith("#"):
            continue
        where = f"{path}: line {n}"
        try:
            cells = next(csv.reader([line], strict=True))
        except (csv.Error, StopIteration) as e:
            raise ParasiticsError(f"{where}: unparsed line ({e or 'empty'})") from None
        if header is None:
            if tuple(cells) != COLUMNS:
                raise ParasiticsError(f"{where}: header {line!r}, expected {','.join(COLUMNS)}")
            header = cells
            continue
        if len(cells) != len(COLUMNS):
            raise ParasiticsError(f"{where}: unparsed line, {len(cells)} of {len(COLUMNS)} cells")
        key, kind, net, other, text = cells
        if kind not in KINDS:
            raise ParasiticsError(f"{where}: kind {kind!r}, one of {', '.join(KINDS)}")
        why = _check_key(key, kind)
        if why:
            raise ParasiticsError(f"{where}: {why}")
        if not net or not other:
            raise ParasiticsError(f"{where}: empty net or other")
        if kind in ("cap", "wiring") and not net < other:
            raise ParasiticsError(f"{where}: nets {net} and {other}, two nets in sorted order")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ParasiticsError(f"{where}: value {text!r} is not a finite number")
        if (key, kind, net, other) in seen:
            raise ParasiticsError(f"{where}: duplicate row, the same key, kind, net and other as line "
                                  f"{seen[key, kind, net, other]}")
        seen[key, kind, net, other] = n
        rows.setdefault((key, kind), {})[net, other] = value
    if header is None:
        raise ParasiticsError(f"{path}: line {len(lines) + 1}: empty table, no header row")

    # Every area with its perimeter
    for (key, kind, net, other), n in seen.items():
        twin = {"area": "perimeter", "perimeter": "area"}.get(kind)
        if twin and (key, twin, net, other) not in seen:
            raise ParasiticsError(f"{path}: line {n}: {kind} of net {net}, {other} without its {twin} row")
    return Table(path, rows)


def _rows(table: Table, key: str, kind: str, what: str) -> dict:
    found = table.rows.get((key, kind))
    if found is None:
        raise ParasiticsError(f"{table.path}: no {kind} rows for {what}; {COMMAND} makes them, with FILE "
                              f"holding these records")
    return found


def cell_caps(table: Table, part: str, record: Record) -> dict:
    """The extracted capacitances of a cell alone, (net, other) -> F, each unordered pair once in sorted order,
    with the substrate as vss."""
    key = cell_key(part, record)
    return dict(_rows(table, key, "cap", key))


def junction(table: Table, part: str, record: Record) -> dict:
    """The drain and source diffusion of the cell's extracted devices by the net they lie on,
    (net, model) -> (area µm², perimeter µm)."""
    key = cell_key(part, record)
    areas = _rows(table, key, "area", key)
    perimeters = _rows(table, key, "perimeter", key)
    return {pair: (areas[pair], perimeters[pair]) for pair in sorted(areas)}


def wiring(table: Table, records: dict) -> dict:
    """The block's own wiring from its cells' records (cell -> (part, Record)): the extracted block less its
    cells, (net, other) -> F, in the block's nets."""
    key = block_key(records)
    what = f"{key} (" + ", ".join(f"{cell} {cell_key(*records[cell])}" for cell in sorted(records)) + ")"
    return dict(_rows(table, key, "wiring", what))
