"""Edits of a copied GDS for the geometry-check tests (pip klayout)."""
import klayout.db as db

from hydroramp.layout import layers as L


class Edit:
    def __init__(self, path):
        self.path = path
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()

    def save(self):
        self.layout.write(self.path)

    def fingers(self, letter, row=None, cell=None):
        """Instances of one finger subcell, left to right. row: the row's prefix after the cell name
        ('mirror' or 'cascode' in a mirror cell); none for a pair. cell: the primitive cell inside a block;
        none for the top cell."""
        prefix = cell or self.top.name
        name = f"{prefix}_{row}_finger_{letter.lower()}" if row else f"{prefix}_finger_{letter.lower()}"
        insts = [i for c in self.layout.each_cell() for i in c.each_inst() if i.cell.name == name]
        return sorted(insts, key=lambda i: i.trans.disp.x)

    def units(self, kind):
        """Instances of one cap unit subcell ('above', 'below' or a dummy's side), bottom row first."""
        name = f"{self.top.name}_unit_{kind}"
        insts = [i for i in self.top.each_inst() if i.cell.name == name]
        return sorted(insts, key=lambda i: (i.trans.disp.y, i.trans.disp.x))

    def instance(self, cell):
        """The top cell's one instance of a cell."""
        found = [i for i in self.top.each_inst() if i.cell.name == cell]
        assert len(found) == 1, f"{len(found)} instances of {cell}"
        return found[0]

    def move(self, inst, dx, dy=0):
        inst.transform(db.Trans(db.Vector(dx, dy)))

    def flatten(self, inst):
        """One instance's shapes into the top cell, so that they can be edited alone."""
        inst.flatten()

    def box(self, lp):
        """The bounding box of the top cell's own shapes on one layer."""
        return db.Region(self.top.shapes(self.layer(lp))).bbox()

    def add(self, lp, box):
        self.top.shapes(self.layer(lp)).insert(box)

    def swap(self, a, b):
        ta, tb = a.trans, b.trans
        a.trans, b.trans = tb, ta

    def layer(self, lp):
        return self.layout.layer(*lp)

    def cut(self, lps, box):
        """Remove `box` from the top cell's own shapes on each layer."""
        for lp in lps:
            shapes = self.top.shapes(self.layer(lp))
            r = db.Region(shapes) - db.Region(box)
            shapes.clear()
            shapes.insert(r)

    def remove_ring(self, cell=None):
        """Delete the ring's Activ, Cont and pSD, and every Metal1 loop, from the top cell or from the named
        cell inside a block."""
        target = self.layout.cell(cell) if cell else self.top
        for lp in (L.ACTIV, L.CONT, L.PSD):
            target.shapes(self.layer(lp)).clear()
        m1 = target.shapes(self.layer(L.METAL1))
        r = db.Region(m1).merged()
        keep = db.Region([p for p in r.each() if p.holes() == 0])
        m1.clear()
        m1.insert(keep)

    def relabel(self, old, new):
        for lp in [txt for _, _, _, txt in L.METALS]:
            for s in self.top.shapes(self.layer(lp)).each():
                if s.is_text() and s.text_string == old:
                    s.text_string = new

    def ring_box(self):
        """The outer box of the top cell's Activ (the ring's)."""
        return db.Region(self.top.shapes(self.layer(L.ACTIV))).bbox()
