"""The caps benches against stand-in arrays of known capacitance, and against the committed arrays with
capacitor B taken out, on ngspice at tt."""
import os
import re
import tomllib

import pytest

import ngspice

# Stand-in: each top plate to the bottom plate, and each top plate to vss
STANDIN = """.subckt lib_caps top_a top_b bottom vss
{ca}
Cb top_b bottom {cb}f
Cav top_a vss {cav}f
Cbv top_b vss {cbv}f
Cbottom bottom vss {cbottom}f
.ends
"""


def run_bench(tmp_path, ca, cb, cav=0, cbv=0, cbottom=0):
    """ca None leaves top_a open to the bottom plate."""
    line = f"Ca top_a bottom {ca}f" if ca is not None else "* no Ca"
    standin = STANDIN.format(ca=line, cb=cb, cav=cav, cbv=cbv, cbottom=cbottom)
    figures = ngspice.run(tmp_path, ngspice.deck("caps_ac"), standin)
    assert "ratio_error_pct" in figures, figures
    return figures


@pytest.mark.parametrize("scale,want", [(1.005, 0.5), (0.995, -0.5)])
@pytest.mark.parametrize("cb", [1000, 250])
def test_ratio_error_reads_sign_and_scale(tmp_path, scale, want, cb):
    got = run_bench(tmp_path, scale * cb, cb, cav=300, cbv=500)
    assert got["ratio_error_pct"] == pytest.approx(want, abs=1e-3)


def test_each_capacitor_reads_its_own_value(tmp_path):
    got = run_bench(tmp_path, 1200, 800)
    assert got["ca_ff"] > 0 and got["cb_ff"] > 0
    assert got["ca_ff"] == pytest.approx(1200, rel=1e-5)
    assert got["cb_ff"] == pytest.approx(800, rel=1e-5)


def test_top_plate_to_vss_enters_only_the_port_figures(tmp_path):
    got = run_bench(tmp_path, 1000, 1000, cav=300, cbv=50)
    assert got["ca_ff"] == pytest.approx(1000, rel=1e-5)
    assert got["cb_ff"] == pytest.approx(1000, rel=1e-5)
    assert got["ca_port_ff"] == pytest.approx(1300, rel=1e-5)
    assert got["cb_port_ff"] == pytest.approx(1050, rel=1e-5)
    assert got["ratio_error_pct"] == pytest.approx(0, abs=1e-6)
    assert got["port_ratio_error_pct"] == pytest.approx((1300 / 1050 - 1) * 100, abs=1e-3)


def test_bottom_plate_load_reads_apart_from_the_capacitors(tmp_path):
    got = run_bench(tmp_path, 700, 650, cav=100, cbv=100, cbottom=120)
    assert got["bottom_vss_ff"] == pytest.approx(120, rel=1e-5)
    assert got["ca_ff"] == pytest.approx(700, rel=1e-5) and got["cb_ff"] == pytest.approx(650, rel=1e-5)


def ratio_row(name="caps_ratio"):
    rows = []
    for config in ("primitives.limits.toml", "primitives.toml"):
        with open(os.path.join(ngspice.ROOT, "signoff", config), "rb") as f:
            rows += tomllib.load(f).get("spec", [])
    return next(r for r in rows if r["name"] == name)


def test_missing_capacitor_reads_as_a_failure(tmp_path):
    """top_a open to the bottom plate, still loaded to vss: no charge reaches the bottom plate from A."""
    got = run_bench(tmp_path, None, 1000, cav=300)
    assert got["ca_ff"] == pytest.approx(0, abs=1e-6)
    assert got["ratio_error_pct"] == pytest.approx(-100, abs=1e-3)
    assert got["ca_port_ff"] == pytest.approx(300, rel=1e-5)
    row = ratio_row()
    assert row["figure"] == "caps_ac.ratio_error_pct"
    assert not row["min"] <= got["ratio_error_pct"] <= row["max"]


def without_b(cell, form):
    """The array with no units of capacitor B: nothing joins top_b to the bottom plate."""
    if form == "standin":
        text = STANDIN.replace("lib_caps ", cell + " ").replace("Cb top_b bottom {cb}f\n", "")
        return text.format(ca="Ca top_a bottom 1000f", cb=0, cav=300, cbv=500, cbottom=0)
    with open(os.path.join(ngspice.ROOT, "cells", cell + ".spice")) as f:
        text = f.read()
    kept = re.sub(r"^xcb\n(\+.*\n)+", "", text, flags=re.M)
    assert "\nxcb\n" in text and "\nxcb\n" not in kept
    return f".lib {ngspice.NGSPICE}/models/cornerCAP.lib cap_typ\n" + kept


@pytest.mark.parametrize("form", ["standin", "committed"])
@pytest.mark.parametrize("bench,cell,row", [("caps_ac", "lib_caps", "caps_ratio"),
                                            ("caps_ac_min", "lib_caps_min", "caps_min_ratio")],
                         ids=["caps_ac", "caps_ac_min"])
def test_missing_capacitor_b_reads_as_a_failure(tmp_path, bench, cell, row, form):
    """C(B) reads 0: the ratio prints a failing 1e6 %, never nothing (ngspice refuses the divide)."""
    got = ngspice.run(tmp_path, ngspice.deck(bench), without_b(cell, form))
    assert got["ca_ff"] > 100
    assert got["cb_ff"] == pytest.approx(0, abs=1e-6)
    assert got["ratio_error_pct"] == 1e6 and "port_ratio_error_pct" in got
    spec = ratio_row(row)
    assert spec["figure"] == f"{bench}.ratio_error_pct"
    assert not spec["min"] <= got["ratio_error_pct"] <= spec["max"]


def test_smallest_unit_bench_reads_its_own_cell(tmp_path):
    standin = STANDIN.replace("lib_caps ", "lib_caps_min ").format(ca="Ca top_a bottom 171f", cb=170,
                                                                       cav=0, cbv=0, cbottom=0)
    got = ngspice.run(tmp_path, ngspice.deck("caps_ac_min"), standin)
    assert got["ratio_error_pct"] == pytest.approx((171 / 170 - 1) * 100, abs=1e-4)


def test_integrating_form_bench_reads_value_port_and_bottom_load(tmp_path):
    standin = """.subckt lib_caps_a16 top_a bottom vss
Ca top_a bottom 887f
Cav top_a vss 60f
Cbottom bottom vss 43f
.ends
"""
    got = ngspice.run(tmp_path, ngspice.deck("caps_ac_a16"), standin)
    assert got["c_ff"] == pytest.approx(887, rel=1e-5)
    assert got["c_port_ff"] == pytest.approx(947, rel=1e-5)
    assert got["bottom_vss_ff"] == pytest.approx(43, rel=1e-5)
