"""Geometry checks on copies of built GDS: each planted layout error fails its check."""
import json
import os
from fractions import Fraction

import klayout.db as db
import pytest

from hydroramp.checks import centroid, classify, geometry, pattern, ring
from hydroramp.checks.gds import View
from hydroramp.layout import layers as L
from hydroramp import cells

from gdsedit import Edit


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
                                                       ("B", 1, 0, 5, "0.62 nm off the common centroid in y")])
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
    ok, text = run(folder, "lib_pair_n")["guard ring"]
    assert not ok and "expected vss" in text


def test_double_ring_inner_absent_fails(built):
    """lib_ring_double with its ptap ring's pSD removed: the inner ring is no ptap ring any more."""
    folder, e = edit(built, "lib_ring_double")
    e.top.shapes(e.layer(L.PSD)).clear()
    e.save()
    ok, text = run(folder, "lib_ring_double")["guard ring"]
    assert not ok and "ptap" in text


def test_missing_gds_fails_every_check(built):
    folder = built("lib_pair")
    os.remove(os.path.join(folder, "lib_pair.gds"))
    res = run(folder, "lib_pair")
    assert len(res) == 4 and not any(ok for ok, _ in res.values())
    assert all("missing" in text for _, text in res.values())


def test_missing_expectation_fails(built):
    folder = built("lib_pair")
    os.remove(os.path.join(folder, "lib_pair.expect.json"))
    assert not any(ok for ok, _ in run(folder, "lib_pair").values())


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
    exp = {"groups": {"A": {"net": "da"}, "B": {"net": "db"}}}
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
    exp = {"groups": {"A": {"net": "da"}, "B": {"net": "db"}}}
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
    are neither group and pattern fails."""
    folder, e = edit(built, "lib_mirror")
    e.top.shapes(e.layer(L.METAL3)).clear()
    e.save()
    ok, got = run(folder, "lib_mirror")["pattern"]
    assert not ok and "'D????D'" in got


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
    exp = {"groups": {"A": {"net": "da"}, "B": {"net": "db"}}, "bulk": "vss"}
    fs = []
    for y, e in zip((0, 100), order):
        fs += [F(0, "g", "s", "da", y), F(30, "g", "s", "da", y), F(10, "g", "s", "db", y), F(20 + e, "g", "s", "db", y)]
    ok, text = centroid.check(Fingers(fs), exp)
    worst = 1 if order[0] > order[1] else 2
    assert not ok and text.startswith(f"row {worst}: ")
