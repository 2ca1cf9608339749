"""Geometry checks on copies of the built cap arrays: each planted error fails its check."""
import json
import os
import re
from fractions import Fraction

import klayout.db as db
import pytest

from hydroramp import cells
from hydroramp.checks import geometry
from hydroramp.checks.gds import View
from hydroramp.layout import layers as L

from gdsedit import Edit


def run(folder, name):
    return {c: (ok, text) for c, ok, text in geometry.run_cell(folder, name)}


def edit(built, name):
    folder = built(name)
    return folder, Edit(os.path.join(folder, f"{name}.gds"))


AT = r"\(\d+\.\d{3}, \d+\.\d{3}\) µm"


def um(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) µm"


def neighbours(view):
    """The lowest matched unit of lib_caps and its right neighbour, both MIM boxes."""
    units = [u for u in view.units() if u.top in ("top_a", "top_b")]
    first = units[0]
    right = next(u for u in units if u.box[1] == first.box[1] and u.box[0] > first.box[0])
    return first.box, right.box


def test_centroid_hand_calculation(built):
    """lib_caps is 8 x 8 units (6 x 6 matched, one dummy ring) on a 10.32 µm x 14.72 µm pitch: plate 5.04 µm
    plus two 1.64 µm gaps plus a 2 µm bar across, and a 6.4 µm bar (two 2 µm wires, 2 µm apart, 0.2 µm
    margins) along. A and B must both sit at the centre of the 64 units."""
    view = View(os.path.join(built("lib_caps"), "lib_caps.gds"))
    units = view.units()
    assert len(units) == 64
    xs = sorted({u.box[0] for u in units})
    ys = sorted({u.box[1] for u in units})
    assert {b - a for a, b in zip(xs, xs[1:])} == {10320}
    assert {b - a for a, b in zip(ys, ys[1:])} == {14720}
    centre = (sum(Fraction(u.box[0] + u.box[2], 2) for u in units) / 64,
              sum(Fraction(u.box[1] + u.box[3], 2) for u in units) / 64)
    assert centre == (Fraction(xs[0] + xs[-1] + 5000, 2), Fraction(ys[0] + ys[-1] + 5000, 2))
    for net in ("top_a", "top_b"):
        mine = [u for u in units if u.top == net]
        assert len(mine) == 18
        assert (sum(u.centre[0] for u in mine) / 18, sum(u.centre[1] for u in mine) / 18) == centre


@pytest.mark.parametrize("kind,dx,dy,text", [("above", 10, 0, "0.28 nm off the common centroid in x"),
                                             ("above", -10, 0, "0.28 nm off the common centroid in x"),
                                             ("below", 0, 10, "0.28 nm off the common centroid in y"),
                                             ("below", 0, -10, "0.28 nm off the common centroid in y"),
                                             ("below", 5, 0, "0.14 nm off the common centroid in x")])
def test_moved_unit_fails_centroid(built, kind, dx, dy, text):
    """One unit of 18 moved 10 nm: its group moves 0.556 nm, the common centroid of 36 units 0.278 nm."""
    folder, e = edit(built, "lib_caps")
    e.move(e.units(kind)[3], dx, dy)
    e.save()
    ok, got = run(folder, "lib_caps")["centroid"]
    assert not ok and text in got


def test_swapped_units_fail_pattern(built):
    folder, e = edit(built, "lib_caps")
    e.swap(e.units("above")[0], e.units("below")[0])
    e.save()
    res = run(folder, "lib_caps")
    assert not res["pattern"][0] and not res["centroid"][0]


def test_cut_bar_between_two_plates_fails_shield(built):
    """The bar between two neighbouring matched units cut through: both plates in one hole."""
    folder, e = edit(built, "lib_caps")
    a, b = neighbours(View(e.path))
    y = (a[1] + a[3]) // 2
    e.cut([L.TOPMETAL1], db.Box(a[2] + 700, y - 1000, b[0] - 700, y + 1000))
    e.save()
    ok, text = run(folder, "lib_caps")["shield"]
    assert not ok and "holds 2 top plates" in text


def test_cut_outer_bar_fails_shield(built):
    """The outer bar beside one dummy cut through: that plate's ring is open to the outside."""
    folder, e = edit(built, "lib_caps")
    units = View(e.path).units()
    column = [u for u in units if u.box[0] == min(v.box[0] for v in units)]
    left = column[len(column) // 2]
    y = (left.box[1] + left.box[3]) // 2
    e.cut([L.TOPMETAL1], db.Box(left.box[0] - 4200, y - 1000, left.box[0] - 700, y + 1000))
    e.save()
    ok, text = run(folder, "lib_caps")["shield"]
    assert not ok and "no closed TopMetal1 ring" in text


def test_shield_on_wrong_net_fails(built):
    folder, e = edit(built, "lib_caps")
    e.relabel("vss", "bottom")
    e.save()
    ok, text = run(folder, "lib_caps")["shield"]
    assert not ok and re.fullmatch(rf"unit at {AT}: its ring is on net bottom, expected vss", text), text


def test_ungrounded_dummy_bottom_fails_shield(built):
    """The bottom row's dummies lose their TopVia1: their Metal5 plates float."""
    folder, e = edit(built, "lib_caps")
    e.units("down")[0].cell.shapes(e.layer(L.TOPVIA1)).clear()
    e.save()
    ok, text = run(folder, "lib_caps")["shield"]
    assert not ok and re.fullmatch(rf"dummy unit at {AT} has its bottom plate on \$\d+, expected vss", text), text


def plate(e, kind, index):
    """One unit's shapes flattened into the top cell; the box of its top plate, 20 nm round its MIM."""
    e.flatten(e.units(kind)[index])
    mim = e.box(L.MIM)
    return mim, db.Box(mim.left - 20, mim.bottom - 20, mim.right + 20, mim.top + 20)


def test_unit_without_top_plate_fails_shield(built):
    folder, e = edit(built, "lib_caps")
    mim, top = plate(e, "above", 3)
    e.cut([L.TOPMETAL1], top)
    e.save()
    assert run(folder, "lib_caps")["shield"] == (False, f"unit at {um(mim)} has no TopMetal1 plate over it")


def test_top_plate_joined_to_its_ring_fails_shield(built):
    """A TopMetal1 strap across the 1.64 µm gap from a matched unit's top plate to the bar on its right."""
    folder, e = edit(built, "lib_caps")
    mim, top = plate(e, "above", 3)
    y = top.center().y
    e.add(L.TOPMETAL1, db.Box(top.right - 100, y - 500, top.right + 1640 + 400, y + 500))
    e.save()
    assert run(folder, "lib_caps")["shield"] == (False, f"unit at {um(mim)}: its top plate is not wholly inside "
                                                        "its ring (joined to the TopMetal1 round it)")


def test_no_units_fail(built):
    folder, e = edit(built, "lib_caps")
    for c in e.layout.each_cell():
        c.shapes(e.layer(L.MIM)).clear()
    e.save()
    res = run(folder, "lib_caps")
    assert not res["shield"][0] and "no cap_cmim unit" in res["shield"][1]
    assert not res["centroid"][0] and not res["pattern"][0]


def block(folder, binding):
    """A test-only block that places lib_caps and binds its bottom plate: 'vss' through a TopVia1 from the
    tongue to the mesh, any other name on a Metal5 wire labelled with it, None for no binding. It is checked
    as lib_caps's array with the bottom nets the block allows."""
    ly = db.Layout()
    ly.read(os.path.join(folder, "lib_caps.gds"))
    sub = ly.top_cell()
    top = ly.create_cell("block_caps")
    top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
    for _, _, pin, txt in L.METALS:
        for s in sub.shapes(ly.layer(*txt)).each():
            if s.is_text() and s.text_string != "bottom":
                top.shapes(ly.layer(*txt)).insert(s.text)
    tongue = next(s.bbox() for s in sub.shapes(ly.layer(*L.METALS[4][2])).each())
    xc = tongue.center().x
    if binding == "vss":
        top.shapes(ly.layer(*L.TOPVIA1)).insert(db.Box(xc - 210, 3000, xc + 210, 3420))
    elif binding is not None:
        top.shapes(ly.layer(*L.METAL5)).insert(db.Box(tongue.left, -5000, tongue.right, tongue.top))
        top.shapes(ly.layer(*L.METALS[4][3])).insert(db.Text(binding, db.Trans(db.Point(xc, -4000))))
    ly.write(os.path.join(folder, "block_caps.gds"), db.SaveLayoutOptions())
    with open(os.path.join(folder, "lib_caps.expect.json")) as f:
        e = json.load(f)
    e.update(cell="block_caps", bottom=["vss", "inn"])
    with open(os.path.join(folder, "block_caps.expect.json"), "w") as f:
        json.dump(e, f)
    res = geometry.run_cell(folder, "block_caps", ("caps", cells.record("lib_caps")))
    return {c: (ok, text) for c, ok, text in res}


@pytest.mark.parametrize("binding", ["vss", "inn"])
def test_block_binds_bottom_plate_to_an_allowed_net(built, binding):
    res = block(built("lib_caps"), binding)
    assert all(ok for ok, _ in res.values()), res


@pytest.mark.parametrize("binding", ["third", None])
def test_block_binds_bottom_plate_elsewhere_fails(built, binding):
    ok, text = block(built("lib_caps"), binding)["shield"]
    assert not ok and "bottom plate on" in text and "expected one of vss, inn" in text
