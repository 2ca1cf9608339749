"""Blocks: the description's wiring checks, the OTA's netlist on both paths and its Hdl21 hierarchy."""
import dataclasses
import io
import os
import re

import pytest

from hydroramp import blocks, cells, netlist
from hydroramp.blocks import ota
from hydroramp.record import Record, RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def ports_of(part, rec):
    return cells.PARTS[part].ports(rec)


def changed(block, **fields):
    return dataclasses.replace(block, **fields)


def rewired(block, name, **nets):
    """The block with instance `name`'s nets changed port by port."""
    out = []
    for inst in block.instances:
        if inst.name == name:
            inst = dataclasses.replace(inst, nets=tuple((p, nets.get(p, n)) for p, n in inst.nets))
        out.append(inst)
    return changed(block, instances=tuple(out))


# The OTA's description

def test_ota_block_checks():
    cells.check_block("ota")


def test_ota_wiring():
    b = ota.block()
    pair = dict(b.instance("in_pair").nets)
    assert (pair["ga"], pair["da"], pair["gb"], pair["db"], pair["s"]) == ("inp", "fold_a", "inn", "fold_b", "tail")
    cascode = dict(b.instance("cascode").nets)
    assert (cascode["sa"], cascode["da"], cascode["sb"], cascode["db"]) == ("fold_a", "ref", "fold_b", "out")
    assert dict(b.instance("load").nets) == {"ref": "ref", "out": "out", "cas": "vbpc", "vdd": "vdd"}
    assert dict(b.instance("sink").nets)["ga"] == dict(b.instance("sink").nets)["gb"] == "vbn"


def test_ota_cells_are_the_catalogues():
    for name, (part, rec) in ota.block().cells().items():
        assert cells.CELLS[name] == (part, rec)


def test_block_from_other_records():
    records = dict(ota.RECORDS)
    records["ota_in_pair"] = ("pair", Record("sg13_lv_pmos", 1, 8, fingers=1, pattern="ABBA", dummies=1,
                                             ring="ntap"))
    b = ota.block(records)
    blocks.check(b, ports_of)
    assert b.instance("in_pair").record.l == 8


# Wiring faults

def test_port_left_out_fails():
    part, rec = ota.RECORDS["ota_load"]
    with pytest.raises(RecordError, match="exactly the ports of ota_load"):
        blocks.wire("load", "ota_load", part, rec, ports_of(part, rec), ref="ref", out="out", vdd="vdd")


def test_unknown_port_fails():
    part, rec = ota.RECORDS["ota_load"]
    with pytest.raises(RecordError, match="exactly the ports of ota_load"):
        blocks.wire("load", "ota_load", part, rec, ports_of(part, rec), ref="ref", out="out", cas="c", vdd="vdd",
                    vss="vss")


def test_ports_out_of_order_fail():
    b = ota.block()
    inst = b.instance("load")
    bad = dataclasses.replace(inst, nets=tuple(reversed(inst.nets)))
    with pytest.raises(RecordError, match="the ports of ota_load in order"):
        blocks.check(changed(b, instances=tuple(bad if i is inst else i for i in b.instances)), ports_of)


def test_unused_block_port_fails():
    b = ota.block()
    with pytest.raises(RecordError, match="every block port wired"):
        blocks.check(changed(b, ports=b.ports + ("spare",)), ports_of)


def test_inner_net_on_one_pin_fails():
    with pytest.raises(RecordError, match="an inner net on two pins"):
        blocks.check(rewired(ota.block(), "load", ref="ref_open"), ports_of)


def test_instance_placed_twice_or_not_at_all_fails():
    b = ota.block()
    twice = b.rows + ((("load", "R0"),),)
    missing = b.rows[:-1]
    for rows in (twice, missing):
        with pytest.raises(RecordError, match="each instance placed once"):
            blocks.check(changed(b, rows=rows), ports_of)


def test_instance_placed_twice_and_another_not_at_all_fails():
    """The rows hold as many places as the block has instances, so only the names tell the fault."""
    b = ota.block()
    rows = b.rows[:-1] + ((("load", "R0"), ("load", "R0")),)
    assert len([n for row in rows for n, _ in row]) == len(b.instances)
    with pytest.raises(RecordError, match="'rows' = .*each instance placed once") as caught:
        blocks.check(changed(b, rows=rows), ports_of)
    assert caught.value.value.split().count("load") == 2 and "tail_source" not in caught.value.value


@pytest.mark.parametrize("orientation", ["R45", "R180", "MY"])
def test_orientation_the_layout_does_not_place_fails(orientation):
    """R180 and MY would put every port at the cell's right edge, away from its channel."""
    b = ota.block()
    rows = b.rows[:-1] + ((("load", orientation),) + b.rows[-1][1:],)
    with pytest.raises(RecordError, match="orientations R0, MX"):
        blocks.check(changed(b, rows=rows), ports_of)


@pytest.mark.parametrize("tracks, bad", [(("fold_a", "nowhere"), "nowhere"), (("vss", "fold_a", "fold_a"), "fold_a")])
def test_track_of_no_net_or_a_signal_twice_fails(tracks, bad):
    with pytest.raises(RecordError, match=f"'tracks' = '{bad}'"):
        blocks.check(changed(ota.block(), tracks=tracks), ports_of)


def test_ota_folding_nodes_apart_on_the_spine():
    tracks = ota.block().tracks
    a, b = tracks.index("fold_a"), tracks.index("fold_b")
    assert abs(a - b) == 2 and tracks[(a + b) // 2] == "vss"


def test_instance_named_as_a_net_fails():
    b = ota.block()
    inst = dataclasses.replace(b.instance("load"), name="tail")
    rows = b.rows[:-1] + ((("tail", "R0"),),)
    with pytest.raises(RecordError, match="instance names apart from net names"):
        blocks.check(changed(b, instances=tuple(inst if i.name == "load" else i for i in b.instances), rows=rows),
                     ports_of)


def test_one_cell_name_with_two_records_fails():
    b = ota.block()
    inst = b.instance("load")
    other = dataclasses.replace(inst, name="load2", record=Record("sg13_lv_pmos", 2, 4, fingers=1, pattern="ABBA",
                                                                   dummies=1, ring="ntap"))
    with pytest.raises(RecordError, match="one part and record a cell name"):
        blocks.check(changed(b, instances=b.instances + (other,), rows=b.rows + (((other.name, "R0"),),)), ports_of)


def test_block_record_apart_from_the_catalogue_fails(monkeypatch):
    part, rec = ota.RECORDS["ota_tail"]
    monkeypatch.setitem(cells.CELLS, "ota_tail", (part, Record("sg13_lv_pmos", 2, 4, fingers=2, pattern="A",
                                                                dummies=1, ring="ntap")))
    with pytest.raises(RecordError, match="the catalogue's part and record"):
        cells.check_block("ota")


# Netlists

@pytest.mark.parametrize("path", ["hdl21", "plain"])
def test_ota_netlist_holds_its_own_subckt_alone(path):
    text = netlist.text("ota", path)[0]
    assert text.count(".SUBCKT") == 1 and ".SUBCKT ota\n" in text
    for inst in ota.block().instances:
        assert f"x{inst.name}\n+ {' '.join(n for _, n in inst.nets)} \n+ {inst.cell}\n" in text
    assert "sg13_lv" not in text


def test_ota_module_holds_the_hierarchy():
    import hdl21 as h
    import ihp_hdl21

    m = netlist.module("ota")
    assert list(m.ports) == list(ota.PORTS)
    assert sorted(m.instances) == sorted(i.name for i in ota.block().instances)
    ihp_hdl21.compile(m)
    buf = io.StringIO()
    h.netlist(m, buf, fmt="spice")
    text = buf.getvalue()
    for name in list(ota.RECORDS) + ["ota"]:
        assert f".SUBCKT {name}\n" in text


def test_primitive_from_a_record_of_your_own():
    rec = Record("sg13_lv_nmos", "1.235", "0.345", fingers=2, pattern="BAAB", dummies=2, ring="ptap")
    m = netlist.primitive("my_pair", "pair", rec)
    assert m.name == "my_pair" and sorted(m.instances) == ["ma", "mb"]


def test_primitive_refuses_a_record_its_part_refuses():
    rec = Record("sg13_lv_nmos", 1, 1, fingers=1, pattern="ABCCBA", dummies=1, ring="ptap")
    with pytest.raises(RecordError, match="a pair has the letters A and B"):
        netlist.primitive("my_pair", "pair", rec)


def test_readme_example_netlists(capsys):
    with open(os.path.join(ROOT, "README.md")) as f:
        text = f.read()
    code = re.search(r"```python\n(.*?)```", text, re.S).group(1)
    exec(compile(code, "README.md", "exec"), {"__name__": "readme"})
    out = capsys.readouterr().out
    assert ".SUBCKT my_pair\n" in out and ".SUBCKT MyStage\n" in out
    assert out.count("w='6u' l='4u' ng='4' m='1'") == 2
    assert "xinput_pair\n+ outn outp inp inn tail vdd \n+ my_pair\n" in out
