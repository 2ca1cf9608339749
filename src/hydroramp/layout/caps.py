"""The unit-capacitor array: shielded cap_cmim units on a grid, their TopMetal1 shield mesh, TopMetal2
wires to one TopMetal1 spine a letter, and the Metal5 bottom plate.

Every unit is an SG13_dev cmim PCell. Its TopMetal1 plate sits in its own hole of one TopMetal1 mesh on vss,
1.64 µm from the mesh on all sides, so that each top plate is enclosed by a closed ring. The top plate leaves
upward through a TopVia2 to a TopMetal2 stub. A matched unit's stub reaches a TopMetal2 wire over the bar
above its row (the row's first letter) or below it (the second letter). Each letter's wires end on a
TopMetal1 spine outside the mesh, left for A, C, E, G and right for B, D, F, H. Dummy units reach the bar on
their outer side, where a TopVia2 and a TopVia1 tie both plates to the mesh. The matched units' Metal5
plates are strapped together, and one Metal5 tongue takes the bottom plate out at the lower edge.
"""
from __future__ import annotations

from ..record import CAP_DUMMY, fmt_um
from ..parts import caps as capspart
from .shapes import db, box, label, li, snap
from . import layers as L
from . import rules as R

MESH_METAL = 5      # index of TopMetal1 in layers.METALS
BOTTOM_METAL = 4    # Metal5


def _pcell(layout, rec):
    params = {"w": fmt_um(rec.w) + "u", "l": fmt_um(rec.l) + "u"}
    return layout.create_cell("cmim", "SG13_dev", params)


def _plate(pc):
    """The PCell's TopMetal1 plate and Metal5 plate, in its own coordinates (MIM from the origin)."""
    layout = pc.layout()
    return (db.Region(pc.begin_shapes_rec(li(layout, L.TOPMETAL1))).bbox(),
            db.Region(pc.begin_shapes_rec(li(layout, L.METAL5))).bbox())


class Grid:
    """Pitches and positions of the array, in nm. Column i and row j (bottom row 0) of the unit grid hold
    one unit each; the bar left of column i and the bar below row j are each unit's own."""

    def __init__(self, rec, plate):
        self.rec = rec
        rows = rec.array()
        self.cells = rows[::-1]                       # bottom row first
        self.nx, self.ny = len(rows[0]), len(rows)
        self.pw, self.pl = plate.width(), plate.height()
        self.plate0 = plate
        two = any(len(set(r) - {CAP_DUMMY}) > 1 for r in self.cells)
        wires = 2 if two else 1
        # Two dummies side by side both reach the bar on their left (or right): their stubs stand one bar
        # and one plate apart, so a narrow plate needs a wider bar for TM2.b
        self.bx = max(R.SHIELD_BAR, 2 * (R.TM2_W + R.TM2_SPACE - R.SHIELD_GAP) - self.pw)
        self.by = max(R.SHIELD_BAR, 2 * R.WIRE_MARGIN + wires * R.TM2_W + (wires - 1) * R.TM2_SPACE)
        self.px = self.pw + 2 * R.SHIELD_GAP + self.bx
        self.py = self.pl + 2 * R.SHIELD_GAP + self.by
        self.cx = snap(self.bx + R.SHIELD_GAP + self.pw // 2)      # plate centre in the unit's frame
        self.cy = snap(self.by + R.SHIELD_GAP + self.pl // 2)
        self.width = self.nx * self.px + self.bx
        self.height = self.ny * self.py + self.by

    def origin(self, i, j):
        return i * self.px, j * self.py

    def mim(self, i, j):
        """Where unit (i, j)'s PCell is placed: its MIM's lower left corner."""
        x, y = self.origin(i, j)
        return x + self.bx + R.SHIELD_GAP - self.plate0.left, y + self.by + R.SHIELD_GAP - self.plate0.bottom

    def plate(self, i, j):
        x, y = self.origin(i, j)
        x0, y0 = x + self.bx + R.SHIELD_GAP, y + self.by + R.SHIELD_GAP
        return db.Box(x0, y0, x0 + self.pw, y0 + self.pl)

    def hole(self, i, j):
        return self.plate(i, j).enlarged(R.SHIELD_GAP, R.SHIELD_GAP)

    def letter(self, i, j):
        return self.cells[j][i]

    def row_letters(self, j):
        """(letter wired above the row, letter wired below it), either None."""
        found = sorted(set(self.cells[j]) - {CAP_DUMMY})
        return (found[0] if found else None, found[1] if len(found) > 1 else None)

    def lower_wire(self, c):
        """y range of the wire at the bottom of the bar below row c (the row under it, wired above)."""
        y = c * self.py + R.WIRE_MARGIN
        return y, y + R.TM2_W

    def upper_wire(self, c):
        """y range of the wire at the top of the bar below row c (row c, wired below)."""
        y = c * self.py + self.by - R.WIRE_MARGIN
        return y - R.TM2_W, y

    def dummy_side(self, i, j):
        """Where a dummy's stub and tab leave: the side that faces away from the matched array."""
        d = self.rec.dummies
        if j < d:
            return "down"
        if j >= self.ny - d:
            return "up"
        return "left" if i < d else "right"


def _unit(layout, name, pc, g, kind):
    """One unit in its frame: the PCell, the TopVia2 on its plate and its TopMetal2 stub. kind: 'above' or
    'below' for a matched unit, or a dummy's side, where it also gets a Metal5 tab and a TopVia1."""
    cell = layout.create_cell(f"{name}_unit_{kind}")
    cell.insert(db.CellInstArray(pc.cell_index(), db.Trans(db.Point(*g.mim(0, 0)))))
    cx, cy, h, s = g.cx, g.cy, R.TV2 // 2, R.TM2_W // 2
    box(cell, L.TOPVIA2, cx - h, cy - h, cx + h, cy + h)
    if kind == "above":
        box(cell, L.TOPMETAL2, cx - s, cy - s, cx + s, g.py + R.WIRE_MARGIN + R.TM2_W)
        return cell
    if kind == "below":
        box(cell, L.TOPMETAL2, cx - s, g.by - R.WIRE_MARGIN - R.TM2_W, cx + s, cy + s)
        return cell

    # Dummy: both plates to the bar on its outer side
    tx, ty = {"up": (cx, g.py + g.by // 2), "down": (cx, g.by // 2),
              "left": (g.bx // 2, cy), "right": (g.px + g.bx // 2, cy)}[kind]
    box(cell, L.TOPVIA2, tx - h, ty - h, tx + h, ty + h)
    box(cell, L.TOPMETAL2, min(cx, tx) - s, min(cy, ty) - s, max(cx, tx) + s, max(cy, ty) + s)
    v = R.TV1 // 2
    box(cell, L.TOPVIA1, tx - v, ty - v, tx + v, ty + v)
    box(cell, L.METAL5, min(cx, tx) - s, min(cy, ty) - s, max(cx, tx) + s, max(cy, ty) + s)
    return cell


def draw_caps(layout, name, rec):
    cell = layout.create_cell(name)
    pc = _pcell(layout, rec)
    plate, m5 = _plate(pc)
    g = Grid(rec, plate)

    # Units
    kinds = {}
    for j in range(g.ny):
        above, below = g.row_letters(j)
        for i in range(g.nx):
            c = g.letter(i, j)
            kind = g.dummy_side(i, j) if c == CAP_DUMMY else ("above" if c == above else "below")
            if kind not in kinds:
                kinds[kind] = _unit(layout, name, pc, g, kind)
            x, y = g.origin(i, j)
            cell.insert(db.CellInstArray(kinds[kind].cell_index(), db.Trans(db.Point(x, y))))

    # Shield mesh: one TopMetal1 polygon with a hole round each plate
    holes = db.Region()
    for j in range(g.ny):
        for i in range(g.nx):
            holes.insert(g.hole(i, j))
    mesh = db.Region(db.Box(0, 0, g.width, g.height)) - holes
    cell.shapes(li(layout, L.TOPMETAL1)).insert(mesh)

    _wires(cell, g)
    _bottom(cell, g, m5)

    # Ground port on the mesh's lower left corner
    label(cell, MESH_METAL, capspart.GROUND, 0, 0, g.bx, g.by)
    return cell, []


def _spine_x(g, index):
    """x range of letter `index`'s spine: left of the mesh for even indices, right for odd ones."""
    slot = index // 2
    step = R.SHIELD_GAP + R.SPINE_W
    if index % 2 == 0:
        x0 = -(slot + 1) * step
    else:
        x0 = g.width + R.SHIELD_GAP + slot * step
    return x0, x0 + R.SPINE_W


def _wires(cell, g):
    """Each row's letter wires over the bars, from the spine to the letter's farthest stub; the spines."""
    letters = g.rec.letters
    lowest = g.height
    s, h = R.TM2_W // 2, R.TV2 // 2
    for j in range(g.ny):
        for letter, (y0, y1) in zip(g.row_letters(j), (g.lower_wire(j + 1), g.upper_wire(j))):
            if letter is None:
                continue
            k = letters.index(letter)
            sx0, sx1 = _spine_x(g, k)
            xs = [i * g.px + g.cx for i in range(g.nx) if g.letter(i, j) == letter]
            if k % 2 == 0:
                x0, x1 = sx0, max(xs) + s
            else:
                x0, x1 = min(xs) - s, sx1
            box(cell, L.TOPMETAL2, x0, y0, x1, y1)
            xm, ym = (sx0 + sx1) // 2, (y0 + y1) // 2
            box(cell, L.TOPVIA2, xm - h, ym - h, xm + h, ym + h)
            lowest = min(lowest, y0)

    # Every spine spans from the lowest wire of any letter, so that the spines load their ports alike
    for k, c in enumerate(letters):
        sx0, sx1 = _spine_x(g, k)
        box(cell, L.TOPMETAL1, sx0, lowest, sx1, g.height)
        label(cell, MESH_METAL, capspart.top(c), sx0, g.height - R.SPINE_W, sx1, g.height)


def _bottom(cell, g, m5):
    """Metal5 straps between neighbouring matched units, and the tongue out at the lower edge."""
    s = R.M5_STRAP // 2
    d = g.rec.dummies

    def plate5(i, j):
        mx, my = g.mim(i, j)
        return db.Box(mx + m5.left, my + m5.bottom, mx + m5.right, my + m5.top)

    for j in range(d, g.ny - d):
        for i in range(d, g.nx - d):
            a = plate5(i, j)
            x, y = g.origin(i, j)
            if i + 1 < g.nx - d:
                b = plate5(i + 1, j)
                box(cell, L.METAL5, a.right, y + g.cy - s, b.left, y + g.cy + s)
            if j + 1 < g.ny - d:
                b = plate5(i, j + 1)
                box(cell, L.METAL5, x + g.cx - s, a.top, x + g.cx + s, b.bottom)

    # Tongue down the bar right of the middle column of the bottom matched row
    i = d + (g.nx - 2 * d - 1) // 2
    a = plate5(i, d)
    x, y = g.origin(i, d)
    xt = (i + 1) * g.px + g.bx // 2
    box(cell, L.METAL5, a.right, y + g.cy - s, xt + s, y + g.cy + s)
    t = R.TONGUE_W // 2
    box(cell, L.METAL5, xt - t, 0, xt + t, y + g.cy + s)
    label(cell, BOTTOM_METAL, capspart.BOTTOM, xt - t, 0, xt + t, R.M5_STRAP)
