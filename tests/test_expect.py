"""Expectations written from the records: groups, rows with dummies, rings with kind and net."""
import pytest

from hydroramp import cells, expect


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


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_each_expectation_holds_the_keys_of_its_part(name):
    """What the writer writes is what the checks require: no key more, none less."""
    e = expect.expectation(name, (1, 2, 3, 4) if cells.CELLS[name][0] == "ring" else None)
    assert sorted(e) == sorted(expect.KEYS[e["part"]])


def test_each_key_a_check_reads_is_one_its_part_holds():
    for check, parts in expect.READS.items():
        assert sorted(parts) == sorted(expect.KEYS), check
        for part, keys in parts.items():
            assert set(keys) <= set(expect.KEYS[part]), (check, part)


def test_present_empty_list_is_no_absence():
    e = {"cell": "lib_caps", "part": "caps"}
    assert expect.lacks(dict(e, rings=[]), "guard ring") is None
    assert expect.lacks(e, "guard ring") == "the expectation of part caps lacks rings"
