"""The OTA's small-signal model: a hand-solved loop, the parasitics it needs, the simulated margin it follows."""
import csv
import json
import math
import os
import re

import pytest

from conftest import script

from hydroramp import cells, parasitics
from hydroramp.blocks import ota
from hydroramp.record import Record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIXTURE = os.path.join(ROOT, "tests", "fixtures", "ota_loop_schematic.json")
EXTRACTED = os.path.join(ROOT, "tests", "fixtures", "ota_loop_extracted.json")
TAIL_A, BRANCH_A = 0.4e-6, 0.064e-6


@pytest.fixture(scope="module")
def model():
    return script("design/ota_model.py", "ota_model")


def test_two_poles_cross_where_the_hand_solution_does(model):
    """Two gm stages, each into its own conductance and capacitance, the loop's side tied to inn, which
    carries nothing else: |T|^2 = A^2 / ((1 + f^2/p1^2)(1 + f^2/p2^2)) = 1 is a quadratic in f^2."""
    gm1, g1, p1 = 10e-6, 1e-6, 1e3
    gm2, g2, p2 = 100e-6, 1e-6, 2e6
    net = model.Network(("inn", "fold_b", "out", model.LOAD))
    net.conductance(model.LOAD, "inn", 1.0)
    net.transconductance("fold_b", "vss", "inn", "vss", gm1)
    net.conductance("fold_b", "vss", g1)
    net.capacitance("fold_b", "vss", g1 / (2 * math.pi * p1))
    net.transconductance("out", "vss", "vss", "fold_b", gm2)
    net.conductance("out", "vss", g2)
    net.capacitance(model.LOAD, "vss", g2 / (2 * math.pi * p2))
    ugf, pm = model.crossing(model.FREQUENCIES_HZ, model.loop_gain(net, model.FREQUENCIES_HZ))

    # By hand
    gain = gm1 * gm2 / (g1 * g2)
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    assert ugf == pytest.approx(f, rel=0.01)
    assert pm == pytest.approx(180 - math.degrees(math.atan(f / p1) + math.atan(f / p2)), abs=0.2)


def schematic_table(model, records: dict, path: str) -> parasitics.Table:
    """A parasitics table of the records that holds the schematic's diffusion and capacitances of 0 F."""
    rows = []
    for inst in ota.block(records).instances:
        key = parasitics.cell_key(inst.part, inst.record)
        areas = {}
        for m in cells.PARTS[inst.part].devices(inst.record):
            ad, as_ = model.kit_diffusion(float(m.w), m.ng)
            areas[m.d] = areas.get(m.d, 0.0) + ad
            areas[m.s] = areas.get(m.s, 0.0) + as_
        for net, area in areas.items():
            rows += [(key, "area", net, inst.record.device, area), (key, "perimeter", net, inst.record.device, 1.0)]
        first, second = sorted(port for port, _ in inst.nets)[:2]
        rows.append((key, "cap", first, second, 0.0))
    rows.append((parasitics.block_key(records), "wiring", "out", "vss", 0.0))
    with open(path, "w", newline="") as f:
        writer = csv.writer(f, lineterminator="\n")
        writer.writerow(parasitics.COLUMNS)
        writer.writerows(rows)
    return parasitics.load(path)


def test_a_record_without_rows_fails(model, tmp_path):
    """A table of the schematic's own diffusion and no capacitance changes nothing; with another record the
    table has no rows for it."""
    records = dict(ota.RECORDS)
    table = schematic_table(model, records, str(tmp_path / "ota.csv"))
    extracted = model.predict(records, TAIL_A, BRANCH_A, "tt", table)
    assert extracted.pm_deg == pytest.approx(model.predict(records, TAIL_A, BRANCH_A, "tt").pm_deg, abs=1e-6)
    part, rec = records["ota_cascode"]
    records["ota_cascode"] = (part, Record(**{**rec.to_dict(), "l": "3"}))
    with pytest.raises(parasitics.ParasiticsError, match=re.escape(parasitics.cell_key(*records["ota_cascode"]))):
        model.predict(records, TAIL_A, BRANCH_A, "tt", table)


def test_margin_follows_the_simulated_one(model):
    """Within 5 degrees of ota_loop on the schematic at each corner and output level of the fixture."""
    with open(FIXTURE) as f:
        fixture = json.load(f)
    records = {cell: (part, Record.from_dict(fields)) for cell, (part, fields) in fixture["records"].items()}
    for run in fixture["runs"]:
        p = model.predict(records, fixture["tail_a"], fixture["branch_a"], run["corner"], vout=run["vout"])
        assert p.pm_deg == pytest.approx(run["pm_deg"], abs=5), run
        assert p.ugf_hz / 1e3 == pytest.approx(run["ugf_khz"], rel=0.15), run


def test_extracted_margin_follows_the_simulated_one(model):
    """Within 5 degrees of ota_loop on the extracted block of the fixture's records, with the committed
    parasitics table."""
    with open(EXTRACTED) as f:
        fixture = json.load(f)
    records = {cell: (part, Record.from_dict(fields)) for cell, (part, fields) in fixture["records"].items()}
    table = parasitics.load()
    for run in fixture["runs"]:
        p = model.predict(records, fixture["tail_a"], fixture["branch_a"], run["corner"], table, vout=run["vout"])
        assert p.pm_deg == pytest.approx(run["pm_deg"], abs=5), run


@pytest.mark.parametrize("node", ["fold_b", "ref"])
def test_more_capacitance_at_a_pole_lowers_the_margin(model, node):
    parts = model.devices(dict(ota.RECORDS), TAIL_A, BRANCH_A, "tt")
    net = model.network(parts, dict(ota.RECORDS))
    _, before = model.crossing(model.FREQUENCIES_HZ, model.loop_gain(net, model.FREQUENCIES_HZ))
    net.capacitance(node, "vss", net.capacitance_at(node))
    _, after = model.crossing(model.FREQUENCIES_HZ, model.loop_gain(net, model.FREQUENCIES_HZ))
    assert after < before - 1
