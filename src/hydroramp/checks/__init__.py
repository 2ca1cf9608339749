"""Geometry checks on the generated GDS: what must exist comes from
build/gds/CELL.expect.json, what exists is read from the GDS alone."""
