"""Geometry checks on the generated GDS (architecture §4): what must exist comes from
build/gds/CELL.expect.json, what exists is read from the GDS alone."""
