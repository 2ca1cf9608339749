"""hydroramp-cell: one cell of your own from a record file, in every view, with its geometry checks.

hydroramp-cell PART RECORD.json NAME --out DIR
writes DIR/NAME.spice, DIR/NAME.gds, DIR/NAME.expect.json and DIR/NAME.lef. A bad record writes nothing
and exits 2 with the RecordError text; a failing geometry check exits 1.
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile

from . import cells, views
from .checks import geometry
from .record import Record, RecordError

BUILD = os.path.join(os.path.dirname(os.path.abspath(__file__)), "layout", "build.py")
NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


def klayout_path() -> str | None:
    if os.environ.get("KLAYOUT_PATH"):
        return os.environ["KLAYOUT_PATH"]
    if os.environ.get("PDK_ROOT"):
        return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    return None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="hydroramp-cell", description="Build one cell from a record file.")
    ap.add_argument("part", help="one of " + ", ".join(sorted(cells.PARTS)))
    ap.add_argument("record", help="the record as JSON")
    ap.add_argument("name", help="the cell name, lower-case letters, digits and '_'")
    ap.add_argument("--out", required=True, help="folder for the views")
    a = ap.parse_args(argv)

    # Everything is checked before the first file is written
    try:
        with open(a.record) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        print(f"hydroramp-cell: {a.record} cannot be read ({e})", file=sys.stderr)
        return 2
    try:
        rec = Record.from_json(text)
        cells.check_part(a.part, rec)
    except RecordError as e:
        print(f"hydroramp-cell: {e}", file=sys.stderr)
        return 2
    if not NAME.match(a.name):
        print(f"hydroramp-cell: name {a.name!r}: lower-case letters, digits and '_', starting with a letter",
              file=sys.stderr)
        return 2
    kpath = klayout_path()
    if kpath is None:
        print("hydroramp-cell: set PDK_ROOT (or KLAYOUT_PATH) to find the kit's SG13_dev PCells", file=sys.stderr)
        return 2

    # SPICE view
    os.makedirs(a.out, exist_ok=True)
    views.write_cell(a.name, a.part, rec.to_json(), a.out)

    # GDS, expectations and LEF from one KLayout run on the record alone
    with tempfile.TemporaryDirectory() as cases:
        os.makedirs(os.path.join(cases, a.part))
        with open(os.path.join(cases, a.part, f"{a.name}.json"), "w") as f:
            f.write(rec.to_json())
        run = subprocess.run(["klayout", "-zz", "-r", BUILD, "-rd", "catalogue=no", "-rd", f"cases={cases}",
                              "-rd", f"cases_gds={a.out}", "-rd", f"cases_lef={a.out}"],
                             env=dict(os.environ, KLAYOUT_PATH=kpath), capture_output=True, text=True, timeout=600)
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr)
        print(f"hydroramp-cell: KLayout failed (exit {run.returncode})", file=sys.stderr)
        return 1
    for ext in (".spice", ".gds", ".expect.json", ".lef"):
        path = os.path.join(a.out, a.name + ext)
        if not os.path.isfile(path):
            print(f"hydroramp-cell: {path} was not written", file=sys.stderr)
            return 1
        print(f"wrote {path}")

    # Geometry checks
    failed = 0
    for check, ok, text in geometry.run_cell(a.out, a.name):
        print(f"{'pass' if ok else 'FAIL'} {geometry.SHORT[check] if ok else check} {a.name}: {text}")
        failed += not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
