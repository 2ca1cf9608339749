"""The pair, mos and ring cells: a MOS row inside its rings, with its ports labelled on metal."""
from __future__ import annotations

from .shapes import db, box, via1, label, bbox_of, snap
from . import layers as L
from . import rules as R
from . import mosrow, ring as ringdraw
from ..parts import ring as ringpart
from ..parts import pair as pairpart


def draw_rings(cell, rec, contents: "db.Box", island: "db.Box | None"):
    """Draw the record's rings round `contents`; return [(kind, net, Activ outer box)], inside out."""
    out = []
    kinds = ringpart.kinds(rec)
    if island is not None:
        inner = island.enlarged(R.ISLAND_MARGIN, R.ISLAND_MARGIN)
    else:
        inner = contents.enlarged(R.RING_MARGIN, R.RING_MARGIN)
    for i, kind in enumerate(kinds):
        fill = kind == "ntap" and i == 0 and rec.is_pmos
        outer = ringdraw.draw(cell, kind, inner, fill_well=fill)
        out.append((kind, ringpart.NET[kind], outer))
        inner = outer.enlarged(R.RING_GAP, R.RING_GAP)
    return out


def label_rings(cell, rings):
    """Label each ring's net on its Metal1, at the middle of its left side."""
    for kind, net, outer in rings:
        ym = snap(outer.center().y)
        label(cell, 0, net, outer.left, ym - R.TAP_W // 2, outer.left + R.TAP_W, ym + R.TAP_W // 2)


def island(cell, rows, contents: "db.Box") -> "db.Box":
    """One NWell island over pmos rows with taps of their own; returns its box."""
    b = bbox_of(cell, [L.NWELL]) + contents
    for row in rows:
        for t in row.taps:
            b += t.enlarged(R.NW_ENC, R.NW_ENC)
    box(cell, L.NWELL, b.left, b.bottom, b.right, b.top)
    return b


def bulk_to_ring(cell, row, bulk: str, target: "db.Box") -> None:
    """Run the row's bulk buses out to the ring `target` of the bulk net, with a Via1 on it."""
    for net, (y0, y1) in list(row.top.items()) + list(row.bottom.items()):
        if net not in (bulk, bulk + "_g"):
            continue
        xl, xr = target.left + R.TAP_W // 2, target.right - R.TAP_W // 2
        box(cell, L.METAL2, xl - R.BUS_W // 2, y0, xr + R.BUS_W // 2, y1)
        for x in (xl, xr):
            via1(cell, x, snap((y0 + y1) // 2))


def pair_nets(rec) -> dict:
    """The pair's nets of each letter, letter -> (drain, gate, source): a common source."""
    return {c: (f"d{c.lower()}", f"g{c.lower()}", "s") for c in rec.letters}


def draw_pair(layout, name, rec):
    return draw_row(layout, name, rec, pair_nets(rec))


def draw_row(layout, name, rec, nets):
    """One row of `rec` with nets letter -> (drain, gate, source), inside its rings; the bulk is vdd for
    pmos and vss for nmos. Returns the cell, its rings and the row."""
    cell = layout.create_cell(name)
    kinds = ringpart.kinds(rec)
    bulk = pairpart.bulk(rec)
    taps = not kinds or ringpart.NET[kinds[0]] != bulk
    row = mosrow.draw(cell, rec, {**nets, "bulk": bulk}, taps=taps, prefix=name)
    contents = bbox_of(cell, [L.ACTIV, L.GATPOLY, L.METAL1, L.METAL2, L.PSD])

    # A pmos row with its own taps sits in an NWell island
    well = island(cell, [row], contents) if rec.is_pmos and taps else None
    rings = draw_rings(cell, rec, contents, well)

    # Bulk buses run out to the ring of the bulk net
    target = next((outer for kind, net, outer in rings if net == bulk), None)
    if target is not None:
        bulk_to_ring(cell, row, bulk, target)

    # Ports: the signal buses at their left end, the ring nets on the rings, else the bulk on its tap strap
    for net, (y0, y1) in list(row.top.items()) + list(row.bottom.items()):
        if net in (bulk, bulk + "_g"):
            continue
        label(cell, 1, net, row.x0, y0, row.x0 + (y1 - y0), y1)
    if target is None:
        p = row.port
        label(cell, 1, bulk, p.left, p.bottom, p.right, p.top)
    label_rings(cell, rings)
    return cell, rings, row


def draw_ring(layout, name, rec):
    """A ring alone, sized round the row its record describes (the row is drawn to measure it, then removed)."""
    cell = layout.create_cell(name)
    scratch = layout.create_cell(name + "_scratch")

    # Nets of every letter, as in draw_pair
    nets = {**pair_nets(rec), "bulk": pairpart.bulk(rec)}
    mosrow.draw(scratch, rec, nets, taps=False, prefix=name + "_scratch")
    contents = bbox_of(scratch, [L.ACTIV, L.GATPOLY, L.METAL1, L.METAL2, L.PSD])
    scratch.prune_cell()
    rings = draw_rings(cell, rec, contents, None)
    label_rings(cell, rings)
    return cell, rings, contents
