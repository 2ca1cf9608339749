"""Expectations: what must exist in a cell's GDS, written from its record.

build/gds/CELL.expect.json holds the matched groups (letter -> the drain or top-plate net that names it),
the row pattern with its dummies (a cap array's rows, top first), the bulk net, the rings with kind and net
(inside out), the box each ring guards, a cap array's shield net and the nets its bottom plate may be on,
and the ports. A block's holds its own rings and its instances, each with its primitive's expectation, its
transform and its port-to-net map. The geometry checks read what must exist from here only; a key that a check
reads and the expectation lacks fails that check.
"""
from __future__ import annotations

import json

from . import cells
from .parts import caps, mirror, ring

# Keys each part's expectation holds
MOS_KEYS = ("cell", "part", "record", "ports", "rings", "groups", "bulk", "rows")
KEYS = {
    "pair": MOS_KEYS,
    "mirror": MOS_KEYS,
    "mos": MOS_KEYS,
    "ring": ("cell", "part", "record", "ports", "rings", "guards"),
    "caps": ("cell", "part", "record", "ports", "rings", "groups", "array", "shield", "bottom"),
}

# Keys of a block's expectation, and of each of its instances; the checks read these instance by instance
BLOCK_KEYS = ("cell", "part", "ports", "rings", "instances")
INSTANCE_KEYS = ("name", "cell", "trans", "nets", "expect")

# Keys each geometry check reads, by part; none where the check has nothing to check on that part
MOS_ROWS = ("groups", "bulk", "rows")
READS = {
    "centroid": {"pair": MOS_ROWS, "mirror": MOS_ROWS, "mos": MOS_ROWS, "ring": (), "caps": ("groups",)},
    "pattern": {"pair": MOS_ROWS, "mirror": MOS_ROWS, "mos": MOS_ROWS, "ring": (),
                "caps": ("groups", "shield", "array")},
    "guard ring": {"pair": ("rings",), "mirror": ("rings",), "mos": ("rings",), "ring": ("rings", "guards"),
                   "caps": ("rings",)},
    "shield": {"pair": (), "mirror": (), "mos": (), "ring": (), "caps": ("groups", "shield", "bottom")},
}


def lacks(e: dict, check: str) -> str | None:
    """Why a check cannot run on an expectation: no part, a part it has no rule for, or a key it reads absent.
    None where it can run. A present but empty list (rings [] for ring none) is a value, not an absence."""
    part = e.get("part")
    if part is None:
        return "the expectation names no part"
    if part not in READS[check]:
        return f"no {check} rule for part {part!r}"
    missing = [k for k in READS[check][part] if k not in e]
    if missing:
        return f"the expectation of part {part} lacks {', '.join(missing)}"
    return None


def expectation(name: str, guarded_box=None) -> dict:
    kind, rec = cells.CELLS[name]
    part = cells.part(name)
    e = {"cell": name, "part": kind, "record": rec.to_dict(), "ports": part.ports(rec),
         "rings": [{"kind": k, "net": ring.NET[k]} for k in ring.kinds(rec)]}
    if guarded_box is not None:
        e["guards"] = list(guarded_box)
    if kind in ("pair", "mos"):
        e["groups"] = {c: {"net": net} for c, net in part.terminals(rec).items()}
        e["bulk"] = part.bulk(rec)
        e["rows"] = [rec.row()]
    if kind == "mirror":
        e["groups"] = {c: {"net": net} for c, net in mirror.terminals(rec).items()}
        e["bulk"] = mirror.bulk(rec)
        e["rows"] = [rec.row(), rec.row()]
    if kind == "caps":
        e["groups"] = {c: {"net": net} for c, net in caps.terminals(rec).items()}
        e["array"] = rec.array()
        e["shield"] = caps.GROUND
        e["bottom"] = [caps.BOTTOM]
    return e


def block_expectation(name: str, placed: list, guards: dict) -> dict:
    """A block's expectation: its own rings, and each instance with its primitive's expectation, its
    transform [x, y, orientation] and the map from its ports to the block's nets.
    placed: (instance, cell, db.Trans) in placement order; guards: cell -> the box a ring cell guards."""
    block = cells.BLOCKS[name]
    nets = {i.name: dict(i.nets) for i in block.instances}
    instances = []
    for inst, cell, trans in placed:
        instances.append({"name": inst, "cell": cell,
                          "trans": [trans.disp.x, trans.disp.y, "MX" if trans.is_mirror() else "R0"],
                          "nets": nets[inst], "expect": expectation(cell, guards.get(cell))})
    return {"cell": name, "part": "block", "ports": list(block.ports),
            "rings": [{"kind": k, "net": ring.NET[k]} for k in block.rings], "instances": instances}


def dumps(e: dict) -> str:
    return json.dumps(e, indent=1, sort_keys=True) + "\n"
