"""The reset switch's sizing: choice within the budgets, the dummy's size, the terms include and its check."""
import os
import subprocess

import pytest

from conftest import script
from hydroramp.blocks import switches as block
from hydroramp.record import RecordError

design = script("design/switches.py", "design_switches")


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switches")
    design.spiceinit(str(folder))
    return str(folder)


def candidate(size, pedestal, resistance, drawable=True):
    return design.Candidate(size, pedestal, resistance, drawable)


# Choice

def test_least_pedestal_in_either_order():
    small = candidate(("0.3", "0.13"), 0.3e-3, 10e3)
    large = candidate(("0.6", "0.13"), 0.5e-3, 5e3)
    assert design.choose([small, large]) is small
    assert design.choose([large, small]) is small


def test_pedestal_just_over_budget_is_refused():
    over = candidate(("0.3", "0.13"), design.PEDESTAL_V * 1.001, 10e3)
    under = candidate(("0.6", "0.13"), design.PEDESTAL_V * 0.999, 10e3)
    assert design.choose([over, under]) is under
    with pytest.raises(design.SizingError, match="budgets"):
        design.choose([over])


def test_resistance_just_over_budget_is_refused():
    budget = design.resistance_budget()
    over = candidate(("0.3", "0.13"), 0.2e-3, budget * 1.001)
    under = candidate(("0.6", "0.13"), 0.4e-3, budget * 0.999)
    assert design.choose([over, under]) is under


def test_resistance_budget_by_hand():
    # 0.5 us for 6.4 time constants (0.6 V to 1 mV) of 0.887 pF
    assert design.resistance_budget() == pytest.approx(0.5e-6 / (6.397 * 0.887e-12), rel=1e-3)


def test_size_without_a_drawable_dummy_is_not_chosen():
    narrow = candidate(("0.15", "0.13"), 0.16e-3, 20e3, drawable=False)
    wider = candidate(("0.3", "0.13"), 0.3e-3, 16e3)
    assert design.choose([narrow, wider]) is wider


def test_dummy_is_half_width():
    assert design.half(("0.3", "0.13")) == ("0.15", "0.13")
    with pytest.raises(RecordError):
        design.half(("0.15", "0.13"))


def test_block_holds_the_sized_records():
    assert design.records(("0.3", "0.13")) == block.RECORDS


# Operating points and the include

def test_terms_read_back_by_the_bench(work, tmp_path):
    bench = script("benches/pedestal.py", "pedestal_for_switches")
    path = tmp_path / "terms.inc"
    path.write_text(design.terms_text(("0.3", "0.13"), work))
    terms = bench.read_terms(str(path))
    assert terms["schematic_ground_w"] == pytest.approx(0.3e-6)
    assert terms["schematic_dummy_w"] == pytest.approx(0.15e-6)

    # The extracted form has 35 % less lp_cox and about 21 % less overlap
    assert terms["extracted_ground_lp_cox"] / terms["schematic_ground_lp_cox"] == pytest.approx(0.65, abs=0.03)
    assert terms["extracted_ground_overlap"] / terms["schematic_ground_overlap"] == pytest.approx(0.79, abs=0.03)


def test_lp_cox_is_about_half_the_drawn_oxide(work):
    # Drawn area with the model's oxide, 0.3 x 0.13 um x 3.9 e0 / 2.2404 nm = 0.601 fF, about twice lp_cox
    op = design.operating_points([("0.3", "0.13")], "tt", 1, work)[0]
    drawn = 0.3e-6 * 0.13e-6 * 3.9 * 8.854e-12 / 2.2404e-9
    assert 0.35 < op["lp_cox"][-1] / drawn < 0.6


def test_on_resistance_against_a_drain_step(work):
    """1 / gds of the operating point against the current that 1 mV across the device drives."""
    op = design.operating_points([("0.3", "0.13")], "slow_cold", 1, work)[0]
    section, temp, vdd = design.CORNERS["slow_cold"]
    deck = "\n".join([
        "* 1 mV across the switch", f".lib {design.LIBRARY} {section}", f".temp {temp}",
        f"vg g 0 {vdd}", f"vs s 0 {design.VSTART_V}", f"vd d 0 {design.VSTART_V + 1e-3}",
        f"x0 d g s 0 {design.NMOS} w=0.3u l=0.13u ng=1",
        ".control", "op", "print -i(vd)", ".endc", ".end"]) + "\n"
    with open(os.path.join(work, "step.sp"), "w") as f:
        f.write(deck)
    run = subprocess.run(["ngspice", "-b", "step.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    current = float(run.stdout.split("-i(vd) = ")[1].split()[0])
    assert 1e-3 / current == pytest.approx(design.on_resistance(op), rel=0.02)


def test_stale_include_fails_the_check(monkeypatch, tmp_path, capsys):
    stale = tmp_path / "terms.inc"
    stale.write_text(open(design.TERMS).read().replace(".param k = 0.5", ".param k = 0.6"))
    monkeypatch.setattr(design, "TERMS", str(stale))
    assert design.main(["--check"]) == 1
    assert "differs" in capsys.readouterr().out


def test_missing_include_fails_the_check(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(design, "TERMS", str(tmp_path / "absent.inc"))
    assert design.main(["--check"]) == 1
    assert "cannot be read" in capsys.readouterr().out


def test_committed_records_and_terms_pass_the_check(capsys):
    assert design.main(["--check"]) == 0
