"""Every view of a set of cells, moved into place only when all views of every cell are made.

python -m hydroramp.views [--path auto|hdl21|plain] [--cases DIR | --records FILE] --out DIR
writes DIR/cells/NAME.spice, DIR/gds/NAME.gds, DIR/gds/NAME.expect.json and DIR/lef/NAME.lef for the catalogue,
and its blocks, or for the record files DIR/PART/NAME.json with --cases, or for the OTA and its five cells from
the records file FILE ({cell: [part, record fields]}) with --records, then DIR/report.json last.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import shutil
import subprocess
import sys
import tempfile

from . import cells, netlist
from .blocks import ota
from .record import RecordError

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout", "build.py")

# View kind: (folder under --out, file ending). The expectation goes last, because it carries the record
# that check-geometry compares.
VIEWS = {"spice": ("cells", ".spice"), "gds": ("gds", ".gds"), "lef": ("lef", ".lef"),
         "expect": ("gds", ".expect.json")}

# Written by the venv step into the venv: how the optional Hdl21 install went
INSTALL_NOTE = "hdl21-install.txt"


class ViewsError(Exception):
    """A view that could not be made. One line; nothing was moved into place."""


def klayout_path() -> str | None:
    if os.environ.get("KLAYOUT_PATH"):
        return os.environ["KLAYOUT_PATH"]
    if os.environ.get("PDK_ROOT"):
        return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    return None


def install_note() -> str:
    """How the venv's optional Hdl21 install went, as the venv step wrote it."""
    try:
        with open(os.path.join(sys.prefix, INSTALL_NOTE)) as f:
            return f.read().strip() or "no note"
    except OSError:
        return "no note (not made by the venv step)"


def netlist_path(path: str) -> tuple[str, str]:
    """(path that runs, why), decided once for a build."""
    if path != "auto":
        return path, f"path forced to {path}"
    ok, why = netlist.hdl21_available()
    if ok:
        return "hdl21", why
    return "plain", f"{why}; hdl21 install: {install_note()}"


def versions() -> dict:
    from importlib.metadata import version
    out = {"python": platform.python_version()}
    for mod in ("hdl21", "ihp-hdl21", "vlsirtools", "klayout"):
        try:
            out[mod.replace("-", "_")] = version(mod)
        except Exception as e:
            out[mod.replace("-", "_")] = f"not installed ({type(e).__name__})"
    try:
        run = subprocess.run([klayout_exe(), "-v"], capture_output=True, text=True, timeout=60)
        out["klayout_app"] = run.stdout.strip()
    except (OSError, subprocess.TimeoutExpired) as e:
        out["klayout_app"] = f"not run ({type(e).__name__})"
    return out


def klayout_exe() -> str:
    return os.environ.get("KLAYOUT") or "klayout"


def _last_line(text: str) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


def _draw(stage: str, todo: dict, blocks: tuple, records: dict = None) -> None:
    """GDS, expectations and LEF of every cell and block into `stage`, from one KLayout run on record files;
    with `records`, the OTA drawn from them."""
    kpath = klayout_path()
    if kpath is None:
        raise ViewsError("set PDK_ROOT (or KLAYOUT_PATH) to find the kit's SG13_dev PCells")
    cases = os.path.join(stage, "records")
    for name, (part, rec) in todo.items():
        os.makedirs(os.path.join(cases, part), exist_ok=True)
        with open(os.path.join(cases, part, f"{name}.json"), "w") as f:
            f.write(rec.to_json())
    args = [klayout_exe(), "-zz", "-r", BUILD, "-rd", "catalogue=no", "-rd", f"cases={cases}",
            "-rd", f"cases_gds={stage}", "-rd", f"cases_lef={stage}", "-rd", f"blocks={' '.join(blocks)}"]
    if records is not None:
        block_records = os.path.join(stage, "block_records.json")
        with open(block_records, "w") as f:
            f.write(cells.dump_records(records))
        args += ["-rd", f"records={block_records}"]
    try:
        run = subprocess.run(args, env=dict(os.environ, KLAYOUT_PATH=kpath), capture_output=True, text=True,
                             timeout=1800)
    except FileNotFoundError:
        raise ViewsError(f"{klayout_exe()} is not on PATH (KLayout draws the GDS)") from None
    except subprocess.TimeoutExpired:
        raise ViewsError("KLayout did not finish within 1800 s") from None
    if run.returncode != 0:
        raise ViewsError(f"KLayout failed (exit {run.returncode}): {_last_line(run.stderr + run.stdout)}")


def make(todo: dict, places: dict, path: str = "auto", blocks: tuple = (), records: dict = None) -> tuple[str, str]:
    """Write every view of the cells `todo` (name -> (part, record)) and of the catalogue's `blocks`, and move
    them into the folders `places` (view kind -> folder) only when all are made. With `records` (the OTA's
    cells, cell -> (part, record), each also in `todo`) the OTA is built from them in place of the catalogue's.
    Returns (path, why) of the netlists. Raises ViewsError, or RecordError for a record its part refuses, with
    nothing moved."""
    if records is None:
        return _make(todo, places, path, blocks, None)
    differ = sorted(c for c, entry in records.items() if todo.get(c) != entry)
    if differ:
        raise ViewsError(f"cell {' '.join(differ)} of the block's records is not among the cells to build")
    saved_cells, saved_blocks = dict(cells.CELLS), dict(cells.BLOCKS)
    try:
        cells.CELLS.update(records)
        cells.BLOCKS[ota.NAME] = ota.block(records)
        return _make(todo, places, path, blocks, records)
    finally:
        cells.CELLS.clear()
        cells.CELLS.update(saved_cells)
        cells.BLOCKS.clear()
        cells.BLOCKS.update(saved_blocks)


def _make(todo: dict, places: dict, path: str, blocks: tuple, records) -> tuple[str, str]:
    for name, (part, rec) in todo.items():
        cells.check_part(part, rec)
    for name in blocks:
        cells.check_block(name)
    for folder in set(places.values()):
        try:
            os.makedirs(folder, exist_ok=True)
        except OSError as e:
            raise ViewsError(f"{folder} cannot be made ({e.strerror})") from None

    # Stage beside the first folder, so that each move is a rename on one file system
    try:
        stage = tempfile.mkdtemp(prefix=".stage-", dir=places["spice"])
    except OSError as e:
        raise ViewsError(f"{places['spice']} cannot be written ({e.strerror})") from None
    try:
        # Netlists
        chosen, why = netlist_path(path)
        saved = dict(cells.CELLS)
        cells.CELLS.update(todo)
        try:
            for name in list(todo) + list(blocks):
                try:
                    text, _ = netlist.text(name, chosen)
                except ImportError as e:
                    raise ViewsError(f"the {chosen} netlist path does not run ({type(e).__name__}: {e})") from None
                with open(os.path.join(stage, f"{name}.spice"), "w") as f:
                    f.write(text)
        finally:
            cells.CELLS.clear()
            cells.CELLS.update(saved)

        # Layout views
        _draw(stage, todo, blocks, records)

        # Every view of every cell made
        made = [(name, kind) for name in list(todo) + list(blocks) for kind in VIEWS]
        for name, kind in made:
            ending = VIEWS[kind][1]
            view = os.path.join(stage, name + ending)
            if not os.path.isfile(view) or os.path.getsize(view) == 0:
                raise ViewsError(f"{name}{ending} was not made")

        # Into place
        for name, kind in made:
            ending = VIEWS[kind][1]
            os.replace(os.path.join(stage, name + ending), os.path.join(places[kind], name + ending))
    except OSError as e:
        raise ViewsError(f"{e.filename or 'a view'} cannot be written ({e.strerror})") from None
    finally:
        shutil.rmtree(stage, ignore_errors=True)
    return chosen, why


def write_report(path: str, names: list, chosen: str, why: str, blocks: list = ()) -> dict:
    """The build's report, written under a temporary name and moved into place."""
    report = {"netlist_path": chosen, "why": why, "cells": sorted(names), "blocks": sorted(blocks),
              "versions": versions()}
    part = path + ".part"
    with open(part, "w") as f:
        json.dump(report, f, indent=1, sort_keys=True)
        f.write("\n")
    os.replace(part, path)
    return report


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="hydroramp.views")
    ap.add_argument("--path", default="auto", choices=["auto", "hdl21", "plain"])
    source = ap.add_mutually_exclusive_group()
    source.add_argument("--cases", help="a folder of record files PART/NAME.json instead of the catalogue")
    source.add_argument("--records", help="a records file of the OTA's cells; builds the OTA and its cells alone")
    ap.add_argument("--out", default="build")
    a = ap.parse_args(argv)
    records = None
    try:
        if a.records:
            records = cells.load_records(a.records)
            todo = dict(records)
            blocks = [ota.NAME]
        elif a.cases:
            todo = cells.load_cases(a.cases)
            clash = sorted(set(todo) & (set(cells.CELLS) | set(cells.BLOCKS)))
            if clash:
                raise ViewsError(f"case {' '.join(clash)} has the name of a catalogue cell")
            blocks = []
        else:
            todo = dict(cells.CELLS)
            blocks = list(cells.BLOCKS)
        places = {kind: os.path.join(a.out, folder) for kind, (folder, _) in VIEWS.items()}
        chosen, why = make(todo, places, a.path, tuple(blocks), records)
        report = write_report(os.path.join(a.out, "report.json"), list(todo), chosen, why, blocks)
    except (ViewsError, RecordError, OSError) as e:
        print(f"views: {e}", file=sys.stderr)
        return 2
    print(f"views: {len(todo)} cells and {len(blocks)} blocks into {a.out}, netlist path {chosen}: {why}")
    print("views: " + ", ".join(f"{k} {v}" for k, v in sorted(report["versions"].items())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
