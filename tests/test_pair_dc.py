"""The pair offset benches' measurement against a known input shift, on the schematic at tt with ngspice.
A source in series with ga moves the balance point by its own value: 1 mV must read +1000 uV and -1 mV
must read -1000 uV (sign and scale). A 150 mV shift either way puts the balance outside the sweep, and the
bench must print the failing 1e6 uV, never nothing."""
import os
import re

import pytest

import ngspice

# Bench, cell, netlist folder
BENCHES = [
    ("pair_dc", "lib_pair", "cells"),
    ("pair_dc_n", "lib_pair_n", "cells"),
    ("pair_dc_p4", "lib_pair_p4", "cells"),
    ("sweep_pair_pmos", "sweep_pmos_short_none", os.path.join("build", "sweep", "cells")),
    ("sweep_pair_nmos", "sweep_nmos_long_none", os.path.join("build", "sweep", "cells")),
]


def netlist(folder, cell):
    path = os.path.join(ngspice.ROOT, folder, cell + ".spice")
    assert os.path.isfile(path), f"{path} is missing: run make first"
    with open(path) as f:
        return f.read()


def shifted(text, cell, shift_mv):
    """The deck with the pair's ga pin reached through a source of shift_mv from the swept ga."""
    lines = re.findall(rf"^Xdut da db ga gb s .*\b{cell}$", text, re.M)
    assert len(lines) == 1, lines
    dut = lines[0]
    return text.replace(dut, f"Vshift ga ga_in DC {shift_mv}m\n" + dut.replace(" ga ", " ga_in ", 1))


def sweep(text):
    """Centre (gb) and the ends of the ga sweep, in V."""
    centre = float(re.search(r"^Vgb gb 0 (\S+)$", text, re.M).group(1))
    start, stop = re.search(r"^dc Vga (\S+) (\S+) ", text, re.M).groups()
    return centre, float(start), float(stop)


def run_bench(tmp_path, bench, cell, folder, shift_mv):
    text = shifted(ngspice.deck(bench), cell, shift_mv)
    figures = ngspice.run(tmp_path, text, netlist(folder, cell))
    assert "offset_uv" in figures, figures
    return figures["offset_uv"]


def each_bench(test):
    return pytest.mark.parametrize("bench,cell,folder", BENCHES, ids=[b[0] for b in BENCHES])(test)


@pytest.mark.parametrize("shift_mv", [1, -1])
@each_bench
def test_known_shift_reads_back(tmp_path, bench, cell, folder, shift_mv):
    assert run_bench(tmp_path, bench, cell, folder, shift_mv) == pytest.approx(1000 * shift_mv, abs=10)


@pytest.mark.parametrize("shift_mv", [150, -150])
@each_bench
def test_no_crossing_prints_a_failing_number(tmp_path, bench, cell, folder, shift_mv):
    """The drain-current difference keeps one sign over the whole sweep: the bench prints 1e6 uV, which
    fails the +-100 uV rows. +150 mV leaves it above zero and -150 mV below, so each side of the balance
    test is needed."""
    centre, start, stop = sweep(ngspice.deck(bench))
    assert not start <= centre + shift_mv / 1000 <= stop
    assert run_bench(tmp_path, bench, cell, folder, shift_mv) == 1e6
