"""The record: limits on both sides, grids, motif balance, dummies, device names, types, JSON, the cap rules."""
import json
import os
from fractions import Fraction

import pytest

from hydroramp.record import MIM_AREA_UM2, Record, RecordError
from hydroramp import views

PMOS = dict(device="sg13_lv_pmos", w=2, l=2, fingers=2, pattern="ABBA", dummies=1, ring="ntap")


def make(base=None, **kw):
    d = dict(base or PMOS)
    d.update(kw)
    return Record(**d)


def refused(field, limit_word, base=None, **kw):
    with pytest.raises(RecordError) as e:
        make(base, **kw)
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


def test_every_missing_field_named():
    d = {k: v for k, v in PMOS.items() if k not in ("w", "l")}
    with pytest.raises(RecordError) as e:
        Record.from_dict(d)
    assert e.value.field == "l, w" and "'l, w'" in str(e.value) and "missing" in str(e.value)


def test_empty_object_names_all_seven_fields():
    with pytest.raises(RecordError) as e:
        Record.from_json("{}")
    assert e.value.field == "device, dummies, fingers, l, pattern, ring, w"


def test_every_unknown_field_named():
    with pytest.raises(RecordError) as e:
        Record.from_json(json.dumps(dict(PMOS, colour="red", size=3)))
    assert e.value.field == "colour, size" and "not a record field" in str(e.value)


def test_bad_json_names_line_and_column_not_the_text():
    text = '{\n  "device": "sg13_lv_pmos",\n  "w": ,\n' + " " * 5000 + "}"
    with pytest.raises(RecordError) as e:
        Record.from_json(text)
    assert e.value.field == "record" and "line 3 column 8" in str(e.value) and "Expecting value" in str(e.value)
    assert "sg13_lv_pmos" not in str(e.value) and len(str(e.value)) < 200


@pytest.mark.parametrize("text", [json.dumps(list(range(1000))), b"\xff", "[" * 100000, None])
def test_not_a_record_is_not_quoted(text):
    with pytest.raises(RecordError) as e:
        Record.from_json(text)
    assert e.value.field == "record" and len(str(e.value)) < 200


BAD = {
    "device": [None, "", 1, ["sg13_lv_pmos"], "SG13_LV_PMOS"],
    "w": [None, "", True, [2], "two", float("nan"), float("inf")],
    "l": [None, "", False, {"l": 2}, "2u"],
    "fingers": [None, "", "2", True, 1.0, 2.0, [2]],
    "pattern": [None, "", 1, ["ABBA"], "abba"],
    "dummies": [None, "", "1", True, 1.0, [1]],
    "ring": [None, "", 1, ["ntap"], "NTAP"],
}


@pytest.mark.parametrize("field,value", [(f, v) for f, vs in BAD.items() for v in vs])
def test_wrong_type_none_or_empty_refused(field, value):
    refused(field, f"'{field}'", **{field: value})


@pytest.mark.parametrize("field", sorted(BAD))
def test_json_null_refused(field):
    with pytest.raises(RecordError) as e:
        Record.from_json(json.dumps(dict(PMOS, **{field: None})))
    assert e.value.field == field


@pytest.mark.parametrize("field,value", [("fingers", True), ("fingers", 1.0), ("dummies", True), ("dummies", 1.0)])
def test_counts_refuse_bools_and_floats(field, value):
    """True and 1.0 equal 1 and lie in range: only the integer check refuses them."""
    refused(field, "an integer", **{field: value})


@pytest.mark.parametrize("device,pattern", [("sg13_lv_nmos", "AB/BA"), ("sg13_lv_pmos", "ABBA/BAAB"),
                                            ("sg13_lv_nmos", "A/A")])
def test_mos_pattern_is_one_row(device, pattern):
    refused("pattern", "one row for a MOS part", device=device, pattern=pattern, ring="double")


@pytest.mark.parametrize("part,bad", [("pair", dict(PMOS, pattern="A", dummies=0)),
                                      ("mirror", dict(PMOS, pattern="ABCCBA")),
                                      ("mos", dict(PMOS, pattern="ABCCBA")),
                                      ("caps", PMOS)])
def test_record_its_part_refuses_writes_no_file(tmp_path, part, bad):
    out = tmp_path / "out"
    with pytest.raises(RecordError):
        views.make({"bad_cell": (part, Record(**bad))}, {kind: str(out) for kind in views.VIEWS}, "plain")
    assert not out.exists()


@pytest.mark.parametrize("text", ["1/2", " 1 ", "1_5", "1e0", "+1", ".5", "1.", "0x1", "nan", "inf", "1,5"])
def test_length_string_not_a_plain_decimal_refused(text):
    with pytest.raises(RecordError) as e:
        make(w=text)
    assert e.value.field == "w" and "decimal" in e.value.limit


@pytest.mark.parametrize("text,nm", [("1", 1000), ("1.235", 1235), ("0.150", 150), ("10.0", 10000)])
def test_length_string_plain_decimal_accepted(text, nm):
    assert make(w=text).w_nm == nm


@pytest.mark.parametrize("pattern", ["A", "ABCCBA"])
def test_mirror_takes_the_letters_a_and_b(pattern):
    from hydroramp import cells
    rec = Record("sg13_lv_nmos", 2, 1, pattern=pattern, dummies=1)
    with pytest.raises(RecordError, match="a mirror has the letters A and B"):
        cells.check_part("mirror", rec)


CAP = dict(device="cap_cmim", w=5, l=5, fingers=3, pattern="AB/BA", dummies=1, ring="none")


def make_cap(**kw):
    return make(CAP, **kw)


def cap_refused(field, limit_word, **kw):
    return refused(field, limit_word, CAP, **kw)


@pytest.mark.parametrize("v,ok", [(2.4, True), (2.395, False), (30, True), (30.005, False)])
def test_cap_plate_length_limits(v, ok):
    if ok:
        assert make_cap(l=v).l_nm == round(v * 1000)
    else:
        cap_refused("l", "2.4 to 30 µm", l=v)


def test_cap_plate_off_grid_refused():
    cap_refused("w", "5 nm grid", w=5.002)
    assert make_cap(w=7.335, l=2.405).w_nm == 7335


@pytest.mark.parametrize("pattern,fingers,units", [("AB/BA", 3, 18), ("ABBA/BAAB", 2, 16)])
def test_matched_cap_letter_at_16_units_accepted(pattern, fingers, units):
    rec = make_cap(pattern=pattern, fingers=fingers)
    assert rec.count("A") == rec.count("B") == units


@pytest.mark.parametrize("pattern,fingers,units", [("AB/BA", 2, 8), ("ABBA/BAAB", 1, 4)])
def test_matched_cap_letter_under_16_units_refused(pattern, fingers, units):
    e = cap_refused("fingers", "at least 16", pattern=pattern, fingers=fingers)
    assert f"{units} units" in str(e)


def test_single_cap_has_no_unit_minimum():
    assert make_cap(pattern="A", fingers=1, dummies=0).count("A") == 1


def test_cap_row_of_three_letters_refused():
    cap_refused("pattern", "at most 2 letters", pattern="ABC/CBA")


def test_four_letter_motif_must_be_balanced():
    assert make_cap(pattern="AB/CD/DC/BA").letters == ["A", "B", "C", "D"]
    cap_refused("pattern", "not balanced", pattern="AB/CD/BA/DC")


@pytest.mark.parametrize("ring", ["ptap", "ntap", "double"])
def test_cap_ring_refused(ring):
    cap_refused("ring", "none for cap_cmim", ring=ring)


@pytest.mark.parametrize("l,ok", [("29.725", True), ("29.73", False)])
def test_mim_area_limit(l, ok):
    """AB/BA tiled 6 times in one dummy ring: 196 units of 30 µm x l, one 5 nm step either side of the limit."""
    units = (2 * 6 + 2 * 1) * (2 * 6 + 2 * 1)
    assert (units * 30 * Fraction(l) <= MIM_AREA_UM2) == ok
    if ok:
        assert make_cap(w=30, l=l, fingers=6).fingers == 6
    else:
        cap_refused("fingers", "over 174800", w=30, l=l, fingers=6)


def test_mim_area_counts_the_dummies():
    """AB/BA tiled 3 times at 30 µm x 30 µm: 64 units with one dummy ring, 196 with four."""
    assert make_cap(w=30, l=30, dummies=1).dummies == 1
    e = cap_refused("fingers", "over 174800", w=30, l=30, dummies=4)
    assert "196 units" in str(e)


@pytest.mark.parametrize("pattern,fingers,units", [("AB/BA", 3, 2 * 9), ("ABBA/BAAB", 2, 4 * 4),
                                                   ("AB/CD/DC/BA", 3, 2 * 9), ("A", 5, 25)])
def test_cap_count_is_pattern_count_times_fingers_squared(pattern, fingers, units):
    rec = make_cap(pattern=pattern, fingers=fingers, dummies=1)
    assert all(rec.count(c) == units for c in rec.letters)


def test_mos_count_is_pattern_count_times_fingers():
    assert make().count("A") == 2 * 2


def test_cap_array_rings_the_tiled_motif_top_row_first():
    rec = make_cap(pattern="AB/BA", fingers=3, dummies=1)
    assert rec.array() == ["........",
                           ".ABABAB.",
                           ".BABABA.",
                           ".ABABAB.",
                           ".BABABA.",
                           ".ABABAB.",
                           ".BABABA.",
                           "........"]


def test_cap_array_with_two_dummy_rings():
    rows = make_cap(pattern="ABBA/BAAB", fingers=2, dummies=2).array()
    assert len(rows) == 2 * 2 + 4 and all(len(r) == 4 * 2 + 4 for r in rows)
    assert rows[:2] == rows[-2:] == ["." * 12] * 2
    assert rows[2:6] == [".." + m + ".." for m in ("ABBAABBA", "BAABBAAB", "ABBAABBA", "BAABBAAB")]


def test_cap_array_marks_dummies_apart_from_letter_d():
    rows = make_cap(pattern="AB/CD/DC/BA", fingers=3, dummies=1).array()
    assert sum(r.count("D") for r in rows) == 18 and sum(r.count(".") for r in rows) == 8 * 14 - 72
    assert rows[1] == ".ABABAB."


def test_single_cap_array_without_dummies():
    assert make_cap(pattern="A", fingers=1, dummies=0).array() == ["A"]
    assert make_cap(pattern="A", fingers=2, dummies=0).array() == ["AA", "AA"]
