"""hydroramp-cell: one cell of your own from a record file, in every view, with its geometry checks.

hydroramp-cell PART RECORD.json NAME --out DIR
writes DIR/NAME.spice, DIR/NAME.gds, DIR/NAME.expect.json and DIR/NAME.lef, all four or none. Any error prints
one line and exits 2, leaving the folder as it was; a failing geometry check exits 1.
"""
from __future__ import annotations

import argparse
import os
import re
import sys

from . import cells, views
from .checks import geometry
from .record import Record, RecordError

NAME = re.compile(r"[a-z][a-z0-9_]{0,63}\Z")


class Parser(argparse.ArgumentParser):
    """Usage errors in one line, exit 2."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (see {self.prog} --help)\n")


def fail(text: str) -> int:
    print(f"hydroramp-cell: {text}", file=sys.stderr)
    return 2


def main(argv=None) -> int:
    ap = Parser(prog="hydroramp-cell", description="Build one cell from a record file.")
    ap.add_argument("part", help="one of " + ", ".join(sorted(cells.PARTS)))
    ap.add_argument("record", help="the record as JSON")
    ap.add_argument("name", help="the cell name, up to 64 lower-case letters, digits and '_'")
    ap.add_argument("--out", required=True, help="folder for the views")
    a = ap.parse_args(argv)

    # Everything is checked before the first file is written
    try:
        with open(a.record) as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        return fail(f"{a.record} cannot be read ({getattr(e, 'strerror', None) or type(e).__name__})")
    try:
        rec = Record.from_json(text)
        cells.check_part(a.part, rec)
    except RecordError as e:
        return fail(str(e))
    if not NAME.match(a.name):
        return fail(f"name {a.name[:80]!r}: up to 64 lower-case letters, digits and '_', starting with a letter")
    if views.klayout_path() is None:
        return fail("set PDK_ROOT (or KLAYOUT_PATH) to find the kit's SG13_dev PCells")

    # Every view, moved into place together
    try:
        views.make({a.name: (a.part, rec)}, {kind: a.out for kind in views.VIEWS})
    except (views.ViewsError, RecordError) as e:
        return fail(str(e))
    for _, ending in views.VIEWS.values():
        print(f"wrote {os.path.join(a.out, a.name + ending)}")

    # Geometry checks
    failed = 0
    for check, ok, text in geometry.run_cell(a.out, a.name, (a.part, rec)):
        print(f"{'pass' if ok else 'FAIL'} {geometry.SHORT[check] if ok else check} {a.name}: {text}")
        failed += not ok
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
