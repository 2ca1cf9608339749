"""Block layout: primitive cells placed as instances in rows, wired on Metal2 and Metal3 tracks in channels.

Every primitive port is labelled at the left end of its Metal2 bus, so each port leaves its cell to the left on
a Metal2 stub. The first cell of a row reaches the spine, one Metal3 track a net at the block's left edge; any
other cell reaches a local channel of Metal3 tracks just left of it, and each of those tracks rises into the
channel above its row, where a Metal2 track carries the net to the spine. Rings are tied by Metal3 risers from
their top side. vdd and vss run on Metal4 rails across the block in every channel above a row, joined by the
spine's supply tracks and, for the net of the block's own ring, by that ring. Block ports are labelled in the
top cell only: signal ports on Metal3 at the top of their spine track, supplies on Metal4 at a rail's left end.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .shapes import db, box, via2, via3, stack, label, snap, li
from . import layers as L
from . import rules as R
from . import ring as ringdraw
from ..blocks import SUPPLIES
from ..parts import ring as ringpart

# Orientation -> mirrored about the x axis
ORIENT = {"R0": False, "MX": True}


class BlockLayoutError(Exception):
    """A block that cannot be drawn as described; one line naming the instance, the port and the reason."""


@dataclass
class Primitive:
    cell: object                  # the primitive's klayout.db cell, its box at the origin
    rings: list                   # (kind, net, Activ outer box), inside out
    pins: dict                    # port -> (metal index, pin box)


@dataclass
class Placed:
    name: str
    prim: Primitive
    nets: dict                    # port -> block net
    trans: object = None          # db.Trans of the instance
    box: object = None            # its cell's box in the block
    stubs: list = field(default_factory=list)     # (net, pin box in the block)
    risers: list = field(default_factory=list)    # (net, x, y of the ring's top side)


def pins(cell) -> dict:
    """port -> (metal index, pin box) from the cell's own labels: each text over a pin shape of its metal."""
    layout = cell.layout()
    out = {}
    for i, (_, _, pin, txt) in enumerate(L.METALS):
        shapes = db.Region(cell.shapes(li(layout, pin)))
        for s in cell.shapes(li(layout, txt)).each():
            if not s.is_text():
                continue
            p = s.text.trans.disp
            hit = shapes.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
            if hit.is_empty():
                raise BlockLayoutError(f"{cell.name}: label {s.text.string} lies on no pin shape")
            out[s.text.string] = (i, hit.bbox())
    return out


def _stub_clear(prim: Primitive, port: str, pin: "db.Box") -> None:
    """A port's stub runs from its pin to the cell's left edge on Metal2: nothing else of the cell may lie there."""
    cell = prim.cell
    lane = db.Box(cell.bbox().left - 1, pin.bottom - R.BUS_PITCH + R.BUS_W, pin.left, pin.top + R.BUS_PITCH - R.BUS_W)
    metal = db.Region(cell.begin_shapes_rec(li(cell.layout(), L.METAL2))).merged()
    own = metal.interacting(db.Region(pin))
    other = (metal - own) & db.Region(lane)
    if not other.is_empty():
        raise BlockLayoutError(f"{cell.name}: port {port} is not reachable on Metal2 at the cell's left edge "
                               f"(Metal2 at {other.bbox().left / 1000:.3f} µm is in the way)")


def _tracks(block, nets: list) -> list:
    """The spine's tracks left to right: the block's order first, then every other net in order of first use."""
    return list(block.tracks) + [n for n in nets if n not in block.tracks]


def draw(layout, block, prims: dict):
    """Draw `block` from its primitive cells (cell name -> Primitive). Returns the block cell, each instance's
    (name, cell name, db.Trans) in placement order, and the block's rings as (kind, net, Activ outer box)."""
    placed = {}
    for inst in block.instances:
        prim = prims[inst.cell]
        nets = dict(inst.nets)
        for port in nets:
            if port not in prim.pins:
                raise BlockLayoutError(f"{inst.name}: port {port} of {inst.cell} has no label in its layout")
        placed[inst.name] = Placed(inst.name, prim, nets)
    nets = block.nets()
    supplies = [n for n in SUPPLIES if n in nets]
    spine = _tracks(block, [n for n in nets if n not in supplies] + supplies)
    pitch = R.TRACK_PITCH
    half = R.TRACK_W // 2

    # Spine x positions, then the rows from the bottom up
    margin = R.ISLAND_MARGIN + R.TRACK_CLEAR
    spine_x = [margin + i * pitch + half for i in range(len(spine))]
    x_first = spine_x[-1] + half + R.TRACK_CLEAR
    local = {}                   # instance -> [(net, x)] of its local channel, nearest the cell last
    channels = []                # per row: (y0, y1, {net: y of its Metal2 track}, {supply: y of its rail})
    y = margin
    for r, row in enumerate(block.rows):
        x = x_first
        top = y
        for j, (name, orient) in enumerate(row):
            p = placed[name]
            bb = p.prim.cell.bbox()

            # A local channel between this cell and the one before it, one track a net of its Metal2 ports
            if j > 0:
                own = list(dict.fromkeys(p.nets[port] for port, (metal, _) in p.prim.pins.items() if metal == 1))
                local[name] = [(n, x + R.TRACK_CLEAR + half + i * pitch) for i, n in enumerate(own)]
                x += max(R.CELL_GAP, 2 * R.TRACK_CLEAR + (len(own) - 1) * pitch + R.TRACK_W)
            moved = bb.transformed(db.Trans(0, ORIENT[orient], 0, 0))
            t = db.Trans(0, ORIENT[orient], x - moved.left, y - moved.bottom)
            p.trans, p.box = t, bb.transformed(t)
            x = p.box.right
            top = max(top, p.box.top)

        # The channel above the row: a Metal2 track for each net of a local channel, and the rails
        row_nets = [n for name, _ in row[1:] for n, _ in local.get(name, []) if n not in supplies]
        row_nets = list(dict.fromkeys(row_nets))
        c0 = top + R.TRACK_CLEAR
        tracks = {n: c0 + i * pitch + half for i, n in enumerate(row_nets)}
        rails = {s: c0 + i * (R.RAIL_W + R.RAIL_SPACE) + R.RAIL_W // 2 for i, s in enumerate(supplies)}
        height = max(len(row_nets) * pitch, len(supplies) * (R.RAIL_W + R.RAIL_SPACE))
        c1 = c0 + height + R.TRACK_CLEAR
        channels.append((c0, c1, tracks, rails))
        y = max(c1, top + R.CELL_GAP)

    cell = layout.create_cell(block.name)
    for inst in block.instances:
        p = placed[inst.name]
        cell.insert(db.CellInstArray(p.prim.cell.cell_index(), p.trans))

    # Stubs and risers of every instance, in block coordinates
    for p in placed.values():
        for port, net in p.nets.items():
            metal, pin = p.prim.pins[port]
            if metal == 1:
                _stub_clear(p.prim, port, pin)
                p.stubs.append((net, pin.transformed(p.trans)))
            elif metal == 0:
                ring = next((outer for kind, n, outer in p.prim.rings if n == port), None)
                if ring is None:
                    raise BlockLayoutError(f"{p.name}: port {port} is on Metal1 but on no ring of {p.prim.cell.name}")
                if net not in supplies:
                    raise BlockLayoutError(f"{p.name}: ring port {port} is wired to {net}; rings tie to "
                                           f"{' or '.join(supplies)}")
                outer = ring.transformed(p.trans)
                i = [n for _, n, _ in p.prim.rings].index(port)
                xr = snap(outer.center().x + (2 * i - len(p.prim.rings) + 1) * R.RISER_PITCH // 2)
                p.risers.append((net, xr, outer.top - R.TAP_W // 2))
            else:
                raise BlockLayoutError(f"{p.name}: port {port} is on {L.METALS[metal][0]}; a block wires ports "
                                       "on Metal1 rings and Metal2 buses")

    # Stubs to the spine or to the local channel, and local tracks up to their channel
    spine_low = {}
    for r, row in enumerate(block.rows):
        c0, c1, tracks, rails = channels[r]
        for j, (name, _) in enumerate(row):
            p = placed[name]
            if j == 0:
                for net, pin in p.stubs:
                    # A repeated supply takes the track nearest the cells
                    x = max(x for n, x in zip(spine, spine_x) if n == net)
                    yc = snap(pin.center().y)
                    box(cell, L.METAL2, x - half, pin.bottom, pin.right, pin.top)
                    via2(cell, x, yc)
                    spine_low[x] = min(spine_low.get(x, yc), yc)
                continue
            xs = dict(local[name])
            for net, pin in p.stubs:
                x = xs[net]
                yc = snap(pin.center().y)
                box(cell, L.METAL2, x - half, pin.bottom, pin.right, pin.top)
                via2(cell, x, yc)
            for net, x in local[name]:
                low = min(snap(pin.center().y) for n, pin in p.stubs if n == net)
                if net in supplies:
                    yt = rails[net]
                    box(cell, L.METAL3, x - half, low - R.VIA2 // 2 - R.VIA2_END, x + half, yt + R.RAIL_W // 2)
                    via3(cell, x, yt)
                else:
                    yt = tracks[net]
                    box(cell, L.METAL3, x - half, low - R.VIA2 // 2 - R.VIA2_END, x + half,
                        yt + R.VIA2 // 2 + R.VIA2_END)
                    via2(cell, x, yt)

        # Channel tracks to the spine
        for net, yt in tracks.items():
            xs = [x for name, _ in row[1:] for n, x in local.get(name, []) if n == net]
            x = spine_x[spine.index(net)]
            box(cell, L.METAL2, x - half, yt - half, max(xs) + half, yt + half)
            via2(cell, x, yt)
            spine_low[x] = min(spine_low.get(x, yt), yt)

        # Risers from the rings' top sides to their rails
        for name, _ in row:
            for net, x, yr in placed[name].risers:
                stack(cell, x, yr, 3)
                yt = rails[net]
                box(cell, L.METAL3, x - half, yr, x + half, yt + R.RAIL_W // 2)
                via3(cell, x, yt)

    # The block's own rings round the instances and channels
    top = channels[-1][1]
    right = max(p.box.right for p in placed.values())
    right = max([right] + [x + half for xs in local.values() for _, x in xs]) + R.TRACK_CLEAR
    contents = db.Box(margin - R.TRACK_CLEAR, margin - R.TRACK_CLEAR, right, top)
    rings = []
    inner = contents.enlarged(R.ISLAND_MARGIN, R.ISLAND_MARGIN)
    for kind in block.rings:
        outer = ringdraw.draw(cell, kind, inner)
        rings.append((kind, ringpart.NET[kind], outer))
        inner = outer.enlarged(R.RING_GAP, R.RING_GAP)
    x_left = rings[-1][2].left if rings else contents.left
    x_right = rings[-1][2].right if rings else contents.right

    # Rails across the block, tied to the rings of their net at both ends
    for c0, c1, tracks, rails in channels:
        for net, yr in rails.items():
            box(cell, L.METAL4, x_left, yr - R.RAIL_W // 2, x_right, yr + R.RAIL_W // 2)
            for kind, n, outer in rings:
                if n == net:
                    for x in (outer.left + R.TAP_W // 2, outer.right - R.TAP_W // 2):
                        stack(cell, x, yr, 4)

    # Spine tracks from their lowest via to the top channel; supplies take a Via3 on every rail of their net
    for net, x in zip(spine, spine_x):
        low = spine_low.get(x)
        if net in supplies:
            ys = [rails[net] for _, _, _, rails in channels]
            low = min([low] + ys) if low is not None else min(ys)
            box(cell, L.METAL3, x - half, low - R.VIA2 // 2 - R.VIA2_END, x + half, max(ys) + R.RAIL_W // 2)
            for yr in ys:
                via3(cell, x, yr)
            continue
        if low is None:
            raise BlockLayoutError(f"block {block.name}: net {net} reaches no cell")
        box(cell, L.METAL3, x - half, low - R.VIA2 // 2 - R.VIA2_END, x + half, top)

    # Ports
    for port in block.ports:
        if port in supplies:
            yr = channels[0][3][port]
            label(cell, 3, port, x_left, yr - R.RAIL_W // 2, x_left + R.RAIL_W, yr + R.RAIL_W // 2)
        else:
            x = spine_x[spine.index(port)]
            label(cell, 2, port, x - half, top - R.TRACK_W, x + half, top)
    return cell, [(i.name, i.cell, placed[i.name].trans) for i in block.instances], rings

