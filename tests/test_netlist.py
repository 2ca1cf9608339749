"""SPICE views: the Hdl21 path and the plain writer give the same bytes."""
import builtins
import os

import pytest

from hydroramp import cells, netlist
from hydroramp.record import Record, RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MOS_CASES = {n: c for n, c in cells.load_cases(os.path.join(ROOT, "tests", "cases")).items() if c[0] == "mos"}


@pytest.mark.parametrize("name", sorted(cells.CELLS) + sorted(cells.BLOCKS))
def test_both_paths_same_bytes(name):
    a, why_a = netlist.text(name, "hdl21")
    b, why_b = netlist.text(name, "plain")
    assert a == b
    assert "plain:" not in a and "hdl21:" not in a  # the path goes to build/report.json only


@pytest.mark.parametrize("name", sorted(MOS_CASES))
def test_both_paths_same_bytes_on_mos_cases(monkeypatch, name):
    """The sweep's mos records, one letter and two, each ring kind, on both paths."""
    monkeypatch.setitem(cells.CELLS, name, MOS_CASES[name])
    assert netlist.text(name, "hdl21")[0] == netlist.text(name, "plain")[0]


@pytest.mark.parametrize("name", sorted(cells.CELLS) + sorted(cells.BLOCKS))
def test_committed_equals_generated(name):
    with open(os.path.join(ROOT, "cells", f"{name}.spice")) as f:
        assert f.read() == netlist.text(name)[0]


def test_plain_path_where_hdl21_does_not_import(monkeypatch):
    real = builtins.__import__

    def no_hdl21(name, *a, **k):
        if name.split(".")[0] in ("hdl21", "ihp_hdl21"):
            raise ImportError("blocked by the test")
        return real(name, *a, **k)

    monkeypatch.setattr(builtins, "__import__", no_hdl21)
    text, why = netlist.text("lib_pair")
    assert why.startswith("plain: hdl21 does not import")
    monkeypatch.undo()
    assert text == netlist.text("lib_pair", "hdl21")[0]


def test_hdl21_module_has_the_pair():
    m = netlist.module("lib_pair")
    assert m.name == "lib_pair"
    assert sorted(m.ports) == ["da", "db", "ga", "gb", "s", "vdd"]
    assert sorted(m.instances) == ["ma", "mb"]


def test_pair_devices_sized_from_the_record():
    text = netlist.text("lib_pair")[0]
    # ABBA x 2: four fingers of 2 µm each per device.
    assert text.count("w='8u' l='2u' ng='4' m='1'") == 2
    assert "+ da ga s vdd" in text and "+ db gb s vdd" in text


def test_hdl21_module_has_the_mirror():
    m = netlist.module("lib_mirror")
    assert sorted(m.ports) == ["cas", "out", "ref", "vdd"]
    assert sorted(m.signals) == ["mid_a", "mid_b"]
    assert sorted(m.instances) == ["ca", "cb", "ma", "mb"]


def test_mirror_devices_wired_as_a_low_voltage_cascode():
    """Mirror gates on ref, the reference cascode's drain; cascode gates on cas; sources and bulk on vdd."""
    text = netlist.text("lib_mirror")[0]
    assert text.count("+ sg13_lv_pmos") == 4 and text.count("w='8u' l='2u' ng='2' m='1'") == 4
    for nets in ("mid_a ref vdd vdd", "mid_b ref vdd vdd", "ref cas mid_a vdd", "out cas mid_b vdd"):
        assert f"+ {nets} \n" in text


def test_nmos_mirror_wired_to_vss():
    text = netlist.text("lib_mirror_n")[0]
    assert text.count("+ sg13_lv_nmos") == 4 and text.count("w='8u' l='1u' ng='4' m='1'") == 4
    for nets in ("mid_a ref vss vss", "mid_b ref vss vss", "ref cas mid_a vss", "out cas mid_b vss"):
        assert f"+ {nets} \n" in text


def test_ratio_mirror_sized_by_letter_count():
    """ABBBBA, fingers 1: A has 2 fingers of 4 µm, B 4, in both rows; the bulk and sources of a pmos are vdd."""
    text = netlist.text("lib_mirror_p2")[0]
    assert text.count("w='8u' l='2u' ng='2' m='1'") == 2 and text.count("w='16u' l='2u' ng='4' m='1'") == 2
    assert "+ mid_b ref vdd vdd \n" in text


def counted(monkeypatch):
    """Each catalogue check, counted by what it checks: a cell or block name, or a part and record."""
    counts = {}

    def counting(check):
        def wrapped(*args):
            counts[args] = counts.get(args, 0) + 1
            return check(*args)
        return wrapped

    for check in ("check", "check_block", "check_part"):
        monkeypatch.setattr(cells, check, counting(getattr(cells, check)))
    return counts


@pytest.mark.parametrize("name, path", [("ota", "plain"), ("ota", "hdl21"), ("lib_pair", "plain"),
                                        ("lib_pair", "hdl21")])
def test_one_build_checks_the_catalogue_once(monkeypatch, name, path):
    """The check is made where the build starts; what it hands on is not checked again."""
    if path == "hdl21":
        pytest.importorskip("hdl21")
    counts = counted(monkeypatch)
    netlist.text(name, path)
    assert counts[(name,)] == 1
    assert not {args: n for args, n in counts.items() if n > 1}


def test_module_of_a_block_checks_each_cell_once(monkeypatch):
    pytest.importorskip("hdl21")
    counts = counted(monkeypatch)
    netlist.module("ota")
    assert counts[("ota",)] == 1
    assert sorted(counts.values()) == [1] * (1 + len(cells.BLOCKS["ota"].cells()))


@pytest.mark.parametrize("part, rec, limit", [
    ("pairs", Record("sg13_lv_nmos", 1, 1, fingers=1, pattern="ABBA", dummies=1, ring="ptap"), "one of caps"),
    ("mos", Record("cap_cmim", 5, 5, fingers=1, pattern="A", dummies=1), "a mos takes sg13_lv_nmos"),
])
def test_primitive_called_directly_refuses_a_bad_part_or_record(part, rec, limit):
    pytest.importorskip("hdl21")
    with pytest.raises(RecordError, match=limit):
        netlist.primitive("my_cell", part, rec)


def test_catalogue_cell_with_a_bad_record_is_refused(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "lib_mos_n", ("mos", Record("cap_cmim", 5, 5, fingers=1, pattern="A",
                                                                 dummies=1)))
    with pytest.raises(RecordError, match="a mos takes sg13_lv_nmos"):
        netlist.text("lib_mos_n", "plain")
    pytest.importorskip("hdl21")
    with pytest.raises(RecordError, match="a mos takes sg13_lv_nmos"):
        netlist.module("lib_mos_n")
