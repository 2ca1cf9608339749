"""A row of MOS fingers in motif order, each an SG13_dev PCell of one gate, with its Metal2 buses.

Every finger has its source on the left and its drain on the right, so that all fingers carry
current in one direction. A finger is a subcell: the PCell, its source and drain strips up to their
buses and its gate pad down to its bus. Fingers of one letter are one subcell, so the row is the
motif read off the instances. Buses run on Metal2 above (sources, drains, bulk) and below (gates,
dummy gates) the row.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .shapes import db, box, via1, li
from . import layers as L
from . import rules as R


@dataclass
class Row:
    cell: object                 # the cell the row is drawn into
    top: dict = field(default_factory=dict)      # net -> (y0, y1) of its bus above the row
    bottom: dict = field(default_factory=dict)   # net -> (y0, y1) of its bus below the row
    x0: int = 0                  # leftmost strip or tie edge
    x1: int = 0
    fingers: list = field(default_factory=list)  # (letter, x of Activ left edge)
    ties: list = field(default_factory=list)     # well-tie Activ boxes


def _pcell(layout, rec):
    params = {"w": _s(rec.w_nm), "l": _s(rec.l_nm), "ng": "1", "model": rec.device}
    name = "pmos" if rec.is_pmos else "nmos"
    return layout.create_cell(name, "SG13_dev", params)


def _s(nm: int) -> str:
    """PCell parameter string in µm, as the SG13_dev PCells take it ('2u')."""
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


def _geometry(pc):
    """Source strip x, drain strip x, gate x-range, Activ width, read from the PCell itself."""
    layout = pc.layout()
    m1 = sorted((s.bbox() for s in pc.shapes(li(layout, L.METAL1)).each()), key=lambda b: b.left)
    gate = db.Region(pc.shapes(li(layout, L.GATPOLY))).bbox()
    act = db.Region(pc.shapes(li(layout, L.ACTIV))).bbox()
    return m1[0], m1[-1], gate, act


def draw(cell, rec, nets, tie_wells: bool, prefix: str) -> Row:
    """Draw the row of `rec` into `cell`.

    nets: letter -> (drain net, gate net), plus 'S' (source net) and 'bulk'. Dummies ('D') have
    every terminal on the bulk net. tie_wells: add a full-length ntap well tie under the gate buses (a pmos row
    whose innermost ring is not ntap).
    """
    layout = cell.layout()
    pc = _pcell(layout, rec)
    s_strip, d_strip, gate, act = _geometry(pc)
    w = rec.w_nm
    row_str = rec.row()
    letters = [c for c in dict.fromkeys(row_str)]
    bulk = nets["bulk"]
    # Bus order: nearest the row first. Sources and gates of the matched devices come first.
    top_nets = [nets["S"]] + [nets[c][0] for c in rec.letters]
    bottom_nets = [nets[c][1] for c in rec.letters]
    if rec.dummies or tie_wells:
        top_nets.append(bulk)
    if rec.dummies:
        bottom_nets.append(bulk + "_g")
    top = {n: (w + R.BUS_CLEAR + i * R.BUS_PITCH, w + R.BUS_CLEAR + i * R.BUS_PITCH + R.BUS_W)
           for i, n in enumerate(top_nets)}
    gate_pad_y0 = -R.GATE_EXT - R.GATE_PAD
    bottom = {n: (gate_pad_y0 - R.BUS_CLEAR - i * R.BUS_PITCH - R.BUS_W, gate_pad_y0 - R.BUS_CLEAR - i * R.BUS_PITCH)
              for i, n in enumerate(bottom_nets)}

    def bus_mid(b):
        return (b[0] + b[1]) // 2

    # One subcell per letter.
    sub = {}
    for c in letters:
        if c == "D":
            dnet, gnet, snet = bulk, bulk + "_g", bulk
        else:
            dnet, gnet = nets[c]
            snet = nets["S"]
        fc = layout.create_cell(f"{prefix}_finger_{c.lower()}")
        fc.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
        for strip, net in ((s_strip, snet), (d_strip, dnet)):
            xc = strip.center().x
            yv = bus_mid(top[net])
            box(fc, L.METAL1, strip.left, strip.top, strip.right, yv)
            via1(fc, xc, yv)
        # Gate: GatPoly pad below the PCell's gate end, one Cont, a Metal1 stub down to the bus.
        xg = gate.center().x
        half = max(gate.width(), R.GATE_PAD) // 2
        box(fc, L.GATPOLY, xg - half, gate_pad_y0, xg + half, gate.bottom)
        yc = gate_pad_y0 + R.GATE_PAD // 2
        hc = R.CONT // 2
        box(fc, L.CONT, xg - hc, yc - hc, xg + hc, yc + hc)
        yv = bus_mid(bottom[gnet])
        hv = R.VIA1 // 2 + R.M1_VIA_SIDE
        box(fc, L.METAL1, xg - hv, yc + hc + R.M1_VIA_END, xg + hv, yv)
        via1(fc, xg, yv)
        sub[c] = fc

    pitch = act.width() + R.FINGER_GAP
    row = Row(cell=cell, top=top, bottom=bottom)
    for i, c in enumerate(row_str):
        x = i * pitch
        cell.insert(db.CellInstArray(sub[c].cell_index(), db.Trans(db.Point(x, 0))))
        row.fingers.append((c, x))
    x_first = s_strip.left - R.M1_VIA_END
    x_last = (len(row_str) - 1) * pitch + d_strip.right + R.M1_VIA_END
    if rec.is_pmos:
        # One pSD over the whole row: the PCells' own pSD stop 0.04 µm apart (pSD.b 0.31).
        p = db.Region(pc.shapes(li(layout, L.PSD))).bbox()
        box(cell, L.PSD, p.left, p.bottom, (len(row_str) - 1) * pitch + p.right, p.top)
    if tie_wells:
        # A well tie under the gate buses, the row's whole length: every P+ Activ within
        # 20 µm of an nSD-NWell tie (LU.a). A Metal2 bus on it takes it out to the bulk ring.
        y1 = min(b[0] for b in bottom.values()) - R.BUS_PITCH + R.BUS_W if bottom else gate_pad_y0 - R.BUS_CLEAR
        y0 = y1 - R.TAP_W
        tie = db.Box(x_first, y0, x_last, y1)
        row.ties.append(tie)
        box(cell, L.ACTIV, tie.left, tie.bottom, tie.right, tie.top)
        box(cell, L.METAL1, tie.left, tie.bottom, tie.right, tie.top)
        _cont_row(cell, tie)
        bottom[bulk + "_tie"] = (y0, y1)
        for x in (tie.left + R.TAP_W // 2, tie.right - R.TAP_W // 2):
            via1(cell, x, (y0 + y1) // 2)
    row.x0, row.x1 = x_first, x_last
    for net, (y0, y1) in list(top.items()) + list(bottom.items()):
        box(cell, L.METAL2, x_first, y0, x_last, y1)
    return row


def _cont_row(cell, tie):
    """Cont along the middle of a horizontal tap."""
    hc = R.CONT // 2
    yc = tie.center().y
    pitch = R.CONT + R.CONT_SPACE
    n = max(1, (tie.width() - 2 * R.ACT_ENC_CONT + R.CONT_SPACE) // pitch)
    span = n * R.CONT + (n - 1) * R.CONT_SPACE
    x = tie.left + (tie.width() - span) // 2
    for _ in range(n):
        box(cell, L.CONT, x, yc - hc, x + R.CONT, yc + hc)
        x += pitch
