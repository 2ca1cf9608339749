"""The record: limits on both sides, grids, motif balance, dummies, device names, JSON."""
import json
import os

import pytest

from hydroramp.record import Record, RecordError
from hydroramp import views

PMOS = dict(device="sg13_lv_pmos", w=2, l=2, fingers=2, pattern="ABBA", dummies=1, ring="ntap")


def make(**kw):
    d = dict(PMOS)
    d.update(kw)
    return Record(**d)


def refused(field, limit_word, **kw):
    with pytest.raises(RecordError) as e:
        make(**kw)
    assert e.value.field == field
    assert limit_word in str(e.value)
    return e.value


@pytest.mark.parametrize("w", [0.15, 10])
def test_mos_w_at_limits_accepted(w):
    assert make(w=w).w_nm == round(w * 1000)


@pytest.mark.parametrize("w", [0.145, 10.005])
def test_mos_w_past_limits_refused(w):
    e = refused("w", "0.15 to 10 µm", w=w)
    assert e.value == w


@pytest.mark.parametrize("l,ok", [(0.13, True), (0.125, False), (10, True), (10.005, False)])
def test_mos_l_limits(l, ok):
    if ok:
        assert make(l=l).l_nm == round(l * 1000)
    else:
        refused("l", "0.13 to 10 µm", l=l)


@pytest.mark.parametrize("v,ok", [(2.4, True), (2.395, False), (30, True), (30.005, False)])
def test_cap_plate_limits(v, ok):
    kw = dict(device="cap_cmim", w=v, l=5, fingers=3, pattern="AB/BA", dummies=1, ring="none")
    if ok:
        assert Record(**kw).w_nm == round(v * 1000)
    else:
        with pytest.raises(RecordError) as e:
            Record(**kw)
        assert e.value.field == "w" and "2.4 to 30 µm" in str(e.value)


def test_off_grid_refused():
    refused("w", "5 nm grid", w=2.002)
    refused("l", "5 nm grid", l=1.0025)


def test_narrow_finger_grid():
    assert make(w=0.29).w_nm == 290
    refused("w", "10 nm grid", w=0.295)
    assert make(w=0.305).w_nm == 305  # 0.3 µm and over: the 5 nm grid


@pytest.mark.parametrize("f,ok", [(1, True), (0, False), (64, True), (65, False)])
def test_fingers_limits(f, ok):
    if ok:
        assert make(fingers=f).fingers == f
    else:
        refused("fingers", "from 1 to 64", fingers=f)


@pytest.mark.parametrize("d,ok", [(4, True), (5, False), (-1, False)])
def test_dummies_limits(d, ok):
    if ok:
        assert make(dummies=d).dummies == d
    else:
        refused("dummies", "from 0 to 4", dummies=d)


def test_unbalanced_motif_refused():
    refused("pattern", "not balanced", pattern="AAB")
    refused("pattern", "not balanced", pattern="ABAB")


def test_rows_must_match_length():
    with pytest.raises(RecordError) as e:
        Record("cap_cmim", 5, 5, 3, "AB/B", 1, "none")
    assert "every row as long as the first" in str(e.value)


def test_letters_only():
    refused("pattern", "letters A to H", pattern="AXXA")


def test_no_dummies_on_matched_part():
    refused("dummies", "at least 1", dummies=0)
    assert make(pattern="A", dummies=0).dummies == 0  # a single device promises no matching


def test_unknown_device_by_name():
    e = refused("device", "sg13_lv_nmos", device="nokit")
    assert "nokit" in str(e)


def test_unknown_ring():
    refused("ring", "ptap", ring="triple")


def test_nmos_in_ntap_ring_alone_refused():
    refused("ring", "bulk untied", device="sg13_lv_nmos", ring="ntap")


def test_frozen_and_equal_by_value():
    a, b = make(), make(w="2.0")
    assert a == b and hash(a) == hash(b)
    with pytest.raises(Exception):
        a.w = 3


def test_json_round_trip():
    a = make(w=0.29, l=0.13)
    assert Record.from_json(a.to_json()) == a
    assert json.loads(a.to_json())["w"] == "0.29"


@pytest.mark.parametrize("text", ["{", "[1, 2]", '{"device": "sg13_lv_pmos"}',
                                  json.dumps(dict(PMOS, colour="red"))])
def test_garbled_json_refused(text):
    with pytest.raises(RecordError):
        Record.from_json(text)


@pytest.mark.parametrize("bad", [dict(PMOS, device="nokit"), dict(PMOS, w=10.005), dict(PMOS, pattern="AAB")])
def test_bad_record_writes_no_file(tmp_path, bad):
    with pytest.raises(RecordError):
        views.write_cell("bad_pair", "pair", json.dumps(bad), str(tmp_path), path="plain")
    assert os.listdir(tmp_path) == []
    views.write_cell("good_pair", "pair", json.dumps(PMOS), str(tmp_path), path="plain")
    assert os.listdir(tmp_path) == ["good_pair.spice"]


@pytest.mark.parametrize("pattern", ["A", "ABCCBA"])
def test_mirror_takes_the_letters_a_and_b(pattern):
    from hydroramp import cells
    rec = Record("sg13_lv_nmos", 2, 1, pattern=pattern, dummies=1)
    with pytest.raises(RecordError, match="a mirror has the letters A and B"):
        cells.check_part("mirror", rec)
