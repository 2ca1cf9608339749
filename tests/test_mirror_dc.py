"""The mirror benches' measurements against stand-in mirrors of known output current and resistance, on
ngspice at tt: error_pct must read back sign and scale, and rout_mohm the stand-in's resistor."""
import pytest

import ngspice

# Stand-ins: ref held by a source that takes the reference current; out carries an ideal current
# and a resistor to the rail.
NMOS = """.subckt {cell} ref out cas {rails}
Vref ref vss 0.3
Iout out vss {iout}u
Rout out vss {rout}meg
.ends
"""
PMOS = """.subckt {cell} ref out cas vdd
Vref vdd ref 0.3
Iout vdd out {iout}u
Rout out vdd {rout}meg
.ends
"""

# A pmos stand-in whose output copies the current that leaves ref, times gain, so a reference current of the
# wrong sense gives an output of the wrong sense.
PMOS_COPY = """.subckt {cell} ref out cas vdd
Vref vdd ref 0.3
Fout vdd out Vref {gain}
Rout out vdd {rout}meg
.ends
"""

# A simple pmos mirror of kit devices: with 1 uA out of ref its diode sits near 0.45 V below vdd, so the
# output gives more than 1 uA at vout 0.3 V (larger VSD) and less at 0.9 V.
PMOS_KIT = """.subckt {cell} ref out cas vdd
Xa ref ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
Xb out ref vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
.ends
"""


def run_bench(tmp_path, bench, standin, vout):
    figures = ngspice.run(tmp_path, ngspice.deck(bench, vout=vout), standin)
    assert "error_pct" in figures, figures
    return figures


@pytest.mark.parametrize("gain,want", [(1.01, 1.0), (0.99, -1.0)])
def test_mirror_dc_reads_error_and_rout(tmp_path, gain, want):
    """1 uA out of ref; out at 0.9 V carries gain x 1 uA and 0.3 V / 1,000 Mohm = 0.3 nA more from vdd,
    which reads 0.03 % over 1 uA."""
    standin = PMOS_COPY.format(cell="lib_mirror", gain=gain, rout=1000)
    got = run_bench(tmp_path, "mirror_dc", standin, 0.9)
    assert got["error_pct"] == pytest.approx(want + 0.03, abs=1e-3)
    assert got["rout_mohm"] == pytest.approx(1000, rel=1e-3)


def test_mirror_dc_draws_the_reference_out_of_ref(tmp_path):
    """A reference current of the wrong sense, or an output read with the wrong sign, reads near −200 %,
    never a small error: the stand-in's output follows the current that leaves ref."""
    standin = PMOS_COPY.format(cell="lib_mirror", gain=1, rout=1e6)
    got = run_bench(tmp_path, "mirror_dc", standin, 0.9)
    assert got["error_pct"] == pytest.approx(0, abs=1e-3)
    reversed_reference = ngspice.deck("mirror_dc", vout=0.9).replace("Iref ref 0 1u", "Iref 0 ref 1u")
    assert reversed_reference != ngspice.deck("mirror_dc", vout=0.9)
    got = ngspice.run(tmp_path, reversed_reference, standin)
    assert got["error_pct"] == pytest.approx(-200, abs=1e-3)


def test_mirror_dc_reads_the_early_slope_of_kit_devices(tmp_path):
    """On a simple pmos mirror of kit devices the error falls as vout rises, rout is positive, and the mean
    output resistance over 0.6 V lies between the two local readings."""
    standin = PMOS_KIT.format(cell="lib_mirror")
    low, high = (tmp_path / "low", tmp_path / "high")
    low.mkdir()
    high.mkdir()
    low = run_bench(low, "mirror_dc", standin, 0.3)
    high = run_bench(high, "mirror_dc", standin, 0.9)
    assert low["error_pct"] > 0 > high["error_pct"]
    assert low["rout_mohm"] > 0 and high["rout_mohm"] > 0
    # The error's change over 0.6 V of vout is the output conductance averaged over that span
    slope_mohm = 0.6 / ((low["error_pct"] - high["error_pct"]) / 100 * 1e-6) / 1e6
    assert min(low["rout_mohm"], high["rout_mohm"]) < slope_mohm < max(low["rout_mohm"], high["rout_mohm"])


@pytest.mark.parametrize("iout,want", [(2.02, 1.0), (1.98, -1.0)])
def test_mirror_dc_p2_reads_against_twice_the_reference(tmp_path, iout, want):
    """A pmos stand-in sourcing iout into out at 0.9 V, and 0.3 nA more through 1 Gohm from vdd,
    which reads 0.015 % over 2 uA."""
    standin = PMOS.format(cell="lib_mirror_p2", iout=iout, rout=1000)
    got = run_bench(tmp_path, "mirror_dc_p2", standin, 0.9)
    assert got["error_pct"] == pytest.approx(want + 0.015, abs=1e-3)


@pytest.mark.parametrize("iout,want", [(0.98, 1.0), (0.96, -1.0)])
def test_mirror_dc_n_reads_error_and_rout(tmp_path, iout, want):
    """1 uA in; out at 0.3 V carries iout plus 0.3 V / 10 Mohm = 0.03 uA."""
    standin = NMOS.format(cell="lib_mirror_n", rails="vss", iout=iout, rout=10)
    got = run_bench(tmp_path, "mirror_dc_n", standin, 0.3)
    assert got["error_pct"] == pytest.approx(want, abs=1e-3)
    assert got["rout_mohm"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("iout,want", [(1.01, 1.0), (0.99, -1.0)])
def test_mirror_dc_n4_reads_error(tmp_path, iout, want):
    standin = NMOS.format(cell="lib_mirror_n4", rails="vdd vss", iout=iout, rout=1e6)
    got = run_bench(tmp_path, "mirror_dc_n4", standin, 0.9)
    assert got["error_pct"] == pytest.approx(want, abs=1e-3)
