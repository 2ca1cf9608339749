"""gm/ID sizing on the committed tables: edges, bad files, interpolation, grid and the one-point gm check."""
import math
import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction

import pytest

import ngspice
from hydroramp import gmid
from hydroramp.gmid import GmidError

DATA = os.path.join(ngspice.ROOT, "data", "gmid")
SECTIONS = {"tt": ("mos_tt", 27), "slow_cold": ("mos_ss", -40), "fast_hot": ("mos_ff", 125)}


def table_rows(device, corner, l):
    """(vgs, gm_id) of one L of a committed table, read here apart from the module."""
    out = []
    with open(os.path.join(DATA, f"{device}_{corner}.csv")) as f:
        lines = [x for x in f.read().splitlines() if not x.startswith("#")]
    cols = lines[0].split(",")
    for line in lines[1:]:
        r = dict(zip(cols, line.split(",")))
        if float(r["l_um"]) == l:
            out.append((float(r["vgs_v"]), float(r["gm_id"])))
    return out


def branch_edges(device, corner, l):
    """The gm/ID peak of one L, its VGS, and the smallest gm/ID above the peak."""
    rows = table_rows(device, corner, l)
    k = max(range(len(rows)), key=lambda i: rows[i][1])
    return rows[k][1], rows[k][0], min(g for _, g in rows[k:])


def test_tables_committed():
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            assert os.path.isfile(os.path.join(DATA, f"{device}_{corner}.csv"))
    assert os.path.isfile(os.path.join(DATA, "leakage.csv"))
    size = sum(os.path.getsize(os.path.join(DATA, n)) for n in os.listdir(DATA))
    assert size < 2_000_000, size


# --- edges ------------------------------------------------------------------------------------------------

def test_unknown_device_and_corner():
    with pytest.raises(GmidError, match=r"device 'nokit_nmos': no gm/ID table; tables exist for sg13_lv_nmos"):
        gmid.lookup("nokit_nmos", "tt", 1, 10)
    with pytest.raises(GmidError, match=r"device 'nokit_nmos'"):
        gmid.width("nokit_nmos", 10, 1e-6, 1, "tt")
    with pytest.raises(GmidError, match=r"device 'nokit_nmos'"):
        gmid.leakage("nokit_nmos", "tt", 1)
    with pytest.raises(GmidError, match=r"corner 'hot': no gm/ID table; tables exist for tt, slow_cold, fast_hot"):
        gmid.lookup("sg13_lv_nmos", "hot", 1, 10)
    with pytest.raises(GmidError, match=r"corner 'hot'"):
        gmid.leakage("sg13_lv_pmos", "hot", 1)


@pytest.mark.parametrize("l", [0.125, 10.005, Fraction("0.125"), 0, -1, math.inf, math.nan])
def test_length_past_the_kit(l):
    with pytest.raises(GmidError, match=r"L .* µm: 0.13 to 10 µm for sg13_lv_pmos"):
        gmid.lookup("sg13_lv_pmos", "tt", l, 10)
    with pytest.raises(GmidError, match=r"0.13 to 10 µm for sg13_lv_pmos"):
        gmid.leakage("sg13_lv_pmos", "tt", l)


@pytest.mark.parametrize("l", ["1", True, None])
def test_length_not_a_number(l):
    with pytest.raises(GmidError, match=r"a length in µm"):
        gmid.lookup("sg13_lv_nmos", "tt", l, 10)


@pytest.mark.parametrize("l", [0.13, 10, Fraction("0.13"), 10.0])
def test_length_at_the_kit_limits(l):
    assert gmid.lookup("sg13_lv_pmos", "tt", l, 10).l_um == float(l)
    assert gmid.leakage("sg13_lv_pmos", "tt", l) > 0


@pytest.mark.parametrize("device,corner,l", [
    ("sg13_lv_pmos", "tt", 4), ("sg13_lv_nmos", "fast_hot", 0.13), ("sg13_lv_pmos", "slow_cold", 10),
    ("sg13_lv_nmos", "slow_cold", 1)])
def test_gm_id_edges(device, corner, l):
    peak, _, low = branch_edges(device, corner, l)
    assert gmid.lookup(device, corner, l, peak).gm_id == peak
    assert gmid.lookup(device, corner, l, low).gm_id == low
    with pytest.raises(GmidError, match=rf"gm/ID .* at L {l:g} µm \({device}, {corner}\): above the table's peak "
                                        rf"{peak:.6g} 1/V"):
        gmid.lookup(device, corner, l, peak * (1 + 1e-6))
    with pytest.raises(GmidError, match=rf"below the table's smallest {low:.6g} 1/V"):
        gmid.lookup(device, corner, l, low * (1 - 1e-6))


def test_gm_id_edges_between_two_lengths():
    """Between two table Ls the limits are the tighter of the two: the lower peak and the higher floor."""
    p1, _, lo1 = branch_edges("sg13_lv_nmos", "tt", 1)
    p2, _, lo2 = branch_edges("sg13_lv_nmos", "tt", 2)
    peak, low = min(p1, p2), max(lo1, lo2)
    gmid.lookup("sg13_lv_nmos", "tt", 1.5, peak)
    gmid.lookup("sg13_lv_nmos", "tt", 1.5, low)
    with pytest.raises(GmidError, match=r"between the tables' L 1 and 2 µm\): above the table's peak"):
        gmid.lookup("sg13_lv_nmos", "tt", 1.5, peak * (1 + 1e-6))
    with pytest.raises(GmidError, match=r"below the table's smallest"):
        gmid.lookup("sg13_lv_nmos", "tt", 1.5, low * (1 - 1e-6))


@pytest.mark.parametrize("g", ["10", None, math.nan, True])
def test_gm_id_not_a_number(g):
    with pytest.raises(GmidError, match=r"gm/ID .*: a number in 1/V"):
        gmid.lookup("sg13_lv_nmos", "tt", 1, g)


def test_branch_above_the_peak():
    """gm/ID of the pmos at slow_cold rises from VGS 0 to its peak: a gm/ID below the peak that the rising side
    also crosses is read on the falling side, at a VGS above the peak's."""
    rows = table_rows("sg13_lv_pmos", "slow_cold", 4)
    peak, vgs_peak, _ = branch_edges("sg13_lv_pmos", "slow_cold", 4)
    g = 10.0
    assert any(a[1] < g < b[1] and b[0] < vgs_peak for a, b in zip(rows, rows[1:]))   # the rising side has it
    p = gmid.lookup("sg13_lv_pmos", "slow_cold", 4, g)
    assert p.vgs_v > vgs_peak
    above = [r for r in rows if r[0] > vgs_peak]
    lo = max(r for r in above if r[1] >= g)
    hi = min(r for r in above if r[1] <= g)
    assert lo[0] <= p.vgs_v <= hi[0]


# --- interpolation ----------------------------------------------------------------------------------------

@pytest.mark.parametrize("device,corner,l,a,b", [
    ("sg13_lv_nmos", "tt", 0.7, 0.5, 1), ("sg13_lv_nmos", "tt", 3, 2, 4), ("sg13_lv_pmos", "tt", 0.7, 0.5, 1),
    ("sg13_lv_pmos", "fast_hot", 9, 8, 10), ("sg13_lv_nmos", "fast_hot", 0.2, 0.13, 0.26),
    ("sg13_lv_pmos", "slow_cold", 1.5, 1, 2)])
def test_between_the_two_nearest_lengths(device, corner, l, a, b):
    g = 12
    pa, pl, pb = (gmid.lookup(device, corner, x, g) for x in (a, l, b))
    assert pl.l_um == l and pl.gm_id == g
    for c in ("vgs_v", "id_w", "gm_gds", "ft_hz", "vth_v", "gds_w", "cgg_w", "cgd_w", "cjd_w", "cjs_w"):
        va, vl, vb = getattr(pa, c), getattr(pl, c), getattr(pb, c)
        # the junctions hardly move with L: a log blend of two equal values may land one rounding step off
        lo, hi = min(va, vb) * (1 - 1e-12), max(va, vb) * (1 + 1e-12)
        assert lo <= vl <= hi, (c, va, vl, vb)
    # both orders: ID/W and ft fall as L grows, the gate capacitance and the gain rise
    assert pa.id_w > pl.id_w > pb.id_w and pa.ft_hz > pl.ft_hz > pb.ft_hz
    assert pa.cgg_w < pl.cgg_w < pb.cgg_w and pa.gm_gds < pl.gm_gds < pb.gm_gds
    # the nearest Ls, not the ones beyond: just above a, the point is a's
    near = gmid.lookup(device, corner, a * 1.0001, g)
    assert near.id_w == pytest.approx(pa.id_w, rel=1e-3)


def test_within_one_length_linear_in_vgs():
    """At a table L the point lies between the two rows either side of its gm/ID."""
    rows = table_rows("sg13_lv_nmos", "tt", 1)
    _, vgs_peak, _ = branch_edges("sg13_lv_nmos", "tt", 1)
    above = [r for r in rows if r[0] >= vgs_peak]
    (v0, g0), (v1, g1) = above[40], above[41]
    g = (g0 + g1) / 2
    assert gmid.lookup("sg13_lv_nmos", "tt", 1, g).vgs_v == pytest.approx((v0 + v1) / 2, abs=1e-9)
    assert gmid.lookup("sg13_lv_nmos", "tt", 1, g0).vgs_v == pytest.approx(v0, abs=1e-12)


def test_leakage_between_lengths():
    for device, corner, a, l, b in [("sg13_lv_nmos", "fast_hot", 0.13, 0.2, 0.26),
                                    ("sg13_lv_pmos", "fast_hot", 0.13, 0.2, 0.26)]:
        va, vl, vb = (gmid.leakage(device, corner, x) for x in (a, l, b))
        assert min(va, vb) < vl < max(va, vb)
    # the nmos at fast_hot leaks more per square at 0.26 than at 0.13; the pmos less
    assert gmid.leakage("sg13_lv_nmos", "fast_hot", 0.13) < gmid.leakage("sg13_lv_nmos", "fast_hot", 0.26)
    assert gmid.leakage("sg13_lv_pmos", "fast_hot", 0.13) > gmid.leakage("sg13_lv_pmos", "fast_hot", 0.26)


def test_leakage_figures():
    """The fast_hot nmos at VGS 0: a few nA/µm at L 0.13, tens of nA/µm at L 0.5 to 1 (|VDS| 0.6 V)."""
    per_um = {l: gmid.leakage("sg13_lv_nmos", "fast_hot", l) / l for l in (0.13, 0.5, 1)}
    assert 2e-9 < per_um[0.13] < 10e-9
    assert 20e-9 < per_um[0.5] < 60e-9 and 20e-9 < per_um[1] < 60e-9


# --- width ------------------------------------------------------------------------------------------------

def test_width_on_the_grid():
    p = gmid.lookup("sg13_lv_nmos", "tt", 1, 15)
    for w, expected in [(1.2374, "1.235"), (1.2376, "1.24"), (1.2426, "1.245"), (7.0, "7")]:
        got = gmid.width("sg13_lv_nmos", 15, p.id_w * w, 1, "tt")
        assert isinstance(got, Fraction) and got == Fraction(expected), (w, got)
        assert (got * 200).denominator == 1


def test_width_below_the_kit():
    p = gmid.lookup("sg13_lv_pmos", "tt", 4, 18)
    assert gmid.width("sg13_lv_pmos", 18, p.id_w * 0.1476, 4, "tt") == Fraction("0.15")
    with pytest.raises(GmidError, match=r"W 0.1474 µm .* rounds to 0.145 µm: below 0.15 µm"):
        gmid.width("sg13_lv_pmos", 18, p.id_w * 0.1474, 4, "tt")


@pytest.mark.parametrize("i", [0, -1e-6, math.nan, "1e-6", None])
def test_width_needs_a_current(i):
    with pytest.raises(GmidError, match=r"ID .*: a drain current above 0 A"):
        gmid.width("sg13_lv_nmos", 15, i, 1, "tt")


# --- files ------------------------------------------------------------------------------------------------

def copy_tables(tmp_path):
    for name in os.listdir(DATA):
        shutil.copy(os.path.join(DATA, name), tmp_path / name)
    return tmp_path


def edit(path, fn):
    lines = path.read_text().split("\n")
    n = fn(lines)
    path.write_text("\n".join(lines))
    return n


def first_data(lines):
    """Index of the header line and of the first data row."""
    h = next(i for i, x in enumerate(lines) if not x.startswith("#"))
    return h, h + 1


def test_missing_file(tmp_path):
    with pytest.raises(GmidError, match=rf"{re.escape(str(tmp_path))}/sg13_lv_nmos_tt.csv: missing table file"):
        gmid.lookup("sg13_lv_nmos", "tt", 1, 10, folder=tmp_path)
    with pytest.raises(GmidError, match=rf"{re.escape(str(tmp_path))}/leakage.csv: missing table file"):
        gmid.leakage("sg13_lv_nmos", "tt", 1, folder=tmp_path)
    with pytest.raises(GmidError, match=r"missing table file"):
        gmid.width("sg13_lv_nmos", 10, 1e-6, 1, "tt", folder=tmp_path / "nothing")


def test_a_copy_reads_the_same(tmp_path):
    folder = copy_tables(tmp_path)
    assert gmid.lookup("sg13_lv_pmos", "tt", 3, 14, folder=folder) == gmid.lookup("sg13_lv_pmos", "tt", 3, 14)
    assert gmid.leakage("sg13_lv_nmos", "tt", 3, folder=folder) == gmid.leakage("sg13_lv_nmos", "tt", 3)


def drop_column(column):
    """A garble that removes `column` from the header and every row."""
    def garble(lines):
        h, _ = first_data(lines)
        k = lines[h].split(",").index(column)
        for i in range(h, len(lines)):
            if lines[i]:
                cells = lines[i].split(",")
                del cells[k]
                lines[i] = ",".join(cells)
        return h + 1, f"header has no column '{column}'"
    garble.__name__ = f"drop_{column}"
    return garble


garble_column = drop_column("ft_hz")


def garble_value(row, column, value):
    """A garble that writes `value` into one cell of the data row `row`."""
    def garble(lines):
        _, d = first_data(lines)
        i = d + row
        cells = lines[i].split(",")
        cells[gmid.COLUMNS.index(column)] = value
        lines[i] = ",".join(cells)
        return i + 1, rf"column '{column}': '{value}' is not a finite number"
    garble.__name__ = f"garble_{value}"
    return garble


garble_cell = garble_value(100, "gm_id", "abc")
garble_nan = garble_value(7, "id_w", "nan")


def garble_short(lines):
    _, d = first_data(lines)
    i = d + 500
    lines[i] = lines[i].rsplit(",", 1)[0]
    return i + 1, rf"short row, {len(gmid.COLUMNS) - 1} of {len(gmid.COLUMNS)} cells"


def garble_long(lines):
    _, d = first_data(lines)
    lines[d] += ",1"
    return d + 1, rf"long row, {len(gmid.COLUMNS) + 1} of {len(gmid.COLUMNS)} cells"


def garble_blank(lines):
    _, d = first_data(lines)
    lines[d + 3] = ""
    return d + 4, rf"short row, 1 of {len(gmid.COLUMNS)} cells"


def garble_order(lines):
    _, d = first_data(lines)
    lines[d + 1], lines[d + 2] = lines[d + 2], lines[d + 1]
    return d + 3, r"vgs_v 0.005 does not rise within L 0.13 µm"


def garble_empty(lines):
    lines[:] = [""]
    return 1, r"empty table, no header row"


def garble_comments_only(lines):
    h, _ = first_data(lines)
    del lines[h:]
    return h + 1, r"empty table, no header row"


def garble_header_only(lines):
    h, _ = first_data(lines)
    del lines[h + 1:]
    return h + 2, r"no data rows after the header"


@pytest.mark.parametrize("garble", [garble_column, drop_column("cgd_w"), drop_column("cjd_w"),
                                    drop_column("cjs_w"), garble_cell, garble_nan, garble_short, garble_long,
                                    garble_blank, garble_order, garble_empty, garble_comments_only,
                                    garble_header_only])
def test_garbled_table(tmp_path, garble):
    folder = copy_tables(tmp_path)
    path = folder / "sg13_lv_nmos_tt.csv"
    line, what = edit(path, garble)
    with pytest.raises(GmidError, match=rf"^{re.escape(str(path))}: line {line}: {what}"):
        gmid.lookup("sg13_lv_nmos", "tt", 1, 10, folder=folder)
    # the other tables still read
    gmid.lookup("sg13_lv_pmos", "tt", 1, 10, folder=folder)


def leak_column(lines):
    h, _ = first_data(lines)
    lines[h] = lines[h].replace("leakage_a_per_square", "leakage")
    return h + 1, "header has no column 'leakage_a_per_square'"


def leak_cell(lines):
    _, d = first_data(lines)
    lines[d + 2] = lines[d + 2].rsplit(",", 1)[0] + ",1.2.3"
    return d + 3, r"column 'leakage_a_per_square': '1.2.3' is not a finite number"


def leak_short(lines):
    _, d = first_data(lines)
    lines[d + 5] = "sg13_lv_nmos,tt,1"
    return d + 6, r"short row, 3 of 4 cells"


def leak_empty(lines):
    lines[:] = []
    return 1, r"empty table, no header row"


@pytest.mark.parametrize("garble", [leak_column, leak_cell, leak_short, leak_empty])
def test_garbled_leakage(tmp_path, garble):
    folder = copy_tables(tmp_path)
    path = folder / "leakage.csv"
    line, what = edit(path, garble)
    with pytest.raises(GmidError, match=rf"^{re.escape(str(path))}: line {line}: {what}"):
        gmid.leakage("sg13_lv_nmos", "tt", 1, folder=folder)


def test_leakage_without_rows(tmp_path):
    folder = copy_tables(tmp_path)
    path = folder / "leakage.csv"
    edit(path, lambda lines: lines.__setitem__(slice(None), [x for x in lines if ",fast_hot," not in x]))
    with pytest.raises(GmidError, match=rf"{re.escape(str(path))}: no rows for sg13_lv_pmos at fast_hot"):
        gmid.leakage("sg13_lv_pmos", "fast_hot", 1, folder=folder)


def test_import_without_tables():
    """The package imports without the tables: importing hydroramp.gmid in a fresh interpreter reads none."""
    code = "import sys, hydroramp.gmid as g; sys.exit(1 if g._CACHE else 0)"
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0


# --- the one-point check ----------------------------------------------------------------------------------

def run_at(tmp_path, text, corner):
    """Run `text` with the kit's models at `corner` (section and temperature), tests/ngspice.py's way; return
    the figures it printed, name -> float."""
    section, temp = SECTIONS[corner]
    title, body = text.split("\n", 1)
    full = "\n".join([title, f".lib {ngspice.NGSPICE}/models/cornerMOSlv.lib {section}", f".temp {temp}", body])
    (tmp_path / "bench.sp").write_text(full)
    with open(os.path.join(ngspice.NGSPICE, ".spiceinit")) as f:
        (tmp_path / ".spiceinit").write_text(f.read() + "\nset num_threads=1\n")
    env = dict(os.environ, PDK_ROOT=ngspice.PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       timeout=300)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)", p.stdout, re.M)}


def op_deck(device, w, l, vgs, fingers, bias=None):
    """One device at its sized W in `fingers` fingers on a 1.2 V supply: |VDS| 0.6 V, bulk on its source, and
    |VGS| from the table; or, with `bias` (A), the |VGS| within 0.1 V of it, found by a DC sweep in 0.1 mV
    steps, at which the drain carries `bias`."""
    if device == "sg13_lv_nmos":
        nodes, vg, vd, vs = "d g 0 0", vgs, 0.6, None
    else:
        nodes, vg, vd, vs = "d g s s", 1.2 - vgs, 0.6, 1.2
    lines = [f"* one-point check of {device}", f"vg g 0 {vg:.9f}", f"vd d 0 {vd}"]
    if vs is not None:
        lines.append(f"vs s 0 {vs}")
    lines += [f"xm {nodes} {device} w={float(w):g}u l={l:g}u ng={fingers}", ".control"]
    if bias is not None:
        assert device == "sg13_lv_nmos"
        lines += [f"dc vg {vg - 0.1:.9f} {vg + 0.1:.9f} 0.0001",
                  f"meas dc vbias find v(g) when i(vd)=-{bias:g}", "alter vg dc = vbias"]
    lines += ["op",
              f"let gm = @n.xm.n{device}[gm]", "let id = abs(i(vd))", "let vg = v(g)", "print gm id vg",
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(tmp_path, corner, text):
    return ngspice.run(tmp_path, text, "") if corner == "tt" else run_at(tmp_path, text, corner)


@pytest.mark.parametrize("device,corner,gm_id,i_d,l", [
    ("sg13_lv_pmos", "tt", 18, 0.5e-6, 4),
    ("sg13_lv_nmos", "fast_hot", 15, 10e-6, 1)])
def test_one_point(tmp_path, device, corner, gm_id, i_d, l):
    """Sized by `width`, split into fingers near the tables' 5 µm and run at the table's VGS: gm and ID within
    5 % of gm/ID x ID and ID."""
    w = gmid.width(device, gm_id, i_d, l, corner)
    fingers = max(1, round(w / gmid.TABLE_W))
    p = gmid.lookup(device, corner, l, gm_id)
    got = simulate(tmp_path, corner, op_deck(device, w, l, p.vgs_v, fingers))
    assert got["gm"] == pytest.approx(gm_id * i_d, rel=0.05), (w, fingers, p.vgs_v, got)
    assert got["id"] == pytest.approx(i_d, rel=0.05), (w, fingers, p.vgs_v, got)


def test_one_point_narrow_finger(tmp_path):
    """One nmos finger of 2.705 µm, narrower than the tables' 5 µm, at fast_hot: its VTH is about 11 mV higher,
    so at the table's VGS it carries some 12 % less than ID, but biased at ID its gm is within 5 % of
    gm/ID x ID and its VGS within 20 mV of the table's."""
    device, corner, gm_id, i_d, l = "sg13_lv_nmos", "fast_hot", 15, 2e-6, 1
    w = gmid.width(device, gm_id, i_d, l, corner)
    assert w == Fraction("2.705")
    p = gmid.lookup(device, corner, l, gm_id)
    at_vgs = simulate(tmp_path, corner, op_deck(device, w, l, p.vgs_v, 1))
    assert at_vgs["id"] < 0.95 * i_d
    biased = simulate(tmp_path, corner, op_deck(device, w, l, p.vgs_v, 1, bias=i_d))
    assert biased["id"] == pytest.approx(i_d, rel=1e-4)
    assert biased["gm"] == pytest.approx(gm_id * i_d, rel=0.05), biased
    assert abs(biased["vg"] - p.vgs_v) < 0.02, (biased, p.vgs_v)


# --- capacitances against another width -------------------------------------------------------------------

def table_row(device, corner, l, vgs):
    """One row of a committed table, column -> float, read here apart from the module."""
    with open(os.path.join(DATA, f"{device}_{corner}.csv")) as f:
        lines = [x for x in f.read().splitlines() if not x.startswith("#")]
    cols = lines[0].split(",")
    for line in lines[1:]:
        r = {c: float(v) for c, v in zip(cols, line.split(","))}
        if r["l_um"] == l and math.isclose(r["vgs_v"], vgs, abs_tol=1e-9):
            return r
    raise AssertionError(f"{device} {corner}: no row at L {l} µm, VGS {vgs} V")


@pytest.mark.parametrize("device", ["sg13_lv_nmos", "sg13_lv_pmos"])
def test_capacitances_per_width(tmp_path, device):
    """One finger of W 2 µm at the table's bias (tt, L 1 µm, |VGS| and |VDS| 0.6 V, bulk on its source):
    its PSP cgdol + |cgd| and cjd per µm within 3 % of the table's cgd_w and cjd_w from W 5 µm. The kit's
    drain of W · 0.34 µm keeps cjd per µm nearly the same; its perimeter and the narrow channel move them by
    2.1 % at most."""
    w = 2
    row = table_row(device, "tt", 1, 0.6)
    nodes, vs = ("d g 0 0", None) if device == "sg13_lv_nmos" else ("d g s s", 1.2)
    inner = f"@n.xm.n{device}"
    lines = [f"* capacitances of {device} at W {w} µm", "vg g 0 0.6", "vd d 0 0.6"]
    if vs is not None:
        lines.append(f"vs s 0 {vs}")
    lines += [f"xm {nodes} {device} w={w}u l=1u ng=1", ".control", "op",
              f"let cgd = ({inner}[cgdol] + abs({inner}[cgd])) / {w}", f"let cjd = {inner}[cjd] / {w}",
              "print cgd cjd", ".endc", ".end", ""]
    got = run_at(tmp_path, "\n".join(lines), "tt")
    assert got["cgd"] == pytest.approx(row["cgd_w"], rel=0.03), (got, row)
    assert got["cjd"] == pytest.approx(row["cjd_w"], rel=0.03), (got, row)
