"""The ring part: a record it accepts draws a clean ring round the row the record describes, or is refused."""
import json
import os
import re
import subprocess

import pytest

from hydroramp import cells
from hydroramp.record import Record, RecordError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXE = os.path.join(ROOT, ".venv", "bin", "hydroramp-cell")
ABBA = {"device": "sg13_lv_nmos", "w": "1", "l": "1", "fingers": 1, "pattern": "ABBA", "dummies": 1,
        "ring": "ptap"}


def run(tmp_path, record, name="my_ring"):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(record))
    out = tmp_path / "out"
    p = subprocess.run([EXE, "ring", str(path), name, "--out", str(out)], capture_output=True, text=True,
                       timeout=600)
    return p, out


def width(lef) -> float:
    """Cell width in µm from the LEF SIZE line."""
    return float(re.search(r"SIZE ([0-9.]+) BY", lef.read_text()).group(1))


@pytest.fixture(scope="module")
def abba(tmp_path_factory):
    return run(tmp_path_factory.mktemp("abba"), ABBA)


def test_abba_ring_draws_clean(abba):
    """Once KeyError 'B' in KLayout: the row was measured with nets for letter A only."""
    p, out = abba
    assert p.returncode == 0, p.stdout + p.stderr
    assert sorted(os.listdir(out)) == ["my_ring.expect.json", "my_ring.gds", "my_ring.lef", "my_ring.spice"]
    assert "pass ring my_ring: ptap ring closed on vss" in p.stdout.splitlines()


@pytest.mark.parametrize("record,ring", [
    (dict(ABBA, pattern="ABCCBA"), "ptap ring closed on vss"),
    (dict(ABBA, fingers=2, dummies=4), "ptap ring closed on vss"),
    (dict(ABBA, device="sg13_lv_pmos", ring="ntap"), "ntap ring closed on vdd"),
    (dict(ABBA, ring="double"), "ptap ring closed on vss; ntap ring closed on vdd"),
], ids=["three_letters", "dummies", "pmos_ntap", "double"])
def test_ring_record_draws_clean(tmp_path, record, ring):
    p, out = run(tmp_path, record)
    assert p.returncode == 0, p.stdout + p.stderr
    assert f"pass ring my_ring: {ring}" in p.stdout.splitlines()


def test_ring_round_abba_wider_than_round_a(tmp_path, abba):
    """The ring is sized round every finger and bus of its row."""
    p, out = run(tmp_path, dict(ABBA, pattern="A"))
    assert p.returncode == 0, p.stdout + p.stderr
    assert width(abba[1] / "my_ring.lef") > width(out / "my_ring.lef")


def test_ring_none_refused():
    with pytest.raises(RecordError) as e:
        cells.check_part("ring", Record(**dict(ABBA, ring="none")))
    assert e.value.field == "ring" and "a ring cell needs a ring" in str(e.value)


def test_ring_none_writes_nothing(tmp_path):
    p, out = run(tmp_path, dict(ABBA, ring="none"))
    assert p.returncode == 2 and "a ring cell needs a ring" in p.stderr
    assert not out.exists()
