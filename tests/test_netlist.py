"""SPICE views: the Hdl21 path and the plain writer give the same bytes."""
import builtins
import os

import pytest

from hydroramp import cells, netlist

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
