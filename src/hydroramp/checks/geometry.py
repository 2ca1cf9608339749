"""make check-geometry: every geometry check on every built cell, one line a check and a cell.

python -m hydroramp.checks.geometry [--gds build/gds] [--cases tests/cases] [CELL ...]
Each cell is checked against its record now: the catalogue's, or with --cases the record file CASES/PART/CELL.json.
A block is checked instance by instance in place, each against its primitive's expectation, and its own rings
round all its instances.
A view built from another record, a cell in neither, and a missing, empty or unreadable GDS or expectation file
fail every check of that cell. Exits 1 on any failure.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

from .. import cells
import klayout.db as db

from ..expect import BLOCK_KEYS, INSTANCE_KEYS, KEYS
from ..parts import ring as ringpart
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


def _trans(value, where: str) -> "db.Trans":
    """[x, y, orientation] of an instance as a db.Trans."""
    if not (isinstance(value, list) and len(value) == 3 and all(isinstance(v, int) for v in value[:2])
            and value[2] in ("R0", "MX")):
        raise ViewError(f"{where}: transform {value!r} is not [x, y, R0 or MX]")
    return db.Trans(0, value[2] == "MX", value[0], value[1])


def _same_block(exp: str, expect: dict, block) -> None:
    """The expectation's instances, records, nets and rings are the block's as it is described now."""
    try:
        built = [(i["name"], i["cell"], _record(i["expect"]["record"], exp), i["nets"])
                 for i in expect["instances"]]
    except (KeyError, TypeError) as e:
        raise ViewError(f"{exp}: an instance cannot be read ({type(e).__name__}: {e})") from None
    now = [(i.name, i.cell, i.record, dict(i.nets)) for i in block.instances]
    if sorted(built, key=repr) != sorted(now, key=repr):
        names = sorted({b[0] for b in built} ^ {n[0] for n in now}) or sorted(
            b[0] for b in built if b not in now)
        raise ViewError(f"{exp} was built from another description of {block.name} than the catalogue's "
                        f"(instance {', '.join(names)}): rebuild the views")
    try:
        rings = [(r["kind"], r["net"]) for r in expect["rings"]]
    except (KeyError, TypeError) as e:
        raise ViewError(f"{exp}: a ring cannot be read ({type(e).__name__}: {e})") from None
    if rings != [(k, ringpart.NET[k]) for k in block.rings]:
        raise ViewError(f"{exp} was built with other rings than {block.name} has now: rebuild the views")


def run_block(gds_dir: str, name: str, block=None) -> list[tuple[str, bool, str]]:
    """Every check on each instance of block NAME in place, against its primitive's expectation, and the
    guard ring check of the block's own rings on the whole block. block: its description now; none takes
    the catalogue's."""
    gds = os.path.join(gds_dir, f"{name}.gds")
    exp = os.path.join(gds_dir, f"{name}.expect.json")
    try:
        block = block or cells.BLOCKS.get(name)
        if block is None:
            raise ViewError(f"{name} is no block of the catalogue")
        try:
            expect = json.loads(_read(exp))
        except (json.JSONDecodeError, UnicodeDecodeError) as e:
            raise ViewError(f"{exp} cannot be read ({e})") from None
        if not isinstance(expect, dict) or expect.get("cell") != name or expect.get("part") != "block":
            raise ViewError(f"{exp} is not the expectation of block {name}")
        missing = [k for k in BLOCK_KEYS if k not in expect]
        if missing:
            raise ViewError(f"{exp} lacks {', '.join(missing)}")
        for i in expect["instances"]:
            lack = [k for k in INSTANCE_KEYS if not isinstance(i, dict) or k not in i]
            if lack:
                raise ViewError(f"{exp}: an instance lacks {', '.join(lack)}")
        _same_block(exp, expect, block)
        _read(gds)
        whole = View(gds)
        placed = {(i.cell.name, i.trans) for i in whole.top.each_inst()}
        views = []
        for i in expect["instances"]:
            t = _trans(i["trans"], exp)
            if (i["cell"], t) not in placed:
                views.append((i, ViewError(f"not placed at ({t.disp.x / 1000:.3f}, {t.disp.y / 1000:.3f}) µm "
                                           f"{i['trans'][2]} in the layout")))
            else:
                views.append((i, View(gds, i["cell"], t)))
    except ViewError as e:
        return [(c.NAME, False, str(e)) for c in CHECKS]
    out = []
    for c in CHECKS:
        fails, passes = [], 0
        for i, view in views:
            where = f"{i['name']} ({i['cell']})"
            if isinstance(view, ViewError):
                fails.append(f"{where}: {view}")
                continue
            try:
                ok, text = c.check(view, i["expect"])
            except Exception as e:  # a check that crashes fails
                ok, text = False, f"crashed: {type(e).__name__}: {e}"
            if ok:
                passes += 1
            else:
                fails.append(f"{where}: {text}")

        # The block's own rings round every device of the block
        own = []
        if c is ring:
            devices = ring.guarded(whole, {})
            for r in expect["rings"]:
                if not devices:
                    fails.append(f"block {name}: no device in the layout for its ring to guard")
                    continue
                ok, text = ring.one(whole, r["kind"], r["net"], devices)
                if ok:
                    own.append(f"block {text}")
                else:
                    fails.append(f"block {name}: {text}")
        if fails:
            out.append((c.NAME, False, "; ".join(fails)))
        else:
            out.append((c.NAME, True, "; ".join([f"{passes} instances pass"] + own)))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="check-geometry")
    ap.add_argument("--gds", default="build/gds")
    ap.add_argument("--cases", help="folder of record files PART/NAME.json, checked besides the catalogue")
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    known = {name: (entry, "in the catalogue") for name, entry in cells.CELLS.items()}
    names = a.cells or list(cells.CELLS) + list(cells.BLOCKS)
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
        if name in cells.BLOCKS and a.cases is None:
            results = run_block(a.gds, name)
        elif name in known:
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
