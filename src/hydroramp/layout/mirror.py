"""The mirror cell: the mirror row, the cascode row above it and Metal3 straps between them, inside its rings."""
from __future__ import annotations

from .shapes import db, box, via2, label, bbox_of, snap
from . import layers as L
from . import rules as R
from . import mosrow
from .pair import draw_rings, label_rings, island, bulk_to_ring
from ..parts import mirror as mirrorpart
from ..parts import ring as ringpart

# Nets that join the two rows, each on a Metal3 strap in a gap between fingers
LINKS = ["mid_a", "mid_b", "ref"]
PORTS = ["ref", "out", "cas"]


def _bus(row, net):
    return row.top.get(net) or row.bottom.get(net)


def draw_mirror(layout, name, rec):
    cell = layout.create_cell(name)
    kinds = ringpart.kinds(rec)
    bulk = mirrorpart.bulk(rec)
    taps = not kinds or ringpart.NET[kinds[0]] != bulk
    lower_nets, upper_nets = mirrorpart.rows(rec)

    # Mirror row at the bottom
    lower = mosrow.draw(cell, rec, {**lower_nets, "bulk": bulk}, taps=taps, prefix=f"{name}_mirror")

    # Cascode row in a subcell, placed ROW_GAP above the mirror row's top bus
    sub = layout.create_cell(f"{name}_cascode_row")
    upper = mosrow.draw(sub, rec, {**upper_nets, "bulk": bulk}, taps=taps, prefix=f"{name}_cascode")
    low = min([b[0] for b in upper.bottom.values()] + [t.bottom for t in upper.taps])
    high = max(b[1] for b in lower.top.values())
    dy = high + R.ROW_GAP - low
    cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(db.Vector(0, dy))))
    upper = upper.moved(dy, cell)

    # Straps between the rows
    if len(lower.gaps) < len(LINKS):
        raise ValueError(f"{name}: {len(lower.gaps)} gaps between fingers, {len(LINKS)} straps to place")
    for net, x in zip(LINKS, lower.gaps):
        ys = [snap(sum(_bus(lower, net)) // 2), snap(sum(_bus(upper, net)) // 2)]
        for y in ys:
            via2(cell, x, y)
        h = R.STRAP_W // 2
        box(cell, L.METAL3, x - h, ys[0] - R.VIA2 // 2 - R.VIA2_END, x + h, ys[1] + R.VIA2 // 2 + R.VIA2_END)

    # Row taps: Metal1 joins the end taps across the gap, so that both rows' bulk buses are one net
    if taps:
        bottom = min(t.bottom for t in upper.taps)
        for x0, x1 in lower.tap_x:
            box(cell, L.METAL1, x0, high, x1, bottom)
    contents = bbox_of(cell, [L.ACTIV, L.GATPOLY, L.METAL1, L.METAL2, L.METAL3, L.PSD])
    well = island(cell, [lower, upper], contents) if rec.is_pmos and taps else None
    rings = draw_rings(cell, rec, contents, well)

    # Bulk buses of both rows run out to the ring of the bulk net
    target = next((outer for kind, net, outer in rings if net == bulk), None)
    if target is not None:
        for row in (lower, upper):
            bulk_to_ring(cell, row, bulk, target)

    # Ports on the cascode row's buses at their left end; the bulk on the rings or on the row taps
    for net in PORTS:
        y0, y1 = _bus(upper, net)
        label(cell, 1, net, upper.x0, y0, upper.x0 + (y1 - y0), y1)
    if target is None:
        p = lower.port
        label(cell, 1, bulk, p.left, p.bottom, p.right, p.top)
    label_rings(cell, rings)
    return cell, rings, (lower, upper)
