"""A row of MOS fingers in motif order, each an SG13_dev PCell of one gate, with its Metal2 buses.

Every finger has its source on the left and its drain on the right, so that all fingers carry
current in one direction. A finger is a subcell: the PCell, its source and drain strips up to their
buses and its gate pad down to its bus. Fingers of one letter are one subcell, so the row is the
motif read off the instances. Buses run on Metal2 above (sources, drains, bulk) and below (gates,
dummy gates) the row.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from fractions import Fraction

from ..record import fmt_um
from .shapes import db, box, via1, li, snap
from . import layers as L
from . import rules as R


@dataclass
class Row:
    cell: object                 # the cell the row is drawn into
    top: dict = field(default_factory=dict)      # net -> (y0, y1) of its bus above the row
    bottom: dict = field(default_factory=dict)   # net -> (y0, y1) of its bus below the row
    x0: int = 0                  # bus extent
    x1: int = 0
    fingers: list = field(default_factory=list)  # (letter, x of Activ left edge)
    taps: list = field(default_factory=list)     # the row's own bulk tap Activ boxes
    port: object = None          # Metal2 box where the bulk port is labelled, with row taps
    tap_x: tuple = ()            # x ranges of the row's end taps, left and right
    gaps: list = field(default_factory=list)     # x of the middle of each gap between fingers

    def moved(self, dy: int, cell) -> "Row":
        """The same row seen from `cell`, where it is placed dy higher."""
        def up(b):
            return b.moved(db.Vector(0, dy))
        return Row(cell=cell, top={n: (a + dy, b + dy) for n, (a, b) in self.top.items()},
                   bottom={n: (a + dy, b + dy) for n, (a, b) in self.bottom.items()},
                   x0=self.x0, x1=self.x1, fingers=list(self.fingers), taps=[up(t) for t in self.taps],
                   port=up(self.port) if self.port is not None else None, tap_x=self.tap_x,
                   gaps=list(self.gaps))


def _pcell(layout, rec):
    params = {"w": _s(rec.w_nm), "l": _s(rec.l_nm), "ng": "1", "model": rec.device}
    name = "pmos" if rec.is_pmos else "nmos"
    return layout.create_cell(name, "SG13_dev", params)


def _s(nm: int) -> str:
    """PCell parameter string in µm, as the SG13_dev PCells take it ('2u')."""
    return fmt_um(Fraction(nm, 1000)) + "u"


def _geometry(pc):
    """Source strip x, drain strip x, gate x-range, Activ width, read from the PCell itself."""
    layout = pc.layout()
    m1 = sorted((s.bbox() for s in pc.shapes(li(layout, L.METAL1)).each()), key=lambda b: b.left)
    gate = db.Region(pc.shapes(li(layout, L.GATPOLY))).bbox()
    act = db.Region(pc.shapes(li(layout, L.ACTIV))).bbox()
    return m1[0], m1[-1], gate, act


def draw(cell, rec, nets, taps: bool, prefix: str) -> Row:
    """Draw the row of `rec` into `cell`.

    nets: letter -> (drain net, gate net, source net), plus 'bulk'. Dummies ('D') have every
    terminal on the bulk net. A net that two terminals share has one bus. taps: give the row bulk
    taps of its own (ptap for nmos, ntap for pmos), because no ring of the bulk net lies next to it.
    """
    layout = cell.layout()
    pc = _pcell(layout, rec)
    s_strip, d_strip, gate, act = _geometry(pc)
    w = rec.w_nm
    row_str = rec.row()
    letters = [c for c in dict.fromkeys(row_str)]
    bulk = nets["bulk"]

    # Buses, nearest the row first: sources and drains above, gates below, then the dummies'
    top_nets = [nets[c][2] for c in rec.letters] + [nets[c][0] for c in rec.letters]
    bottom_nets = [nets[c][1] for c in rec.letters]
    if rec.dummies:
        top_nets.append(bulk)
        bottom_nets.append(bulk + "_g")
    top_nets, bottom_nets = list(dict.fromkeys(top_nets)), list(dict.fromkeys(bottom_nets))
    top = {n: (w + R.BUS_CLEAR + i * R.BUS_PITCH, w + R.BUS_CLEAR + i * R.BUS_PITCH + R.BUS_W)
           for i, n in enumerate(top_nets)}
    gate_pad_y0 = -R.GATE_EXT - R.GATE_PAD
    bottom = {n: (gate_pad_y0 - R.BUS_CLEAR - i * R.BUS_PITCH - R.BUS_W, gate_pad_y0 - R.BUS_CLEAR - i * R.BUS_PITCH)
              for i, n in enumerate(bottom_nets)}

    def bus_mid(b):
        return snap((b[0] + b[1]) // 2)

    # One subcell per letter
    sub = {}
    for c in letters:
        if c == "D":
            dnet, gnet, snet = bulk, bulk + "_g", bulk
        else:
            dnet, gnet, snet = nets[c]
        fc = layout.create_cell(f"{prefix}_finger_{c.lower()}")
        fc.insert(db.CellInstArray(pc.cell_index(), db.Trans()))
        for strip, net in ((s_strip, snet), (d_strip, dnet)):
            xc = snap(strip.center().x)
            yv = bus_mid(top[net])
            box(fc, L.METAL1, strip.left, strip.top, strip.right, yv)
            via1(fc, xc, yv)

        # Gate pad below the PCell's gate end, one Cont, a Metal1 stub down to the bus
        xg = snap(gate.center().x)
        if gate.width() >= R.GATE_PAD:
            pad_x0, pad_x1 = gate.left, gate.right
        else:
            pad_x0, pad_x1 = xg - R.GATE_PAD // 2, xg + R.GATE_PAD // 2
        box(fc, L.GATPOLY, pad_x0, gate_pad_y0, pad_x1, gate.bottom)
        yc = gate_pad_y0 + R.GATE_PAD // 2
        hc = R.CONT // 2
        box(fc, L.CONT, xg - hc, yc - hc, xg + hc, yc + hc)
        yv = bus_mid(bottom[gnet])
        hv = R.VIA1 // 2 + R.M1_VIA_SIDE
        box(fc, L.METAL1, xg - hv, yc + hc + R.M1_VIA_END, xg + hv, yv)
        via1(fc, xg, yv)
        sub[c] = fc

    # Fingers at one pitch
    pitch = act.width() + R.FINGER_GAP
    row = Row(cell=cell, top=top, bottom=bottom)
    for i, c in enumerate(row_str):
        x = i * pitch
        cell.insert(db.CellInstArray(sub[c].cell_index(), db.Trans(db.Point(x, 0))))
        row.fingers.append((c, x))
    row.gaps = [snap(i * pitch + act.right + R.FINGER_GAP // 2) for i in range(len(row_str) - 1)]
    x_first = s_strip.left - R.M1_VIA_END
    x_last = (len(row_str) - 1) * pitch + d_strip.right + R.M1_VIA_END
    row.x0, row.x1 = x_first, x_last
    if rec.is_pmos:
        # One pSD over the whole row: the PCells' own pSD stop 0.04 µm apart (pSD.b 0.31)
        p = db.Region(pc.shapes(li(layout, L.PSD))).bbox()
        box(cell, L.PSD, p.left, p.bottom, (len(row_str) - 1) * pitch + p.right, p.top)

    # Buses; the dummies' buses reach the row taps
    bulk_buses = {bulk, bulk + "_g"}
    tap_x0 = act.left - R.TIE_GAP - R.TAP_W
    tap_x1 = (len(row_str) - 1) * pitch + act.right + R.TIE_GAP + R.TAP_W
    for net, (y0, y1) in list(top.items()) + list(bottom.items()):
        x0, x1 = (tap_x0, tap_x1) if taps and net in bulk_buses else (x_first, x_last)
        box(cell, L.METAL2, x0, y0, x1, y1)
    if taps:
        _taps(cell, rec, row, bulk_buses, tap_x0, tap_x1, max(y1 for y0, y1 in top.values()))
    return row


def _taps(cell, rec, row, bulk_buses, x0, x1, y_top):
    """Bulk taps of the row: a full-length strip under the gate buses and one at each row end, whose Metal1
    joins the dummies' buses through a Via1 on each (LU.a, LU.b). No Metal2 runs along an end tap, so that
    every port can leave the row on Metal2 past it."""
    bottom = row.bottom
    y1 = min(b[0] for b in bottom.values()) - R.BUS_PITCH + R.BUS_W
    y0 = y1 - R.TAP_W
    strip = db.Box(x0, y0, x1, y1)
    ends = [db.Box(x0, y1, x0 + R.TAP_W, y_top), db.Box(x1 - R.TAP_W, y1, x1, y_top)]
    for t in [strip] + ends:
        box(cell, L.ACTIV, t.left, t.bottom, t.right, t.top)
        box(cell, L.METAL1, t.left, t.bottom, t.right, t.top)
        if not rec.is_pmos:
            e = t.enlarged(R.PSD_ENC, R.PSD_ENC)
            box(cell, L.PSD, e.left, e.bottom, e.right, e.top)
        row.taps.append(t)
    _cont_line(cell, strip.left + R.ACT_ENC_CONT, strip.center().y, strip.right - R.ACT_ENC_CONT, horizontal=True)
    # Above the strip's Conts by Cnt.b
    first = y1 - R.ACT_ENC_CONT + R.CONT_SPACE
    for t in ends:
        _cont_line(cell, first, t.center().x, y_top - R.ACT_ENC_CONT, horizontal=False)
        for net, b in list(row.top.items()) + list(bottom.items()):
            if net in bulk_buses:
                via1(cell, t.center().x, snap((b[0] + b[1]) // 2))

    # The bulk port's pad on the strip's left end
    left = ends[0]
    row.port = db.Box(left.left, y0, left.left + R.TAP_PAD, y1)
    box(cell, L.METAL2, row.port.left, row.port.bottom, row.port.right, row.port.top)
    via1(cell, left.center().x, strip.center().y)
    row.tap_x = tuple((t.left, t.right) for t in ends)


def _cont_line(cell, a, c, b, horizontal: bool):
    """Cont centred on the line at c, filling a to b (Cont edges) at the Cnt.b pitch."""
    hc = R.CONT // 2
    pitch = R.CONT + R.CONT_SPACE
    n = max(1, (b - a + R.CONT_SPACE) // pitch)
    span = n * R.CONT + (n - 1) * R.CONT_SPACE
    start = a + snap(((b - a) - span) // 2)
    c = snap(c)
    for i in range(n):
        p = start + i * pitch
        if horizontal:
            box(cell, L.CONT, p, c - hc, p + R.CONT, c + hc)
        else:
            box(cell, L.CONT, c - hc, p, c + hc, p + R.CONT)
