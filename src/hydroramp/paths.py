"""Both netlist paths give the same views: a build on the hdl21 path against one on the plain path.

python -m hydroramp.paths HDL21_BUILD PLAIN_BUILD
Each build folder holds report.json and cells/, gds/, lef/, and the same under sweep/. Exits 1 unless the first
reports the hdl21 path, the second the plain path, both hold the same cells and every view is byte-identical.
"""
from __future__ import annotations

import argparse
import filecmp
import json
import os
import sys

from .views import VIEWS

PARTS = ("", "sweep")


class PathError(Exception):
    """A build that is missing, unreadable, on the wrong path, or different from the other."""


def report(build: str) -> dict:
    path = os.path.join(build, "report.json")
    try:
        with open(path) as f:
            out = json.load(f)
    except OSError as e:
        raise PathError(f"{path} cannot be read ({e.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise PathError(f"{path} is not JSON ({e})") from None
    if not isinstance(out, dict) or not isinstance(out.get("netlist_path"), str) \
            or not isinstance(out.get("cells"), list) or not out["cells"] or not isinstance(out.get("blocks"), list):
        raise PathError(f"{path} has no netlist_path, cells and blocks")
    return out


def compare(hdl21_build: str, plain_build: str) -> list[str]:
    """One line a build part that matches; raises PathError on the first difference."""
    lines = []
    for part in PARTS:
        a, b = os.path.join(hdl21_build, part), os.path.join(plain_build, part)
        ra, rb = report(a), report(b)
        for build, got, want in ((a, ra, "hdl21"), (b, rb, "plain")):
            if got["netlist_path"] != want:
                raise PathError(f"{build} took the {got['netlist_path']} path, not {want} "
                                f"({got.get('why', 'no reason given')})")
        if sorted(ra["cells"]) != sorted(rb["cells"]) or sorted(ra["blocks"]) != sorted(rb["blocks"]):
            raise PathError(f"{a} and {b} hold different cells")
        views = [(name, kind) for name in ra["cells"] + ra["blocks"] for kind in VIEWS]
        for name, kind in views:
            folder, ending = VIEWS[kind]
            fa, fb = (os.path.join(x, folder, name + ending) for x in (a, b))
            for f in (fa, fb):
                if not os.path.isfile(f):
                    raise PathError(f"{f} is missing")
            if not filecmp.cmp(fa, fb, shallow=False):
                raise PathError(f"{fa} and {fb} differ")
        lines.append(f"paths: {len(ra['cells'])} cells and {len(ra['blocks'])} blocks of {a} (hdl21) and {b} (plain), "
                     "every view the same bytes")
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="hydroramp.paths")
    ap.add_argument("hdl21_build")
    ap.add_argument("plain_build")
    a = ap.parse_args(argv)
    try:
        lines = compare(a.hdl21_build, a.plain_build)
    except PathError as e:
        print(f"paths: FAIL {e}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
