"""make check-geometry: every geometry check on every built cell, one line a check and a cell.

python -m hydroramp.checks.geometry [--gds build/gds] [--cases tests/cases] [CELL ...]
Each cell is checked against its record now: the catalogue's, or with --cases the record file CASES/PART/CELL.json.
A view built from another record, a cell in neither, and a missing, empty or unreadable GDS or expectation file
fail every check of that cell. Exits 1 on any failure.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

from .. import cells
from ..expect import KEYS
from ..record import Record, RecordError
from . import centroid, pattern, ring, shield
from .gds import View, ViewError

CHECKS = [centroid, pattern, ring, shield]
SHORT = {"centroid": "centroid", "pattern": "pattern", "guard ring": "ring", "shield": "shield"}


def _read(path: str) -> bytes:
    """A view file's bytes; missing, empty or unreadable is a ViewError."""
    if not os.path.lexists(path):
        raise ViewError(f"{path} is missing")
    try:
        with open(path, "rb") as f:
            data = f.read()
    except OSError as e:
        raise ViewError(f"{path} cannot be read ({e.strerror or e})") from None
    if not data:
        raise ViewError(f"{path} is empty (0 bytes)")
    return data


def _record(value, where: str) -> Record:
    if isinstance(value, Record):
        return value
    try:
        return Record.from_dict(value)
    except (RecordError, TypeError) as e:
        raise ViewError(f"{where}: record cannot be read ({e})") from None


def _same_record(exp: str, expect: dict, name: str, part: str, rec: Record, source: str) -> None:
    """The expectation's part and record are the ones the cell has now."""
    if expect.get("part") != part:
        raise ViewError(f"{exp} was built as part {expect.get('part')!r}, not the {part} {source}: rebuild the views")
    if "record" not in expect:
        raise ViewError(f"{exp} holds no record")
    built = _record(expect["record"], exp)
    if built != rec:
        now, then = rec.to_dict(), built.to_dict()
        fields = "; ".join(f"{k} {then[k]} built, {now[k]} now" for k in now if then[k] != now[k])
        raise ViewError(f"{exp} was built from another record of {name} than the one {source} ({fields}): "
                        "rebuild the views")


def run_cell(gds_dir: str, name: str, expected: tuple | None = None,
             source: str | None = None) -> list[tuple[str, bool, str]]:
    """Every check on GDS_DIR/NAME.gds against GDS_DIR/NAME.expect.json.

    expected: (part, record) that the cell has now, the record a Record or its dict; none takes the catalogue's
    entry, and a name not in the catalogue then fails. source: where expected comes from, for the messages
    ('in the catalogue', 'in tests/cases/pair/NAME.json'; 'given' where none is named)."""
    gds = os.path.join(gds_dir, f"{name}.gds")
    exp = os.path.join(gds_dir, f"{name}.expect.json")
    try:
        if expected is None:
            if name not in cells.CELLS:
                raise ViewError(f"{name} is not in the catalogue, and no part and record were given to check "
                                "it against")
            expected, source = cells.CELLS[name], "in the catalogue"
        source = source or "given"
        part, rec = expected[0], _record(expected[1], f"the record given for {name}")
        try:
            expect = json.loads(_read(exp))
        except (json.JSONDecodeError, UnicodeDecodeError) as e:
            raise ViewError(f"{exp} cannot be read ({e})") from None
        if not isinstance(expect, dict) or expect.get("cell") != name:
            raise ViewError(f"{exp} is not the expectation of {name}")
        _same_record(exp, expect, name, part, rec, source)
        if part not in KEYS:
            raise ViewError(f"{name}: no geometry checks for part {part!r}")
        missing = [k for k in KEYS[part] if k not in expect]
        if missing:
            raise ViewError(f"{exp} lacks {', '.join(missing)}")
        _read(gds)
        view = View(gds)
    except ViewError as e:
        return [(c.NAME, False, str(e)) for c in CHECKS]
    out = []
    for c in CHECKS:
        try:
            ok, text = c.check(view, expect)
        except Exception as e:  # a check that crashes fails
            ok, text = False, f"crashed: {type(e).__name__}: {e}"
        out.append((c.NAME, ok, text))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="check-geometry")
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("--cases", help="folder of record files PART/NAME.json, checked besides the catalogue")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    known = {name: (entry, "in the catalogue") for name, entry in cells.CELLS.items()}
    names = a.cells or list(cells.CELLS)
    if a.cases is not None:
        try:
            cases = cells.load_cases(a.cases)
        except RecordError as e:
            print(f"check-geometry: {e}")
            return 1
        clash = sorted(set(cases) & set(cells.CELLS))
        if clash:
            print(f"check-geometry: case {' '.join(clash)} has the name of a catalogue cell")
            return 1
        for name, entry in cases.items():
            known[name] = (entry, f"in {os.path.join(a.cases, entry[0], name)}.json")
        names = a.cells or list(cases)
    failed = 0
    for name in names:
        if name in known:
            entry, source = known[name]
            results = run_cell(a.gds, name, entry, source)
        else:
            text = (f"{name} is in neither the catalogue nor {a.cases}" if a.cases is not None
                    else f"{name} is not in the catalogue")
            results = [(c.NAME, False, text) for c in CHECKS]
        for check, ok, text in results:
            # A passing line names the check by its short id, so that a check's name (such as
            # "guard ring") is printed only where that check fails.
            print(f"FAIL {check} {name}: {text}" if ok is False else f"pass {SHORT[check]} {name}: {text}")
            failed += not ok
    print(f"check-geometry: {failed} failed of {len(names) * len(CHECKS)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
