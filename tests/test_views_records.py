"""The OTA and its five cells built from a records file: the catalogue's records give the normal build's bytes,
other records reach every view, and a bad file moves nothing."""
import json
import os
import subprocess
import sys

from hydroramp import cells
from hydroramp.blocks import ota

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
NAMES = [ota.NAME] + list(ota.RECORDS)
VIEWS = ("cells/{}.spice", "gds/{}.gds", "gds/{}.expect.json", "lef/{}.lef")


def build(tmp_path, entries):
    """hydroramp.views --records on `entries` (cell -> [part, fields]) into tmp_path/out."""
    path = tmp_path / "records.json"
    path.write_text(entries if isinstance(entries, str) else json.dumps(entries))
    out = tmp_path / "out"
    p = subprocess.run([sys.executable, "-m", "hydroramp.views", "--records", str(path), "--out", str(out)],
                       capture_output=True, text=True, timeout=600, cwd=ROOT)
    return p, out


def catalogue_entries():
    return json.loads(cells.dump_records(ota.RECORDS))


def test_catalogue_records_give_the_normal_build(tmp_path):
    p, out = build(tmp_path, catalogue_entries())
    assert p.returncode == 0, p.stderr
    made = sorted(os.path.relpath(os.path.join(top, f), out) for top, _, files in os.walk(out) for f in files)
    assert made == sorted([v.format(n) for n in NAMES for v in VIEWS] + ["report.json"])
    for name in NAMES:
        for view in VIEWS:
            rel = view.format(name)
            normal = os.path.join(BUILD, rel)
            assert os.path.isfile(normal), f"{normal} is missing: run make views first"
            with open(normal, "rb") as a, open(out / rel, "rb") as b:
                assert a.read() == b.read(), rel


def test_other_records_reach_the_block(tmp_path):
    """A tail of six fingers: the tail cell's netlist header and the block's expectation of its instance both
    carry it, so the layout drew the block from the file."""
    entries = catalogue_entries()
    entries["ota_tail"][1]["fingers"] = 6
    p, out = build(tmp_path, entries)
    assert p.returncode == 0, p.stderr
    assert '"fingers": 6' in (out / "cells" / "ota_tail.spice").read_text().splitlines()[1]
    block = json.loads((out / "gds" / "ota.expect.json").read_text())
    tail = next(i for i in block["instances"] if i["cell"] == "ota_tail")
    assert tail["expect"]["record"]["fingers"] == 6


def test_garbled_file_fails(tmp_path):
    p, out = build(tmp_path, cells.dump_records(ota.RECORDS)[:200])
    assert p.returncode != 0
    assert p.stderr.startswith("views: record field 'records' = 'line ") and "valid JSON" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_missing_cell_fails(tmp_path):
    entries = catalogue_entries()
    del entries["ota_load"]
    p, out = build(tmp_path, entries)
    assert p.returncode != 0
    assert p.stderr.startswith("views: record field 'cell' = 'ota_load': missing")
    assert len(p.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_unknown_cell_and_refused_record_fail(tmp_path):
    entries = catalogue_entries()
    entries["ota_extra"] = entries["ota_load"]
    p, _ = build(tmp_path, entries)
    assert p.returncode != 0 and "'ota_extra': a cell of block ota" in p.stderr
    entries = catalogue_entries()
    entries["ota_sink"][1]["ring"] = "ntap"
    p, out = build(tmp_path, entries)
    assert p.returncode != 0 and "(cell ota_sink in " in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    assert not out.exists()
