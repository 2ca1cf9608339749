"""The pair_dc bench's measurement against a known input shift: a 1 mV source in series with ga must
read +1000 uV, and -1 mV must read -1000 uV (sign and scale), on the schematic at tt with ngspice."""
import os

import pytest

import ngspice


def run_bench(tmp_path, shift_mv):
    text = ngspice.deck("pair_dc")
    dut = "Xdut da db ga gb s vdd lib_pair"
    assert dut in text
    text = text.replace(dut, f"Vshift ga ga_in DC {shift_mv}m\nXdut da db ga_in gb s vdd lib_pair")
    with open(os.path.join(ngspice.ROOT, "cells", "lib_pair.spice")) as f:
        figures = ngspice.run(tmp_path, text, f.read())
    assert "offset_uv" in figures, figures
    return figures["offset_uv"]


@pytest.mark.parametrize("shift_mv", [1, -1])
def test_known_shift_reads_back(tmp_path, shift_mv):
    assert run_bench(tmp_path, shift_mv) == pytest.approx(1000 * shift_mv, abs=10)


def test_no_crossing_prints_a_failing_number(tmp_path):
    """A 150 mV shift puts the balance outside the 0.35 V to 0.55 V sweep: the bench prints 1e6 uV,
    which fails the +-100 uV row, never nothing."""
    assert run_bench(tmp_path, 150) == 1e6
