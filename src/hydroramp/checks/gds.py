"""What a GDS holds: fingers from shapes, nets from klayout.db LayoutToNetlist and port labels."""
from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from ..layout import layers as L


class ViewError(Exception):
    """The GDS or its expectation is missing or cannot be read."""


def centre(box) -> tuple:
    """Exact centre of a box (x0, y0, x1, y1) in nm."""
    x0, y0, x1, y1 = box
    return Fraction(x0 + x1, 2), Fraction(y0 + y1, 2)


@dataclass(frozen=True)
class Finger:
    box: tuple           # channel (GatPoly over Activ) x0, y0, x1, y1 in nm
    gate: str | None     # net names from labels, '$N' where unlabelled, None where no net
    left: str | None
    right: str | None

    @property
    def centre(self) -> tuple:
        return centre(self.box)


@dataclass(frozen=True)
class Unit:
    box: tuple           # MIM x0, y0, x1, y1 in nm
    top: str | None      # net of the TopMetal1 plate over the MIM's centre
    bottom: str | None   # net of the Metal5 under it

    @property
    def centre(self) -> tuple:
        return centre(self.box)


class View:
    """One cell's GDS, flattened for shapes and extracted for nets. Nets are named by the top cell's
    labels only, so that a block's own names win over the port names of the cells it places."""

    def __init__(self, path: str, cell: str | None = None, trans: "db.Trans | None" = None):
        """The GDS's top cell; or with `cell` one instance of that cell alone, placed by `trans`, with nets
        named by that cell's own labels."""
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as e:
            raise ViewError(f"{path}: cannot be read ({e})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ViewError(f"{path}: {len(tops)} top cells, one expected")
        self.top = tops[0]
        if cell is not None:
            self.top = self._placed(path, cell, trans)
        self._extract()

    def _placed(self, path: str, name: str, trans: "db.Trans"):
        child = self.layout.cell(name)
        if child is None:
            raise ViewError(f"{path}: no cell {name}")
        probe = self.layout.create_cell(f"{name}__placed")
        probe.insert(db.CellInstArray(child.cell_index(), trans))
        for _, _, _, txt in L.METALS:
            layer = self.layout.layer(*txt)
            for s in child.shapes(layer).each():
                if s.is_text():
                    probe.shapes(layer).insert(s.text.transformed(trans))
        return probe

    def region(self, lp) -> "db.Region":
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*lp))).merged()

    def _extract(self):
        ly, top = self.layout, self.top
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        activ = l2n.make_polygon_layer(ly.layer(*L.ACTIV), "activ")
        gat = l2n.make_polygon_layer(ly.layer(*L.GATPOLY), "gatpoly")
        diff = activ - gat
        l2n.register(diff, "diff")
        cont = l2n.make_polygon_layer(ly.layer(*L.CONT), "cont")
        stack = [l2n.make_polygon_layer(ly.layer(*lp), f"s{i}") for i, lp in enumerate(L.STACK)]
        for r in [diff, gat, cont] + stack:
            l2n.connect(r)
        l2n.connect(diff, cont)
        l2n.connect(gat, cont)
        l2n.connect(cont, stack[0])
        for a, b in zip(stack, stack[1:]):
            l2n.connect(a, b)
        metal_of = {lp: stack[i] for i, lp in enumerate(L.STACK)}
        for name, draw, pin, txt in L.METALS:
            own = ly.layer()
            for shape in top.shapes(ly.layer(*txt)).each():
                if shape.is_text():
                    top.shapes(own).insert(shape.text)
            t = l2n.make_text_layer(own, f"t_{name}")
            l2n.connect(metal_of[draw], t)
        l2n.extract_netlist()
        self.l2n, self._diff, self._gat = l2n, diff, gat
        self._metal = metal_of

    def net_at(self, lp_or_name, x: int, y: int) -> str | None:
        layer = {"diff": self._diff, "gat": self._gat}.get(lp_or_name) or self._metal[lp_or_name]
        net = self.l2n.probe_net(layer, db.Point(int(x), int(y)))
        if net is None:
            return None
        # An unlabelled net is named by its cluster, so that two fingers on one inner net compare equal
        return net.name or f"${net.cluster_id}"

    def fingers(self) -> list[Finger]:
        chan = (self.region(L.ACTIV) & self.region(L.GATPOLY)).merged()
        out = []
        for poly in chan.each():
            b = poly.bbox()
            cy = b.center().y
            out.append(Finger((b.left, b.bottom, b.right, b.top),
                              self.net_at("gat", b.center().x, cy),
                              self.net_at("diff", b.left - 1, cy),
                              self.net_at("diff", b.right + 1, cy)))
        return sorted(out, key=lambda f: (f.box[1], f.box[0]))

    def units(self) -> list[Unit]:
        """Every MIM shape, bottom row first and left to right, with the nets of its two plates."""
        out = []
        for poly in self.region(L.MIM).each():
            b = poly.bbox()
            c = b.center()
            out.append(Unit((b.left, b.bottom, b.right, b.top), self.net_at(L.TOPMETAL1, c.x, c.y),
                            self.net_at(L.METAL5, c.x, c.y)))
        return sorted(out, key=lambda u: (u.box[1], u.box[0]))
