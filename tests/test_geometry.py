"""Geometry checks on copies of built GDS: each planted layout error fails its check."""
import json
import os
import re
import shutil
from fractions import Fraction

import klayout.db as db
import pytest

from hydroramp.checks import centroid, classify, geometry, pattern, ring
from hydroramp.checks.gds import View
from hydroramp.layout import layers as L
from hydroramp import cells
from hydroramp.record import Record

from gdsedit import Edit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SWEEP_GDS = os.path.join(ROOT, "build", "sweep", "gds")


def run(folder, name):
    return {c: (ok, text) for c, ok, text in geometry.run_cell(folder, name)}


def edit(built, name):
    """A copy of one built cell, and an editor on its GDS."""
    folder = built(name)
    return folder, Edit(os.path.join(folder, f"{name}.gds"))


@pytest.mark.parametrize("name", sorted(cells.CELLS))
def test_built_cells_pass(built, name):
    res = run(built(name), name)
    assert all(ok for ok, _ in res.values()), res


def test_centroid_hand_calculation(built):
    """lib_pair: l = 2 µm, so one finger's Activ is 2 + 0.68 = 2.68 µm and the pitch 2.68 + 0.4 = 3.08 µm.
    Row DABBAABBAD: A at 1, 4, 5, 8 and B at 2, 3, 6, 7, both centred at 4.5 pitches = 13.86 µm from the
    first dummy's channel; channels 2 µm tall, so y is the same for all."""
    folder = built("lib_pair")
    view = View(os.path.join(folder, "lib_pair.gds"))
    fs = sorted(view.fingers(), key=lambda f: f.box[0])
    x_first = fs[0].centre[0]
    with open(os.path.join(folder, "lib_pair.expect.json")) as f:
        expect = json.load(f)
    a = [f.centre[0] for f in fs if classify.letter(f, expect) == "A"]
    assert len(a) == 4 and len(fs) == 10
    assert sum(a) / 4 - x_first == Fraction(13860)
    assert fs[1].box[2] - fs[1].box[0] == 2000 and fs[1].box[3] - fs[1].box[1] == 2000


@pytest.mark.parametrize("dx", [50, -50])
def test_moved_finger_50nm_fails_centroid(built, dx):
    """One A finger of lib_pair moved 50 nm: group A moves 12.5 nm, the common centroid 6.25 nm."""
    folder, e = edit(built, "lib_pair")
    e.move(e.fingers("A")[0], dx)
    e.save()
    ok, text = run(folder, "lib_pair")["centroid"]
    assert not ok and "6.25 nm" in text


@pytest.mark.parametrize("letter,index,dx,dy,text", [("A", 0, 5, 0, "0.62 nm off the common centroid in x"),
                                                       ("A", 0, -5, 0, "0.62 nm off the common centroid in x"),
                                                       ("B", 1, 0, 5, "0.62 nm off the common centroid in y"),
                                                       ("B", 1, 0, -5, "0.62 nm off the common centroid in y")])
def test_moved_finger_one_grid_step_fails_centroid(built, letter, index, dx, dy, text):
    """One finger of lib_pair moved by one 5 nm grid step: its group of 4 moves 1.25 nm, the common centroid
    of 8 moves 0.625 nm, so each group lies 0.625 nm off it."""
    folder, e = edit(built, "lib_pair")
    e.move(e.fingers(letter)[index], dx, dy)
    e.save()
    ok, got = run(folder, "lib_pair")["centroid"]
    assert not ok and text in got


def test_swapped_fingers_fail_pattern(built):
    folder, e = edit(built, "lib_pair")
    e.swap(e.fingers("A")[0], e.fingers("B")[0])
    e.save()
    res = run(folder, "lib_pair")
    assert not res["pattern"][0] and "DBAB" in res["pattern"][1]


def test_cut_ring_fails(built):
    folder, e = edit(built, "lib_pair")
    b = e.ring_box()
    # A 1 µm gap through the bottom side of the ring, Activ and Metal1 alike.
    e.cut([L.ACTIV, L.METAL1, L.CONT], db.Box(b.center().x, b.bottom - 10, b.center().x + 1000, b.bottom + 400))
    e.save()
    ok, text = run(folder, "lib_pair")["guard ring"]
    assert not ok and "not one polygon with one hole" in text


def test_cut_metal1_only_fails(built):
    folder, e = edit(built, "lib_pair_n")
    b = e.ring_box()
    e.cut([L.METAL1], db.Box(b.left - 10, b.center().y + 1000, b.left + 400, b.center().y + 2000))
    e.save()
    ok, text = run(folder, "lib_pair_n")["guard ring"]
    assert not ok and "Metal1" in text


def test_absent_ring_fails(built):
    folder, e = edit(built, "lib_pair")
    e.remove_ring()
    e.save()
    ok, text = run(folder, "lib_pair")["guard ring"]
    assert not ok and "no ntap ring" in text


def test_ring_on_wrong_net_fails(built):
    folder, e = edit(built, "lib_pair_n")
    e.relabel("vss", "vdd")
    e.save()
    assert run(folder, "lib_pair_n")["guard ring"] == (False, "ptap ring is on net vdd, expected vss")


def test_double_ring_inner_absent_fails(built):
    """lib_ring_double with its ptap ring's pSD removed: the inner ring is no ptap ring any more."""
    folder, e = edit(built, "lib_ring_double")
    e.top.shapes(e.layer(L.PSD)).clear()
    e.save()
    assert run(folder, "lib_ring_double")["guard ring"] == (False, "no ptap ring round the devices")


def every_check_fails(res, text):
    """Each of the four checks fails with a message holding text."""
    assert len(res) == 4 and all(not ok and text in got for ok, got in res.values()), res


@pytest.mark.parametrize("ext", [".gds", ".expect.json"])
def test_missing_file_fails_every_check(built, ext):
    folder = built("lib_pair")
    path = os.path.join(folder, "lib_pair" + ext)
    os.remove(path)
    every_check_fails(run(folder, "lib_pair"), f"{path} is missing")


@pytest.mark.parametrize("ext", [".gds", ".expect.json"])
def test_empty_file_fails_every_check(built, ext):
    folder = built("lib_pair")
    path = os.path.join(folder, "lib_pair" + ext)
    open(path, "w").close()
    every_check_fails(run(folder, "lib_pair"), f"{path} is empty (0 bytes)")


@pytest.mark.parametrize("ext", [".gds", ".expect.json"])
def test_unreadable_file_fails_every_check(built, ext, monkeypatch):
    """A file refused on opening, as one without read permission is to any user but root (who runs CI)."""
    folder = built("lib_pair")
    path = os.path.join(folder, "lib_pair" + ext)
    real = open

    def refuse(name, *args, **kwargs):
        if name == path:
            raise PermissionError(13, "Permission denied", name)
        return real(name, *args, **kwargs)

    monkeypatch.setattr(geometry, "open", refuse, raising=False)
    every_check_fails(run(folder, "lib_pair"), f"{path} cannot be read (Permission denied)")


@pytest.mark.parametrize("ext", [".gds", ".expect.json"])
def test_folder_in_place_of_a_file_fails_every_check(built, ext):
    folder = built("lib_pair")
    path = os.path.join(folder, "lib_pair" + ext)
    os.remove(path)
    os.mkdir(path)
    every_check_fails(run(folder, "lib_pair"), f"{path} cannot be read")


def rewrite(folder, name, drop=(), **keys):
    """The copied expectation with keys set or dropped."""
    path = os.path.join(folder, f"{name}.expect.json")
    with open(path) as f:
        e = json.load(f)
    e.update(keys)
    for k in drop:
        del e[k]
    with open(path, "w") as f:
        json.dump(e, f)
    return path


def changed(name, **fields):
    """The catalogue record of a cell with some fields changed."""
    return Record.from_dict(dict(cells.record(name).to_dict(), **fields))


def test_expectation_of_another_record_fails_every_check(built):
    """A view left from an older record: w 3 µm where the catalogue has 2 µm now."""
    folder = built("lib_pair")
    path = rewrite(folder, "lib_pair", record=changed("lib_pair", w="3").to_dict())
    every_check_fails(run(folder, "lib_pair"), f"{path} was built from another record of lib_pair than the one "
                                               "in the catalogue (w 3 built, 2 now): rebuild the views")


def test_catalogue_changed_since_the_build_fails_every_check(built, monkeypatch):
    folder = built("lib_pair")
    monkeypatch.setitem(cells.CELLS, "lib_pair", ("pair", changed("lib_pair", l="3", fingers=1)))
    every_check_fails(run(folder, "lib_pair"), "(l 2 built, 3 now; fingers 2 built, 1 now)")


def test_expectation_of_another_part_fails_every_check(built):
    folder = built("lib_pair")
    path = rewrite(folder, "lib_pair", part="mirror")
    every_check_fails(run(folder, "lib_pair"), f"{path} was built as part 'mirror', not the pair in the catalogue")


@pytest.mark.parametrize("record,text", [(None, "holds no record"), ({"w": "2"}, "record cannot be read")])
def test_expectation_without_a_readable_record_fails_every_check(built, record, text):
    folder = built("lib_pair")
    if record is None:
        rewrite(folder, "lib_pair", drop=("record",))
    else:
        rewrite(folder, "lib_pair", record=record)
    every_check_fails(run(folder, "lib_pair"), text)


def own_cell(built):
    """lib_pair's views under the name my_pair, which the catalogue does not hold."""
    folder = built("lib_pair")
    for ext in (".gds", ".expect.json"):
        os.rename(os.path.join(folder, "lib_pair" + ext), os.path.join(folder, "my_pair" + ext))
    rewrite(folder, "my_pair", cell="my_pair")
    return folder


def test_cell_not_in_the_catalogue_fails_without_its_record(built):
    every_check_fails(run(own_cell(built), "my_pair"), "my_pair is not in the catalogue, and no part and record")


@pytest.mark.parametrize("form", ["record", "dict"])
def test_cell_not_in_the_catalogue_passes_with_its_record(built, form):
    rec = cells.record("lib_pair")
    res = geometry.run_cell(own_cell(built), "my_pair", ("pair", rec if form == "record" else rec.to_dict()))
    assert all(ok for _, ok, _ in res), res


def test_cell_not_in_the_catalogue_fails_with_another_record(built):
    folder = own_cell(built)
    res = {c: (ok, text) for c, ok, text in geometry.run_cell(folder, "my_pair", ("pair", changed("lib_pair", w="3")))}
    every_check_fails(res, "another record of my_pair than the one given (w 2 built, 3 now)")


def test_main_fails_a_name_in_neither_the_catalogue_nor_the_cases(built, capsys):
    folder = built("lib_pair")
    assert geometry.main(["--gds", folder, "lib_pair", "nokit_pair"]) == 1
    out = capsys.readouterr().out
    assert "FAIL centroid nokit_pair: nokit_pair is not in the catalogue" in out
    assert "check-geometry: 4 failed of 8" in out
    assert geometry.main(["--gds", SWEEP_GDS, "--cases", CASES, "nokit_pair"]) == 1
    assert f"FAIL shield nokit_pair: nokit_pair is in neither the catalogue nor {CASES}" in capsys.readouterr().out


def test_main_checks_a_sweep_cell_against_its_case_file(tmp_path, capsys):
    """sweep_nmos_smallest_ptap checked against a copy of the case files, then with its w changed there."""
    name = "sweep_nmos_smallest_ptap"
    assert os.path.isfile(os.path.join(SWEEP_GDS, f"{name}.gds")), "run make views first"
    cases = str(tmp_path / "cases")
    shutil.copytree(CASES, cases)
    assert geometry.main(["--gds", SWEEP_GDS, "--cases", cases, name]) == 0
    assert "check-geometry: 0 failed of 4" in capsys.readouterr().out

    case = os.path.join(cases, "pair", f"{name}.json")
    with open(case) as f:
        rec = json.load(f)
    w = rec["w"]
    rec["w"] = "1"
    with open(case, "w") as f:
        json.dump(rec, f)
    assert geometry.main(["--gds", SWEEP_GDS, "--cases", cases, name]) == 1
    out = capsys.readouterr().out
    assert (f"FAIL centroid {name}: {os.path.join(SWEEP_GDS, name)}.expect.json was built from another record of "
            f"{name} than the one in {case} (w {w} built, 1 now): rebuild the views") in out
    assert "check-geometry: 4 failed of 4" in out


def test_main_without_cases_fails_a_sweep_cell(capsys):
    assert geometry.main(["--gds", SWEEP_GDS, "sweep_nmos_smallest_ptap"]) == 1
    assert "sweep_nmos_smallest_ptap is not in the catalogue" in capsys.readouterr().out


def test_main_fails_on_unreadable_cases(tmp_path, capsys):
    assert geometry.main(["--gds", SWEEP_GDS, "--cases", str(tmp_path / "absent")]) == 1
    assert "check-geometry: record field 'cases'" in capsys.readouterr().out


@pytest.mark.parametrize("text", ["{", '{"cell": "other"}', "[]"])
def test_garbled_expectation_fails(built, text):
    folder = built("lib_pair")
    with open(os.path.join(folder, "lib_pair.expect.json"), "w") as f:
        f.write(text)
    assert not any(ok for ok, _ in run(folder, "lib_pair").values())


def test_garbled_gds_fails(built):
    folder = built("lib_pair")
    with open(os.path.join(folder, "lib_pair.gds"), "wb") as f:
        f.write(b"not a gds")
    assert not any(ok for ok, _ in run(folder, "lib_pair").values())


MOS_LACKS = {"centroid": "groups, bulk, rows", "pattern": "groups, bulk, rows", "guard ring": "rings"}


@pytest.mark.parametrize("name,lacks", [
    ("lib_pair", MOS_LACKS),
    ("lib_mirror", MOS_LACKS),
    ("lib_mos_n", MOS_LACKS),
    ("lib_caps", {"centroid": "groups", "pattern": "groups, shield, array", "guard ring": "rings",
                  "shield": "groups, shield, bottom"}),
    ("lib_ring_ptap", {"guard ring": "rings, guards"}),
])
def test_bare_expectation_fails_each_check_that_reads_a_missing_key(built, name, lacks):
    """{"cell", "part"} alone: each check that reads a key fails naming it; one with nothing to check on the
    part stays n/a."""
    folder = built(name)
    view = View(os.path.join(folder, f"{name}.gds"))
    part = cells.CELLS[name][0]
    for c in geometry.CHECKS:
        ok, text = c.check(view, {"cell": name, "part": part})
        if c.NAME in lacks:
            assert (ok, text) == (False, f"the expectation of part {part} lacks {lacks[c.NAME]}")
        else:
            assert ok and text.startswith("n/a"), (c.NAME, text)


@pytest.mark.parametrize("name", ["lib_pair", "lib_mirror", "lib_mos_p", "lib_caps", "lib_ring_ptap"])
def test_bare_expectation_fails_every_check_of_the_cell(built, name):
    """Through run_cell, with the record it compares: the keys the part's expectation holds are all needed."""
    folder = built(name)
    path = os.path.join(folder, f"{name}.expect.json")
    with open(path, "w") as f:
        json.dump({"cell": name, "part": cells.CELLS[name][0], "record": cells.record(name).to_dict()}, f)
    every_check_fails(run(folder, name), f"{path} lacks ports, rings, ")


def test_expectation_without_a_part_fails_each_check():
    for c in geometry.CHECKS:
        assert c.check(None, {"cell": "lib_pair"}) == (False, "the expectation names no part")


@pytest.mark.parametrize("name", ["lib_pair", "lib_ring_ptap"])
def test_expectation_of_an_unknown_part_fails_each_check(built, name):
    folder = built(name)
    view = View(os.path.join(folder, f"{name}.gds"))
    for c in geometry.CHECKS:
        assert c.check(view, {"cell": name, "part": "nokit"}) == (False, f"no {c.NAME} rule for part 'nokit'")


def first_finger(view, expect, letter):
    """The channel box of a group's leftmost finger."""
    return min((f.box for f in view.fingers() if classify.letter(f, expect) == letter), key=lambda b: b[0])


def at(box, dx=0, dy=0):
    return f"({(box[0] + dx) / 1000:.3f}, {(box[1] + dy) / 1000:.3f}) µm"


@pytest.mark.parametrize("name,kind,dx,dy", [("lib_pair", "ntap", -8000, 0), ("lib_pair", "ntap", 0, 7000),
                                             ("lib_pair_n", "ptap", -8000, 0), ("lib_pair_n", "ptap", 0, 7000)])
def test_finger_outside_the_closed_ring_fails(built, name, kind, dx, dy):
    """The first A finger moved wholly out of the ring, to the left or above it; the ring stays closed."""
    folder, e = edit(built, name)
    with open(os.path.join(folder, f"{name}.expect.json")) as f:
        box = first_finger(View(e.path), json.load(f), "A")
    e.move(e.fingers("A")[0], dx, dy)
    e.save()
    assert run(folder, name)["guard ring"] == (False, f"{kind} ring's hole does not hold the finger at "
                                                      f"{at(box, dx, dy)} (a device outside or across the ring)")


@pytest.mark.parametrize("name,kind,dx,dy", [("lib_pair", "ntap", -4000, 0), ("lib_pair", "ntap", 0, -5000),
                                             ("lib_pair_n", "ptap", -4000, 0), ("lib_pair_n", "ptap", 0, -5000)])
def test_finger_across_the_ring_fails(built, name, kind, dx, dy):
    """The first A finger moved onto the ring, partly inside: its Activ laps over the ring's left side, or its
    channel straddles the bottom side."""
    folder, e = edit(built, name)
    e.move(e.fingers("A")[0], dx, dy)
    e.save()
    ok, text = run(folder, name)["guard ring"]
    assert not ok and re.fullmatch(rf"{kind} ring Activ is joined to the Activ of the finger at "
                                   r"\(-?\d+\.\d{3}, -?\d+\.\d{3}\) µm \(a device across the ring\)", text), text


def test_main_exits_nonzero_and_names_the_check(built, capsys):
    folder, e = edit(built, "lib_pair")
    e.remove_ring()
    e.save()
    assert geometry.main(["--gds", folder, "lib_pair"]) == 1
    out = capsys.readouterr().out
    assert "FAIL guard ring lib_pair" in out


def test_passing_lines_do_not_name_the_guard_ring_check(built, capsys):
    folder = built("lib_pair")
    assert geometry.main(["--gds", folder, "lib_pair"]) == 0
    assert "guard ring" not in capsys.readouterr().out


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_worst_picks_the_largest_in_either_order(order):
    big, small = order
    offs = {big: (Fraction(7), Fraction(-1)), small: (Fraction(2), Fraction(-3))}
    assert centroid.worst(offs) == (big, "x", Fraction(7))
    offs = {big: (Fraction(1), Fraction(-9)), small: (Fraction(2), Fraction(3))}
    assert centroid.worst(offs) == (big, "y", Fraction(9))


def pair_expectation(rows: int) -> dict:
    return {"part": "pair", "groups": {"A": {"net": "da"}, "B": {"net": "db"}}, "bulk": "vss",
            "rows": ["ABBA"] * rows}


class Fingers:
    def __init__(self, fs):
        self._fs = fs

    def fingers(self):
        return self._fs


def test_centroid_limit_just_past():
    """Exact centroids pass, one database unit off fails: A at x 0 and 20 (centroid 10), B at 10 and 10 + e.
    For e = 1, S_A = 40 and S_B = 42 (sums of x0 + x1), so n_all·S_A − n_A·S_all = 4·40 − 2·82 = −4 and A lies
    4 / (2·4·2) = 0.25 nm off the common centroid."""
    from hydroramp.checks.gds import Finger
    exp = pair_expectation(1)
    for e, ok in ((0, True), (1, False)):
        fs = [Finger((0, 0, 0, 0), "ga", "s", "da"), Finger((20, 0, 20, 0), "ga", "s", "da"),
              Finger((10, 0, 10, 0), "gb", "s", "db"), Finger((10 + e, 0, 10 + e, 0), "gb", "s", "db")]
        got, text = centroid.check(Fingers(fs), exp)
        assert got is ok, text
        if not ok:
            assert centroid.mismatches(centroid.sums(fs, exp))["A"] == (-4, 0)
            assert "0.25 nm" in text


def test_centroid_half_unit_centres_exact():
    """Channels of odd width have half-unit centres; sums of x0 + x1 keep them exact. A at 0..5 and
    20..25 (centres 2.5, 22.5), B at 10..15 twice: equal centroids (12.5)."""
    from hydroramp.checks.gds import Finger
    exp = pair_expectation(1)
    fs = [Finger((0, 0, 5, 0), "ga", "s", "da"), Finger((20, 0, 25, 0), "ga", "s", "da"),
          Finger((10, 0, 15, 0), "gb", "s", "db"), Finger((10, 0, 15, 0), "gb", "s", "db")]
    assert centroid.check(Fingers(fs), exp)[0] is True
    fs[3] = Finger((10, 0, 16, 0), "gb", "s", "db")
    assert centroid.check(Fingers(fs), exp)[0] is False


@pytest.mark.parametrize("row,letter,dx,text", [("cascode", "A", 5, "row 2: worst group"),
                                                 ("cascode", "B", -5, "row 2: worst group"),
                                                 ("mirror", "B", 5, "row 1: worst group")])
def test_moved_mirror_finger_fails_centroid_in_its_row(built, row, letter, dx, text):
    """lib_mirror, ABBA x 1: one of a group's two fingers moved 5 nm moves the group 2.5 nm and the common
    centroid of four fingers 1.25 nm, so both groups lie 1.25 nm off it, in that row alone."""
    folder, e = edit(built, "lib_mirror")
    e.move(e.fingers(letter, row)[0], dx)
    e.save()
    ok, got = run(folder, "lib_mirror")["centroid"]
    assert not ok and text in got and "1.25 nm" in got


def test_ratio_motif_passes_centroid(built):
    """lib_mirror_p2, ABBBBA: A at 1 and 6 and B at 2 to 5 of DABBBBAD share the centroid 3.5 in both rows."""
    folder = built("lib_mirror_p2")
    res = run(folder, "lib_mirror_p2")
    assert res["centroid"] == (True, "every group exactly on the common centroid in each of 2 rows")
    assert res["pattern"] == (True, "rows ['DABBBBAD', 'DABBBBAD']")


@pytest.mark.parametrize("row,index", [("mirror", 0), ("cascode", 3)])
def test_ratio_motif_moved_b_finger_fails_centroid(built, row, index):
    """lib_mirror_p2: one of the four B fingers moved 5 nm moves B's centroid 1.25 nm and the common one
    (six fingers) 0.83 nm, so B lies 0.42 nm off it and A 0.83 nm: A is the worst group."""
    folder, e = edit(built, "lib_mirror_p2")
    e.move(e.fingers("B", row)[index], 5)
    e.save()
    ok, got = run(folder, "lib_mirror_p2")["centroid"]
    assert not ok and "worst group A 0.83 nm off the common centroid in x" in got


def test_swapped_cascode_fingers_fail_pattern(built):
    folder, e = edit(built, "lib_mirror")
    e.swap(e.fingers("A", "cascode")[0], e.fingers("B", "cascode")[0])
    e.save()
    res = run(folder, "lib_mirror")
    assert not res["pattern"][0] and "'DBAB" in res["pattern"][1]


def test_mirror_fingers_found_through_their_cascodes(built):
    """The mirror row's drains are unlabelled inner nets: each finger takes the group of the cascode
    fingers on the same net."""
    folder = built("lib_mirror")
    view = View(os.path.join(folder, "lib_mirror.gds"))
    with open(os.path.join(folder, "lib_mirror.expect.json")) as f:
        expect = json.load(f)
    fs = view.fingers()
    rows = classify.by_row(fs)
    label = dict(zip(map(id, fs), classify.letters(fs, expect)))
    assert [classify.letter(f, expect) for f in rows[0]] == list("D????D")
    assert ["".join(label[id(f)] for f in r) for r in rows] == ["DABBAD"] * 2
    assert rows[0][1].right.startswith("$") and rows[0][1].right == rows[1][1].left


def test_cut_strap_leaves_mirror_fingers_unknown(built):
    """lib_mirror with the Metal3 straps removed: the mirror row's drains reach no cascode, so its fingers
    are neither group; pattern fails, and centroid fails on the row that carries no group."""
    folder, e = edit(built, "lib_mirror")
    e.top.shapes(e.layer(L.METAL3)).clear()
    e.save()
    res = run(folder, "lib_mirror")
    ok, got = res["pattern"]
    assert not ok and "'D????D'" in got
    assert res["centroid"] == (False, "row 1: no finger identified as group A or B (row reads D????D); "
                                      "1 of 2 rows carry the groups")


def test_missing_row_fails_centroid():
    """Two rows expected, one in the layout."""
    fs = [F(0, "g", "s", "da"), F(10, "g", "s", "db"), F(20, "g", "s", "db"), F(30, "g", "s", "da")]
    assert centroid.check(Fingers(fs), pair_expectation(1))[0] is True
    assert centroid.check(Fingers(fs), pair_expectation(2)) == (False, "row 2: no finger in the layout "
                                                                        "(1 of 2 rows found)")


def F(x, gate, left, right, y=0):
    from hydroramp.checks.gds import Finger
    return Finger((x, y, x + 10, y + 10), gate, left, right)


def test_second_pass_refuses_a_net_of_two_groups():
    """A finger whose only link is a net that both groups touch stays unknown."""
    exp = {"groups": {"A": {"net": "da"}, "B": {"net": "db"}}, "bulk": "vss"}
    fs = [F(0, "g", "$1", "da"), F(20, "g", "$1", "db"), F(40, "g", "vss", "$1"), F(60, "g", "vss", "$2")]
    assert classify.letters(fs, exp) == ["A", "B", "?", "?"]


def test_rows_by_overlap():
    fs = [F(0, "g", "a", "b"), F(20, "g", "a", "b", y=5), F(0, "g", "a", "b", y=30)]
    assert [len(r) for r in classify.by_row(fs)] == [2, 1]


@pytest.mark.parametrize("order", [(7, 3), (3, 7)])
def test_worst_row_picked_in_either_order(order):
    """Two rows, each with one B finger off by a different amount: the larger offset is reported."""
    exp = pair_expectation(2)
    fs = []
    for y, e in zip((0, 100), order):
        fs += [F(0, "g", "s", "da", y), F(30, "g", "s", "da", y), F(10, "g", "s", "db", y), F(20 + e, "g", "s", "db", y)]
    ok, text = centroid.check(Fingers(fs), exp)
    worst = 1 if order[0] > order[1] else 2
    assert not ok and text.startswith(f"row {worst}: ")
