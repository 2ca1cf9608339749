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


def run_bench(tmp_path, bench, standin, vout):
    figures = ngspice.run(tmp_path, ngspice.deck(bench, vout=vout), standin)
    assert "error_pct" in figures, figures
    return figures


@pytest.mark.parametrize("iout,want", [(0.98, 1.0), (0.96, -1.0)])
def test_mirror_dc_reads_error_and_rout(tmp_path, iout, want):
    """1 uA in; out at 0.3 V carries iout plus 0.3 V / 10 Mohm = 0.03 uA."""
    standin = NMOS.format(cell="lib_mirror", rails="vss", iout=iout, rout=10)
    got = run_bench(tmp_path, "mirror_dc", standin, 0.3)
    assert got["error_pct"] == pytest.approx(want, abs=1e-3)
    assert got["rout_mohm"] == pytest.approx(10, rel=1e-3)


@pytest.mark.parametrize("iout,want", [(2.02, 1.0), (1.98, -1.0)])
def test_mirror_dc_p2_reads_against_twice_the_reference(tmp_path, iout, want):
    """A pmos stand-in sourcing iout into out at 0.9 V, and 0.3 nA more through 1 Gohm from vdd,
    which reads 0.015 % over 2 uA."""
    standin = PMOS.format(cell="lib_mirror_p2", iout=iout, rout=1000)
    got = run_bench(tmp_path, "mirror_dc_p2", standin, 0.9)
    assert got["error_pct"] == pytest.approx(want + 0.015, abs=1e-3)


@pytest.mark.parametrize("iout,want", [(1.01, 1.0), (0.99, -1.0)])
def test_mirror_dc_n4_reads_error(tmp_path, iout, want):
    standin = NMOS.format(cell="lib_mirror_n4", rails="vdd vss", iout=iout, rout=1e6)
    got = run_bench(tmp_path, "mirror_dc_n4", standin, 0.9)
    assert got["error_pct"] == pytest.approx(want, abs=1e-3)
