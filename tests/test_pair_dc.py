"""The pair_dc bench's measurement against a known input shift: a 1 mV source in series with ga must
read +1000 uV, and -1 mV must read -1000 uV (sign and scale), on the schematic at tt with ngspice."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
NGSPICE = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")


def run_bench(tmp_path, shift_mv):
    with open(os.path.join(ROOT, "benches", "pair_dc.sp")) as f:
        deck = f.read().replace("{vdd}", "1.2")
    dut = "Xdut da db ga gb s vdd lib_pair"
    assert dut in deck
    deck = deck.replace(dut, f"Vshift ga ga_in DC {shift_mv}m\nXdut da db ga_in gb s vdd lib_pair")
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, f".lib {NGSPICE}/models/cornerMOSlv.lib mos_tt",
                      f".include {ROOT}/cells/lib_pair.spice", body])
    (tmp_path / "bench.sp").write_text(deck)
    shutil.copy(os.path.join(NGSPICE, ".spiceinit"), tmp_path / ".spiceinit")
    env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       timeout=300)
    m = re.search(r"^offset_uv = (\S+)", p.stdout, re.M)
    assert p.returncode == 0 and m, p.stdout[-2000:] + p.stderr[-2000:]
    return float(m.group(1))


@pytest.mark.parametrize("shift_mv", [1, -1])
def test_known_shift_reads_back(tmp_path, shift_mv):
    assert run_bench(tmp_path, shift_mv) == pytest.approx(1000 * shift_mv, abs=10)


def test_no_crossing_prints_a_failing_number(tmp_path):
    """A 150 mV shift puts the balance outside the 0.35 V to 0.55 V sweep: the bench prints 1e6 uV,
    which fails the +-100 uV row, never nothing."""
    assert run_bench(tmp_path, 150) == 1e6
