"""Expectations written from the records: groups, rows with dummies, rings with kind and net."""
from hydroramp import expect


def test_lib_pair_expectation():
    e = expect.expectation("lib_pair")
    assert e["groups"] == {"A": {"net": "da"}, "B": {"net": "db"}}
    assert e["rows"] == ["DABBAABBAD"]
    assert e["rings"] == [{"kind": "ntap", "net": "vdd"}]
    assert e["bulk"] == "vdd"


def test_double_ring_inside_out():
    e = expect.expectation("lib_pair_p4")
    assert e["rings"] == [{"kind": "ptap", "net": "vss"}, {"kind": "ntap", "net": "vdd"}]
    assert e["rows"] == ["DDABBADD"]


def test_ring_cell_expects_its_guarded_box():
    e = expect.expectation("lib_ring_ptap", (1, 2, 3, 4))
    assert e["guards"] == [1, 2, 3, 4] and "groups" not in e


def test_mirror_expects_two_rows_named_by_the_cascode_drains():
    e = expect.expectation("lib_mirror")
    assert e["groups"] == {"A": {"net": "ref"}, "B": {"net": "out"}}
    assert e["rows"] == ["DABBAD", "DABBAD"]
    assert e["ports"] == ["ref", "out", "cas", "vdd"]
    assert e["bulk"] == "vdd"
