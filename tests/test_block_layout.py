"""Block layout on stand-in primitives: every net joined on its tracks and rails, and each refusal named."""
import dataclasses

import pytest

import klayout.db as db

from hydroramp.blocks import Block, Instance
from hydroramp.checks.gds import View
from hydroramp.layout import block as blockdraw
from hydroramp.layout import layers as L
from hydroramp.layout import ring as ringdraw
from hydroramp.layout.shapes import box, label
from hydroramp.record import Record

REC = Record("sg13_lv_nmos", 1, 1, fingers=1, pattern="A", dummies=0, ring="ptap")


def fake(layout, name, ports, blocker=False, metal=1):
    """A stand-in primitive: one Metal2 bus a port, labelled at its left end, inside a ptap ring labelled vss.
    blocker: a Metal2 strap left of the labels, as a row's own end taps draw."""
    cell = layout.create_cell(name)
    for i, p in enumerate(ports):
        y = 1000 + i * 700
        box(cell, L.METALS[metal][1], 1500, y, 8000, y + 300)
        label(cell, metal, p, 1500, y, 1800, y + 300)
    top = 1000 + len(ports) * 700
    if blocker:
        box(cell, L.METAL2, 1000, 800, 1300, top)
    outer = ringdraw.draw(cell, "ptap", db.Box(600, 400, 8400, top + 400))
    ym = outer.center().y
    label(cell, 0, "vss", outer.left, ym - 150, outer.left + 300, ym + 150)
    t = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
    cell.transform(t)
    return blockdraw.Primitive(cell, [("ptap", "vss", outer.transformed(t))], blockdraw.pins(cell))


def three(layout, **kinds):
    """Three stand-in cells: a alone in the bottom row, b and c side by side above it, c mirrored."""
    prims = {"fake_a": fake(layout, "fake_a", ["x", "y"], **kinds.get("a", {})),
             "fake_b": fake(layout, "fake_b", ["x", "y"]),
             "fake_c": fake(layout, "fake_c", ["x", "y"], **kinds.get("c", {}))}
    insts = (Instance("a", "fake_a", "mos", REC, (("x", "inp"), ("y", "mid"), ("vss", "vss"))),
             Instance("b", "fake_b", "mos", REC, (("x", "mid"), ("y", "out"), ("vss", "vss"))),
             Instance("c", "fake_c", "mos", REC, (("x", "mid"), ("y", "vss"), ("vss", "vss"))))
    rows = ((("a", "R0"),), (("b", "R0"), ("c", "MX")))
    return Block("fake", ("inp", "out", "vss"), insts, rows, rings=("ptap",)), prims


def drawn(tmp_path, block, prims, layout):
    cell, placed, rings = blockdraw.draw(layout, block, prims)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    path = str(tmp_path / "fake.gds")
    layout.write(path, opt)
    return View(path), placed, rings


def test_every_net_joined_and_apart(tmp_path):
    layout = db.Layout()
    block, prims = three(layout)
    view, placed, rings = drawn(tmp_path, block, prims, layout)
    trans = {name: t for name, _, t in placed}
    names = {}
    for inst in block.instances:
        for port, net in inst.nets:
            metal, pin = prims[inst.cell].pins[port]
            c = pin.transformed(trans[inst.name]).center()
            names.setdefault(net, set()).add(view.net_at(L.METALS[metal][1], c.x, c.y))
    outer = rings[0][2]
    names["vss"].add(view.net_at(L.METAL1, outer.left + 150, outer.center().y))
    assert all(len(v) == 1 for v in names.values()), names
    got = {net: v.pop() for net, v in names.items()}
    assert len(set(got.values())) == len(got), got
    assert got["inp"] == "inp" and got["out"] == "out" and got["vss"] == "vss"


def test_mirrored_cell_keeps_its_ports_on_the_left(tmp_path):
    layout = db.Layout()
    block, prims = three(layout)
    _, placed, _ = drawn(tmp_path, block, prims, layout)
    t = {name: t for name, _, t in placed}["c"]
    box_c = prims["fake_c"].cell.bbox().transformed(t)
    assert t.is_mirror() and t.angle == 0
    for metal, pin in prims["fake_c"].pins.values():
        assert pin.transformed(t).right < box_c.center().x


def test_blocked_stub_refused():
    layout = db.Layout()
    block, prims = three(layout, c={"blocker": True})
    with pytest.raises(blockdraw.BlockLayoutError, match="fake_c: port x is not reachable on Metal2"):
        blockdraw.draw(layout, block, prims)


def test_port_on_metal3_refused():
    layout = db.Layout()
    block, prims = three(layout, a={"metal": 2})
    with pytest.raises(blockdraw.BlockLayoutError, match="a: port x is on Metal3"):
        blockdraw.draw(layout, block, prims)


def rewired(block, name, nets):
    """The block with instance `name` on other nets."""
    insts = tuple(dataclasses.replace(i, nets=nets) if i.name == name else i for i in block.instances)
    return dataclasses.replace(block, instances=insts)


@pytest.mark.parametrize("name, nets, text", [
    ("a", (("x", "inp"), ("y", "mid"), ("vss", "out")), "a: ring port vss is wired to out"),
    ("b", (("x", "mid"), ("y", "out"), ("vss", "vss"), ("z", "mid")), "b: port z of fake_b has no label")])
def test_ring_on_a_signal_or_a_port_without_a_label_refused(name, nets, text):
    layout = db.Layout()
    block, prims = three(layout)
    with pytest.raises(blockdraw.BlockLayoutError, match=text):
        blockdraw.draw(layout, rewired(block, name, nets), prims)


def test_label_on_no_pin_shape_refused():
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layout.layer(*L.METAL2_TEXT)).insert(db.Text("x", db.Trans(db.Point(0, 0))))
    with pytest.raises(blockdraw.BlockLayoutError, match="bare: label x lies on no pin shape"):
        blockdraw.pins(cell)


def test_shield_tracks_stand_between_the_named_nets():
    block, _ = three(db.Layout())
    block = dataclasses.replace(block, tracks=("vss", "inp", "vss", "mid", "vss"))
    spine = blockdraw._tracks(block, ["inp", "out", "mid", "vss"])
    assert spine == ["vss", "inp", "vss", "mid", "vss", "out"]


def _primitive_gds():
    """Every built MOS cell of the catalogue and the sweep: the cells a block may place."""
    import glob
    import json
    import os
    root = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build")
    out = []
    for path in sorted(glob.glob(os.path.join(root, "gds", "*.expect.json"))
                       + glob.glob(os.path.join(root, "sweep", "gds", "*.expect.json"))):
        with open(path) as f:
            if json.load(f).get("part") in ("pair", "mirror", "mos"):
                out.append(path[:-len(".expect.json")] + ".gds")
    assert out, "no built cell: run make views first"
    return out


@pytest.mark.parametrize("path", _primitive_gds(), ids=lambda p: p.split("/")[-1][:-4])
def test_every_port_leaves_its_cell_on_metal2(path):
    """Row taps of their own (ring none, a pmos row in a ptap or double ring) included."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    prim = blockdraw.Primitive(cell, [], blockdraw.pins(cell))
    for port, (metal, pin) in prim.pins.items():
        if metal == 1:
            blockdraw._stub_clear(prim, port, pin)
