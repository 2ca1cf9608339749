"""The mos part: ports, devices, refused letter sets, expectation, netlists and geometry checks."""
import json
import os
import subprocess
from fractions import Fraction

import pytest

from hydroramp import cells, expect, netlist, views
from hydroramp.checks import geometry
from hydroramp.checks.classify import letter
from hydroramp.checks.gds import View
from hydroramp.parts import mos
from hydroramp.parts.device import Mos
from hydroramp.record import Record, RecordError

from gdsedit import Edit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXE = os.path.join(ROOT, ".venv", "bin", "hydroramp-cell")
NMOS = dict(device="sg13_lv_nmos", w="2", l="1", fingers=1, pattern="ABBA", dummies=1, ring="ptap")
PMOS = dict(device="sg13_lv_pmos", w="2", l="2", fingers=2, pattern="A", dummies=1, ring="ntap")


def make(base, **kw):
    return Record(**dict(base, **kw))


def run(folder, name):
    return {c: (ok, text) for c, ok, text in geometry.run_cell(folder, name)}


def edit(built, name):
    folder = built(name)
    return folder, Edit(os.path.join(folder, f"{name}.gds"))


@pytest.mark.parametrize("base,ring,ports", [
    (NMOS, "ptap", ["da", "db", "sa", "sb", "g", "vss"]),
    (NMOS, "none", ["da", "db", "sa", "sb", "g", "vss"]),
    (NMOS, "double", ["da", "db", "sa", "sb", "g", "vdd", "vss"]),
    (PMOS, "ntap", ["da", "sa", "g", "vdd"]),
    (PMOS, "ptap", ["da", "sa", "g", "vdd", "vss"]),
    (PMOS, "none", ["da", "sa", "g", "vdd"]),
])
def test_ports_drains_then_sources_then_gate_then_ring_nets(base, ring, ports):
    assert mos.ports(make(base, ring=ring)) == ports


def test_two_letters_two_devices_on_one_gate():
    """ABBA x 1: two fingers a letter of 2 µm each, 4 µm over ng 2."""
    assert mos.devices(make(NMOS)) == [Mos("ma", "sg13_lv_nmos", "da", "g", "sa", "vss", 4, 1, 2),
                                       Mos("mb", "sg13_lv_nmos", "db", "g", "sb", "vss", 4, 1, 2)]


def test_one_letter_one_device():
    """A x 2: two fingers of 2 µm, bulk on vdd."""
    assert mos.devices(make(PMOS)) == [Mos("ma", "sg13_lv_pmos", "da", "g", "sa", "vdd", 4, 2, 2)]


def test_one_letter_without_dummies_sized_by_its_fingers():
    rec = make(PMOS, fingers=16, dummies=0, w="0.28")
    assert rec.row() == "A" * 16
    (m,) = mos.devices(rec)
    assert (m.w, m.ng) == (Fraction("4.48"), 16)


def test_drains_name_the_groups():
    assert mos.terminals(make(NMOS)) == {"A": "da", "B": "db"}
    assert mos.terminals(make(PMOS)) == {"A": "da"}


@pytest.mark.parametrize("base,pattern", [(NMOS, "ABBA"), (NMOS, "BAAB"), (NMOS, "AABBAA"), (PMOS, "A"),
                                          (PMOS, "AA")])
def test_letter_sets_accepted(base, pattern):
    cells.check_part("mos", make(base, pattern=pattern))


@pytest.mark.parametrize("base,pattern", [(NMOS, "ABCCBA"), (NMOS, "ABCBA"), (PMOS, "B"), (PMOS, "BB"),
                                          (NMOS, "BCCB")])
def test_letter_sets_refused(base, pattern):
    """Just past each set: a third letter, and a letter other than A alone."""
    with pytest.raises(RecordError) as e:
        cells.check_part("mos", make(base, pattern=pattern))
    assert e.value.field == "pattern" and "a mos part has the letter A alone, or the letters A and B" in str(e.value)


def test_refused_letter_set_writes_no_file(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(RecordError):
        views.make({"bad_mos": ("mos", make(NMOS, pattern="ABCCBA"))}, {k: str(out) for k in views.VIEWS}, "plain")
    assert not out.exists()


def test_ntap_round_nmos_alone_refused():
    with pytest.raises(RecordError) as e:
        make(NMOS, ring="ntap")
    assert e.value.field == "ring" and "leaves an sg13_lv_nmos bulk untied" in str(e.value)


def test_dummies_0_refused_for_two_letters():
    with pytest.raises(RecordError) as e:
        make(NMOS, dummies=0)
    assert e.value.field == "dummies"


@pytest.mark.parametrize("name", ["lib_mos_n", "lib_mos_p"])
def test_netlist_both_paths_same_bytes(name):
    assert netlist.text(name, "hdl21")[0] == netlist.text(name, "plain")[0]


def test_hdl21_module_has_the_mos_pair():
    m = netlist.module("lib_mos_n")
    assert sorted(m.ports) == ["da", "db", "g", "sa", "sb", "vss"]
    assert sorted(m.instances) == ["ma", "mb"]


def test_netlist_of_the_two_letter_row():
    text = netlist.text("lib_mos_n")[0]
    assert "+ da db sa sb g vss \n" in text
    assert "+ da g sa vss \n" in text and "+ db g sb vss \n" in text
    assert text.count("w='4u' l='1u' ng='2' m='1'") == 2


def test_netlist_of_the_one_letter_row():
    text = netlist.text("lib_mos_p")[0]
    assert "+ da sa g vdd \n" in text and "+ da g sa vdd \n" in text
    assert text.count("+ sg13_lv_pmos") == 1 and "w='4u' l='2u' ng='2' m='1'" in text


def test_expectation_of_two_letters():
    e = expect.expectation("lib_mos_n")
    assert sorted(e) == sorted(expect.KEYS["mos"])
    assert e["groups"] == {"A": {"net": "da"}, "B": {"net": "db"}}
    assert e["rows"] == ["DABBAD"] and e["bulk"] == "vss"
    assert e["rings"] == [{"kind": "ptap", "net": "vss"}]
    assert e["ports"] == ["da", "db", "sa", "sb", "g", "vss"]


def test_expectation_of_one_letter():
    e = expect.expectation("lib_mos_p")
    assert e["groups"] == {"A": {"net": "da"}} and e["rows"] == ["DAAD"] and e["bulk"] == "vdd"
    assert e["rings"] == [{"kind": "ntap", "net": "vdd"}]


def test_checks_read_the_pairs_keys():
    for check in ("centroid", "pattern", "guard ring", "shield"):
        assert expect.READS[check]["mos"] == expect.READS[check]["pair"]


@pytest.mark.parametrize("name", ["lib_mos_n", "lib_mos_p"])
def test_built_mos_cell_passes(built, name):
    res = run(built(name), name)
    assert all(ok for ok, _ in res.values()), res
    assert res["shield"] == (True, "n/a: no cap array expected")


def test_built_row_has_a_source_a_letter_and_one_gate(built):
    """Read from the GDS: each A finger between sa and da, each B finger between sb and db, every gate on g."""
    folder = built("lib_mos_n")
    with open(os.path.join(folder, "lib_mos_n.expect.json")) as f:
        e = json.load(f)
    fingers = View(os.path.join(folder, "lib_mos_n.gds")).fingers()
    sides = {c: {(f.left, f.gate, f.right) for f in fingers if letter(f, e) == c} for c in "ABD"}
    assert sides == {"A": {("sa", "g", "da")}, "B": {("sb", "g", "db")}, "D": {("vss", "vss", "vss")}}


@pytest.mark.parametrize("dx", [5, -5])
def test_moved_finger_fails_centroid(built, dx):
    """lib_mos_n, ABBA x 1: one of A's two fingers moved 5 nm moves A 2.5 nm and the common centroid of four
    fingers 1.25 nm, so A lies 1.25 nm off it."""
    folder, e = edit(built, "lib_mos_n")
    e.move(e.fingers("A")[0], dx)
    e.save()
    ok, text = run(folder, "lib_mos_n")["centroid"]
    assert not ok and "1.25 nm off the common centroid in x" in text


def test_swapped_fingers_fail_pattern(built):
    folder, e = edit(built, "lib_mos_n")
    e.swap(e.fingers("A")[0], e.fingers("B")[0])
    e.save()
    assert run(folder, "lib_mos_n")["pattern"] == (False, "rows read ['DBABAD'], expected ['DABBAD']")


def test_swapped_dummy_fails_pattern_of_one_letter(built):
    folder, e = edit(built, "lib_mos_p")
    e.swap(e.fingers("A")[0], e.fingers("D")[0])
    e.save()
    assert run(folder, "lib_mos_p")["pattern"] == (False, "rows read ['ADAD'], expected ['DAAD']")


@pytest.mark.parametrize("name,kind", [("lib_mos_n", "ptap"), ("lib_mos_p", "ntap")])
def test_removed_ring_fails(built, name, kind):
    folder, e = edit(built, name)
    e.remove_ring()
    e.save()
    assert run(folder, name)["guard ring"] == (False, f"no {kind} ring round the devices")


def test_cell_command_builds_an_odd_one_letter_row(tmp_path):
    """A pmos current source of odd sizes, no dummies and ring none: its own row taps in an NWell island."""
    rec = {"device": "sg13_lv_pmos", "w": "1.235", "l": "0.345", "fingers": 3, "pattern": "A", "dummies": 0,
           "ring": "none"}
    path = tmp_path / "record.json"
    path.write_text(json.dumps(rec))
    p = subprocess.run([EXE, "mos", str(path), "my_mos", "--out", str(tmp_path / "out")], capture_output=True,
                       text=True, timeout=600)
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert "pass pattern my_mos: rows ['AAA']" in lines and "pass ring my_mos: n/a: no ring expected" in lines
    assert (tmp_path / "out" / "my_mos.spice").read_text().count("\nxma\n") == 1


def test_cell_command_refuses_a_single_b(tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(dict(PMOS, pattern="B")))
    p = subprocess.run([EXE, "mos", str(path), "my_mos", "--out", str(tmp_path / "out")], capture_output=True,
                       text=True, timeout=60)
    assert p.returncode == 2 and p.stdout == ""
    assert p.stderr.strip() == ("hydroramp-cell: record field 'pattern' = 'B': a mos part has the letter A alone, "
                                "or the letters A and B")
    assert not (tmp_path / "out").exists()
