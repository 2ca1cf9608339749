"""Write the SPICE views CELL.spice and a report (which netlist path ran, and why).

python -m hydroramp.views [--path auto|hdl21|plain] [--cells DIR] [--report FILE] [--cases DIR]
With --cases, the cells are the record files DIR/PART/NAME.json instead of the catalogue.
"""
from __future__ import annotations

import argparse
import json
import os
import platform
import sys

from . import cells, netlist


def versions() -> dict:
    out = {"python": platform.python_version()}
    for mod in ("hdl21", "ihp_hdl21", "vlsirtools", "klayout"):
        try:
            from importlib.metadata import version
            out[mod] = version(mod.replace("_", "-"))
        except Exception as e:
            out[mod] = f"not installed ({type(e).__name__})"
    return out


def write_cell(name: str, part: str, record_json: str, out_dir: str, path: str = "auto") -> str:
    """Netlist one cell from a record given as JSON. The record is parsed and validated, and the
    part's rules checked, before any file is opened: a bad record writes nothing."""
    from .record import Record

    rec = Record.from_json(record_json)
    saved = cells.CELLS.get(name)
    cells.CELLS[name] = (part, rec)
    try:
        text, why = netlist.text(name, path)
    finally:
        if saved is None:
            del cells.CELLS[name]
        else:
            cells.CELLS[name] = saved
    with open(os.path.join(out_dir, f"{name}.spice"), "w") as f:
        f.write(text)
    return why


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="hydroramp.views")
    ap.add_argument("--path", default="auto", choices=["auto", "hdl21", "plain"])
    ap.add_argument("--cells", default="cells")
    ap.add_argument("--report", default="build/report.json")
    ap.add_argument("--cases")
    a = ap.parse_args(argv)
    names = list(cells.CELLS)
    if a.cases:
        cases = cells.load_cases(a.cases)
        clash = sorted(set(cases) & set(cells.CELLS))
        if clash:
            ap.error(f"case {' '.join(clash)} has the name of a catalogue cell")
        cells.CELLS.update(cases)
        names = list(cases)
    os.makedirs(a.cells, exist_ok=True)
    paths = {}
    for name in names:
        text, why = netlist.text(name, a.path)
        with open(os.path.join(a.cells, f"{name}.spice"), "w") as f:
            f.write(text)
        paths[name] = why
    os.makedirs(os.path.dirname(a.report) or ".", exist_ok=True)
    report = {"netlist_path": sorted(set(paths.values())), "cells": sorted(names), "versions": versions()}
    with open(a.report, "w") as f:
        json.dump(report, f, indent=1, sort_keys=True)
        f.write("\n")
    print(f"views: {len(paths)} netlists, path {', '.join(report['netlist_path'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
