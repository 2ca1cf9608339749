"""The generator's sweep: the case list, its coverage of the record space, and its built cells."""
import json
import os
import tomllib

import pytest

from hydroramp import cells
from hydroramp.checks import geometry
from hydroramp.record import RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SWEEP = cells.load_cases(CASES)


def test_signoff_lists_every_case():
    with open(os.path.join(ROOT, "signoff", "sweep.toml"), "rb") as f:
        config = tomllib.load(f)
    assert sorted(config["library"]["cells"]) == sorted(SWEEP)


def test_no_case_has_a_catalogue_name():
    assert not set(SWEEP) & set(cells.CELLS)


def covered(kind, patterns, dummies):
    """The sweep's records of a part, held to cover both limits and odd 5 nm values of w and l, a finger under
    0.3 µm, 1 and 16 repeats, the motifs and dummies given, and every ring kind with both devices."""
    from fractions import Fraction as F
    recs = [rec for part, rec in SWEEP.values() if part == kind]
    values = lambda f: {getattr(r, f) for r in recs}  # noqa: E731
    assert {F("0.15"), F(10)} <= values("w") and {F("0.13"), F(10)} <= values("l")
    assert any(r.w < F("0.3") for r in recs)
    # Odd 5 nm values: not on the 10 nm grid
    assert any(r.w_nm % 10 == 5 for r in recs) and any(r.l_nm % 10 == 5 for r in recs)
    assert {1, 16} <= values("fingers")
    assert patterns <= values("pattern") and dummies <= values("dummies")
    rings = {(r.device, r.ring) for r in recs}
    assert {("sg13_lv_nmos", k) for k in ("none", "ptap", "double")} <= rings
    assert {("sg13_lv_pmos", k) for k in ("none", "ptap", "ntap", "double")} <= rings
    return recs


def test_cases_cover_the_record_space():
    covered("pair", {"ABBA", "BAAB", "ABBAABBA", "AABBAA"}, {1, 4})


def test_mirror_cases_cover_the_record_space():
    recs = covered("mirror", {"ABBA", "BAAB", "ABBBBA", "AABBAA"}, {1, 4})
    assert any(0.15 < r.w < 0.3 for r in recs)


def test_mos_cases_cover_the_record_space():
    recs = covered("mos", {"A", "ABBA", "BAAB", "AABBAA"}, {0, 1, 4})
    assert any(0.15 < r.w < 0.3 for r in recs)
    assert all(r.pattern == "A" for r in recs if r.dummies == 0)
    assert {(r.device, len(r.letters)) for r in recs} == {(d, n) for d in ("sg13_lv_nmos", "sg13_lv_pmos")
                                                          for n in (1, 2)}


def test_caps_cases_cover_the_record_space():
    from fractions import Fraction as F
    recs = [rec for kind, rec in SWEEP.values() if kind == "caps"]
    values = lambda f: {getattr(r, f) for r in recs}  # noqa: E731
    assert {F("2.4"), F(30)} <= values("w") and {F("2.4"), F(30)} <= values("l")
    assert any(r.w_nm % 10 == 5 for r in recs) and any(r.l_nm % 10 == 5 for r in recs)
    assert any(r.w != r.l for r in recs)
    assert {"A", "AB/BA", "ABBA/BAAB", "AB/CD/DC/BA"} <= values("pattern")
    single = [r for r in recs if r.pattern == "A"]
    assert any(r.fingers == 1 and r.dummies == 0 for r in single)
    assert any(r.fingers >= 8 for r in single)
    assert {0, 1, 4} <= values("dummies")
    assert values("device") == {"cap_cmim"} and values("ring") == {"none"}

    # Moderate sizes, each extracted in signoff
    assert max(len(r.array()) * len(r.array()[0]) for r in recs) <= 300


@pytest.mark.parametrize("name", sorted(SWEEP))
def test_sweep_cell_passes_geometry(name):
    gds = os.path.join(ROOT, "build", "sweep", "gds")
    assert os.path.isfile(os.path.join(gds, f"{name}.gds")), "run make views first"
    res = geometry.run_cell(gds, name, SWEEP[name])
    assert all(ok for _, ok, _ in res), res


def write_case(folder, part, name, text):
    os.makedirs(folder / part, exist_ok=True)
    (folder / part / f"{name}.json").write_text(text)


GOOD = json.dumps({"device": "sg13_lv_nmos", "w": "1", "l": "1", "fingers": 1, "pattern": "ABBA",
                   "dummies": 1, "ring": "ptap"})


def test_load_cases_reads_part_and_name(tmp_path):
    write_case(tmp_path, "pair", "one_pair", GOOD)
    assert list(cells.load_cases(str(tmp_path))) == ["one_pair"]
    assert cells.load_cases(str(tmp_path))["one_pair"][0] == "pair"


@pytest.mark.parametrize("part,text,field", [
    ("pair", "{", "record"),
    ("pair", GOOD.replace("sg13_lv_nmos", "nokit"), "device"),
    ("pair", GOOD.replace("ABBA", "A").replace('"dummies": 1', '"dummies": 0'), "pattern"),
    ("nokit_part", GOOD, "part"),
])
def test_load_cases_refuses_a_bad_case(tmp_path, part, text, field):
    write_case(tmp_path, part, "bad_case", text)
    with pytest.raises(RecordError) as e:
        cells.load_cases(str(tmp_path))
    assert e.value.field == field and "bad_case.json" in str(e.value)


def test_load_cases_refuses_an_empty_or_missing_folder(tmp_path):
    with pytest.raises(RecordError):
        cells.load_cases(str(tmp_path))
    with pytest.raises(RecordError):
        cells.load_cases(str(tmp_path / "absent"))


@pytest.mark.parametrize("config", ["primitives.toml", "sweep.toml"])
def test_cells_of_one_signoff_run_stay_under_the_chip_mim_area(config):
    """signoff's drc runs every listed cell in one layout, so MIM.gR (174,800 µm² a chip) holds for their sum."""
    from hydroramp.record import MIM_AREA_UM2
    with open(os.path.join(ROOT, "signoff", config), "rb") as f:
        names = tomllib.load(f)["library"]["cells"]
    known = dict(cells.CELLS, **SWEEP)
    recs = [known[n][1] for n in names if known[n][1].is_cap]
    area = sum(len(r.array()) * len(r.array()[0]) * r.w * r.l for r in recs)
    assert recs and area <= MIM_AREA_UM2
