"""make check-geometry: every geometry check on every built cell, one line a check and a cell.

python -m hydroramp.checks.geometry [--gds build/gds] [CELL ...]
Exits 1 on any failure; a missing GDS or expectation file is a failure of every check of that cell.
"""
from __future__ import annotations

import argparse
import json
import os
import sys

from .. import cells
from . import centroid, pattern, ring, shield
from .gds import View, ViewError

CHECKS = [centroid, pattern, ring, shield]
SHORT = {"centroid": "centroid", "pattern": "pattern", "guard ring": "ring", "shield": "shield"}


def run_cell(gds_dir: str, name: str) -> list[tuple[str, bool, str]]:
    gds = os.path.join(gds_dir, f"{name}.gds")
    exp = os.path.join(gds_dir, f"{name}.expect.json")
    try:
        if not os.path.isfile(exp):
            raise ViewError(f"{exp} is missing")
        try:
            with open(exp) as f:
                expect = json.load(f)
        except (json.JSONDecodeError, UnicodeDecodeError) as e:
            raise ViewError(f"{exp} cannot be read ({e})") from None
        if not isinstance(expect, dict) or expect.get("cell") != name:
            raise ViewError(f"{exp} is not the expectation of {name}")
        if not os.path.isfile(gds):
            raise ViewError(f"{gds} is missing")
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
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    names = a.cells or list(cells.CELLS)
    failed = 0
    for name in names:
        for check, ok, text in run_cell(a.gds, name):
            # A passing line names the check by its short id, so that a check's name (such as
            # "guard ring") is printed only where that check fails.
            print(f"FAIL {check} {name}: {text}" if ok is False else f"pass {SHORT[check]} {name}: {text}")
            failed += not ok
    print(f"check-geometry: {failed} failed of {len(names) * len(CHECKS)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
