"""The mirror studies' measurements on stand-in mirrors whose error is a known function of the cascode bias,
against the same sweep computed here; and the nmos sweep's records against the cell they copy."""
import os

import pytest

import ngspice

# Stand-in whose error in % is CURVE of v(cas) and v(out): a parabola in the cascode bias whose centre and
# offset move with the output voltage, so the copy at 0.3 V and the copy at 0.9 V differ. The square is
# written as a product, because the B source's ** read 2.5e-5 low at zero.
CURVE = ("{depth}*(v(cas) - {centre_low} - {shift}*(v(out) - 0.3)/0.6)*(v(cas) - {centre_low} - {shift}*(v(out) - 0.3)/0.6)"
         " + {offset_low} + {step}*(v(out) - 0.3)/0.6")
PMOS = """.subckt {cell} ref out cas vdd
Vref vdd ref 0.3
Bout vdd out I = {ratio}u * (1 + ({curve}) / 100)
.ends
"""
NMOS = """.subckt {cell} ref out cas vss
Vref ref vss 0.3
Bout out vss I = 1u * (1 + ({curve}) / 100)
.ends
"""

LOW_DOMINATES_LEFT = dict(depth=25, centre_low=0.58, shift=0.04, offset_low=0.1, step=-0.2)
HIGH_DOMINATES_LEFT = dict(depth=25, centre_low=0.62, shift=-0.04, offset_low=-0.1, step=0.2)


# A second dip under 1 % at 0.9 V beyond a bump: the window round the best bias must end before it
SECOND_DIP = " - {dip}*(v(cas) > 0.895)*(v(cas) < 0.905)"


def error(vcas, vout, depth, centre_low, shift, offset_low, step, dip=0):
    x = (vout - 0.3) / 0.6
    return depth * (vcas - centre_low - shift * x) ** 2 + offset_low + step * x - dip * (0.895 < vcas < 0.905)


def expected(curve, start, stop):
    """The deck's sweep in 5 mV steps: least of the larger |error|, its first bias, and the crossings of 1 %
    by linear interpolation, the last falling one below that bias and the first rising one above it."""
    grid = [round(start + 0.005 * k, 6) for k in range(int(round((stop - start) / 0.005)) + 1)]
    worst = [max(abs(error(v, 0.3, **curve)), abs(error(v, 0.9, **curve))) for v in grid]
    best = min(worst)
    vbest = grid[worst.index(best)]
    crossings = [grid[k] + (1 - worst[k]) * (grid[k + 1] - grid[k]) / (worst[k + 1] - worst[k])
                 for k in range(len(grid) - 1) if (worst[k] - 1) * (worst[k + 1] - 1) < 0]
    return best, vbest, max(c for c in crossings if c < vbest), min(c for c in crossings if c > vbest)


def standin(curve, cell="lib_mirror", ratio=1):
    text = CURVE.format(**curve) + (SECOND_DIP.format(**curve) if "dip" in curve else "")
    return PMOS.format(cell=cell, ratio=ratio, curve=text)


# The decks run at reltol 1e-5, so the solver may stop 10 pA from 1 uA: 0.001 % of error
ERROR_TOLERANCE = 1e-3


def run_deck(tmp_path, bench, standin):
    return ngspice.run(tmp_path, ngspice.deck(bench), standin)


@pytest.mark.parametrize("curve", [LOW_DOMINATES_LEFT, HIGH_DOMINATES_LEFT])
@pytest.mark.parametrize("bench,cell,ratio", [("mirror_vcas", "lib_mirror", 1), ("mirror_vcas_p2", "lib_mirror_p2", 2)])
def test_window_reads_the_known_curve(tmp_path, bench, cell, ratio, curve):
    """Either copy may give the larger error on either side of the best bias: the window is where the larger
    one is under 1 %."""
    got = run_deck(tmp_path, bench, standin(curve, cell, ratio))
    best, vbest, low, high = expected(curve, 0.1, 1.0)
    assert got["best_pct"] == pytest.approx(best, abs=ERROR_TOLERANCE)
    assert got["vcas_best"] == pytest.approx(vbest, abs=1e-6)
    assert got["vcas_low"] == pytest.approx(low, abs=1e-4)
    assert got["vcas_high"] == pytest.approx(high, abs=1e-4)


def test_window_just_inside_the_bound(tmp_path):
    """A parabola 0.01 % under 1 % at its least still has a window, 25 mV wide about 0.6 V."""
    curve = dict(depth=64, centre_low=0.6, shift=0, offset_low=0.99, step=0)
    got = run_deck(tmp_path, "mirror_vcas", standin(curve))
    best, _, low, high = expected(curve, 0.1, 1.0)
    assert got["best_pct"] == pytest.approx(0.99, abs=ERROR_TOLERANCE)
    assert got["vcas_low"] == pytest.approx(low, abs=1e-4) and got["vcas_high"] == pytest.approx(high, abs=1e-4)
    assert 0.585 < low < 0.59 and 0.61 < high < 0.615


def test_window_ends_at_the_first_rise_past_the_best_bias(tmp_path):
    """A second dip under 1 % beyond a bump, as lib_mirror_p2 shows at fast_hot, is not part of the window."""
    curve = dict(LOW_DOMINATES_LEFT, depth=10, dip=0.5)
    assert max(abs(error(0.9, vout, **curve)) for vout in (0.3, 0.9)) < 1
    got = run_deck(tmp_path, "mirror_vcas", standin(curve))
    best, vbest, low, high = expected(curve, 0.1, 1.0)
    assert got["vcas_high"] == pytest.approx(high, abs=1e-4) and high < 0.895
    assert got["vcas_low"] == pytest.approx(low, abs=1e-4)


def test_no_window_prints_no_edges(tmp_path):
    """A mirror 0.01 % past 1 % at its best has no window: its edges are not printed, never as zero."""
    curve = dict(depth=100, centre_low=0.6, shift=0, offset_low=1.01, step=0)
    got = run_deck(tmp_path, "mirror_vcas", standin(curve))
    assert got["best_pct"] == pytest.approx(1.01, abs=ERROR_TOLERANCE)
    assert "vcas_low" not in got and "vcas_high" not in got


@pytest.mark.parametrize("curve", [LOW_DOMINATES_LEFT, HIGH_DOMINATES_LEFT])
def test_nmos_best_bias_reads_the_known_curve(tmp_path, curve):
    got = run_deck(tmp_path, "mirror_vcas_n", NMOS.format(cell="lib_mirror_n", curve=CURVE.format(**curve)))
    best, vbest, _, _ = expected(curve, 0.1, 0.95)
    assert got["best_pct"] == pytest.approx(best, abs=ERROR_TOLERANCE)
    assert got["vcas_best"] == pytest.approx(vbest, abs=1e-6)


def test_nmos_sweep_wires_its_records_as_the_part(tmp_path):
    """mirror_sweep_n at tt on the committed netlist of lib_mirror_n: record 1, kit devices of the same sizes,
    reads the cell's figures, and every record prints its operating point."""
    with open(os.path.join(ngspice.ROOT, "cells", "lib_mirror_n.spice")) as f:
        cell = f.read()
    got = run_deck(tmp_path, "mirror_sweep_n", cell)
    assert got["best_pct_cell"] == pytest.approx(got["best_pct_1"], abs=1e-3)
    assert got["vcas_cell"] == pytest.approx(got["vcas_1"], abs=1e-6)
    for k in range(1, 13):
        assert {f"best_pct_{k}", f"vcas_{k}", f"vgs_{k}", f"vth_{k}", f"vdsat_sum_{k}"} <= set(got)
