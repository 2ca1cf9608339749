"""The OTA's sizing code: its records are the block's, its budgets fail loudly, its table inversion is exact."""
import dataclasses
import os
import re

import pytest

from conftest import script

from hydroramp import gmid
from hydroramp.blocks import ota as block
from hydroramp.record import Record, fmt_um

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# doc/ota.md's schematic figures at tt
SCHEMATIC_CROSSING_HZ = 741e3
SCHEMATIC_OFFSET_SIGMA_V = 0.703e-3
PREDICTION_TOLERANCE = 0.15

# doc/ota.md's schematic crossings at every corner. The model holds them within 7 %, and an int_cap made
# so large that the feedback factor is 1 moves slow_cold by 15 %, inside the band above.
SCHEMATIC_CROSSINGS_HZ = {"tt": 741e3, "slow_cold": 881e3, "fast_hot": 604e3}
CORNER_TOLERANCE = 0.08


@pytest.fixture(scope="module")
def design():
    return script("design/ota.py", "design_ota")


@pytest.fixture(scope="module")
def tt(design):
    return design.predict(design.records(), "tt")


def test_block_holds_the_sized_records(design, capsys):
    assert design.main(["--check"]) == 0
    assert "check: hydroramp.blocks.ota holds these records" in capsys.readouterr().out


def test_block_with_another_record_fails_the_check(design, monkeypatch, capsys):
    records = dict(block.RECORDS)
    part, rec = records["ota_sink"]
    records["ota_sink"] = (part, Record(**{**rec.to_dict(), "fingers": rec.fingers + 1}))
    monkeypatch.setattr(design.ota, "RECORDS", records)
    assert design.main(["--check"]) == 1
    assert "check: ota_sink is" in capsys.readouterr().out


def test_supply_just_over_budget_fails(design, monkeypatch, capsys):
    over = (design.SUPPLY_A - 2 * design.BRANCH_A) * 1.001
    monkeypatch.setattr(design, "TAIL_A", over)
    monkeypatch.setattr(design, "records", lambda: dict(block.RECORDS))
    assert design.main([]) == 1
    assert "over budget: supply" in capsys.readouterr().out


def test_offset_just_over_budget_fails(design, monkeypatch, capsys):
    tt = design.predict(dict(block.RECORDS), "tt").offset_sigma_v
    monkeypatch.setattr(design, "OFFSET_SIGMA_V", tt * 0.999)
    assert design.main([]) == 1
    assert "over budget: offset sigma" in capsys.readouterr().out
    monkeypatch.setattr(design, "OFFSET_SIGMA_V", tt * 1.001)
    capsys.readouterr()
    assert design.main([]) == 0


def test_predicted_crossing_near_the_schematic(tt):
    """The loop's crossing follows the feedback factor that int_cap and the capacitance on inn set."""
    assert tt.ugf_hz == pytest.approx(SCHEMATIC_CROSSING_HZ, rel=PREDICTION_TOLERANCE), (
        f"predicted {tt.ugf_hz / 1e3:.0f} kHz at tt, schematic {SCHEMATIC_CROSSING_HZ / 1e3:.0f} kHz")


@pytest.mark.parametrize("corner", SCHEMATIC_CROSSINGS_HZ)
def test_predicted_crossing_near_the_schematic_at_every_corner(design, corner):
    got = design.predict(design.records(), corner).ugf_hz
    assert got == pytest.approx(SCHEMATIC_CROSSINGS_HZ[corner], rel=CORNER_TOLERANCE), (
        f"predicted {got / 1e3:.0f} kHz at {corner}, schematic {SCHEMATIC_CROSSINGS_HZ[corner] / 1e3:.0f} kHz")


def test_predicted_offset_sigma_near_the_schematic(tt, miss):
    if tt.offset_sigma_v != pytest.approx(SCHEMATIC_OFFSET_SIGMA_V, rel=PREDICTION_TOLERANCE):
        miss(f"predicted offset sigma {tt.offset_sigma_v * 1e3:.3f} mV at tt against the schematic's "
             f"{SCHEMATIC_OFFSET_SIGMA_V * 1e3:.3f} mV, outside {PREDICTION_TOLERANCE * 100:.0f} %")


@pytest.mark.parametrize("device,corner,l,gm_id", [("sg13_lv_pmos", "tt", 2, 18.0),
                                                   ("sg13_lv_nmos", "fast_hot", 8, 12.0),
                                                   ("sg13_lv_nmos", "slow_cold", 3, 20.0)])
def test_density_inverts_lookup(design, device, corner, l, gm_id):
    p = gmid.lookup(device, corner, l, gm_id)
    q, at_peak = design.at_density(device, corner, l, p.id_w)
    assert q.gm_id == pytest.approx(gm_id, rel=2e-3) and not at_peak


def test_density_above_the_strongest_inversion_fails(design):
    with pytest.raises(gmid.GmidError, match="outside the table"):
        design.at_density("sg13_lv_nmos", "tt", 1, 1e-2)


def test_density_below_the_peak_reads_the_peak(design):
    """Below the peak's density the tables' leakage caps gm/ID, so the peak point comes back, flagged."""
    peak, at_peak = design.at_density("sg13_lv_pmos", "fast_hot", 2, 1e-18)
    assert at_peak
    with pytest.raises(gmid.GmidError, match="above the table's peak"):
        gmid.lookup("sg13_lv_pmos", "fast_hot", 2, peak.gm_id * 1.001)
    above, at_peak = design.at_density("sg13_lv_pmos", "fast_hot", 2, peak.id_w * 1.05)
    assert not at_peak and above.gm_id < peak.gm_id


def test_choice_past_the_table_fails(design, monkeypatch):
    choice = dataclasses.replace(design.CHOICES[0], gm_id=60.0)
    monkeypatch.setattr(design, "CHOICES", (choice,) + design.CHOICES[1:])
    with pytest.raises(gmid.GmidError, match="above the table's peak"):
        design.records()


def test_offset_terms_in_both_orders(design):
    """A larger sink W·L lowers the predicted offset, a smaller one raises it."""
    records = dict(block.RECORDS)
    base = design.predict(records, "tt").offset_sigma_v
    part, rec = records["ota_sink"]
    for fingers, sense in ((rec.fingers * 2, -1), (max(1, rec.fingers // 2), 1)):
        if fingers == rec.fingers:
            continue
        changed = dict(records)
        changed["ota_sink"] = (part, Record(**{**rec.to_dict(), "fingers": fingers}))
        moved = design.predict(changed, "tt").offset_sigma_v - base
        assert moved * sense > 0


def test_bias_stand_in_is_the_records(design, monkeypatch, tmp_path, capsys):
    """A stand-in written for other records, or none at all, fails the check."""
    stale = tmp_path / "ota_bias.inc"
    stale.write_text(design.bias_text(design.records()).replace("Ibp vbp vss", "Ibp vbp vss 2*"))
    monkeypatch.setattr(design, "BIAS_FILE", str(stale))
    assert design.main(["--check"]) == 1
    assert "is not the stand-in of these records" in capsys.readouterr().out
    monkeypatch.setattr(design, "BIAS_FILE", str(tmp_path / "missing.inc"))
    assert design.main(["--check"]) == 1


@pytest.mark.parametrize("fingers", [1, 4])
def test_bias_diode_carries_one_sink_finger(design, fingers):
    """The vbn reference is one sink finger at the sink's current shared over its fingers, so that every
    sink finger copies it: (tail / 2 + branch) / fingers, by hand."""
    recs = dict(design.records())
    part, rec = recs["ota_sink"]
    recs["ota_sink"] = (part, Record(**{**rec.to_dict(), "fingers": fingers}))
    text = design.bias_text(recs)
    expression = re.search(r"^Ibn vdd top \{(.*)\}$", text, re.M).group(1)
    amps = eval(expression, {"branch": 1})
    assert amps == pytest.approx((design.TAIL_A / 2 + design.BRANCH_A) / (2 * fingers), rel=1e-6)
    assert re.search(rf"^Xbn hold vbn vss vss sg13_lv_nmos w={fmt_um(rec.w)}u l={fmt_um(rec.l)}u ng=1$", text, re.M)


def test_bias_tail_diode_is_two_tail_fingers(design):
    """Two of the tail's eight fingers at a quarter of its current."""
    text = design.bias_text(design.records())
    rec = design.records()["ota_tail"][1]
    assert re.search(rf"^Xbp vbp vbp vdd vdd sg13_lv_pmos w={fmt_um(rec.w * 2)}u l={fmt_um(rec.l)}u ng=2$", text, re.M)
    current = re.search(r"^Ibp vbp vss (\S+)u$", text, re.M).group(1)
    assert float(current) * 1e-6 == pytest.approx(design.TAIL_A * 2 / rec.count("A"), rel=1e-6)


def test_record_without_parasitics_fails(design, monkeypatch, capsys):
    """A record that the parasitics table has no row for stops the sizing code with the command that makes
    the row."""
    records = dict(block.RECORDS)
    part, rec = records["ota_cascode"]
    records["ota_cascode"] = (part, Record(**{**rec.to_dict(), "fingers": rec.fingers + 1}))
    monkeypatch.setattr(design, "records", lambda: records)
    assert design.main([]) == 1
    out = capsys.readouterr().out
    assert "parasitics:" in out and "design/parasitics.py" in out
