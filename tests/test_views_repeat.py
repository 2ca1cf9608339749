"""Same record, same bytes: two KLayout runs give byte-identical GDS (no time stamps), LEF and expectations,
and the LEF equals the committed lef/."""
import filecmp
import os
import subprocess

from hydroramp import cells

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


def klayout_build(out, *defs):
    """One run of the layout build script into `out`, with more -rd definitions."""
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout"))
    args = ["klayout", "-zz", "-r", os.path.join(ROOT, "src", "hydroramp", "layout", "build.py"), "-rd", f"gds={out}/gds"]
    for d in defs:
        args += ["-rd", d]
    return subprocess.run(args, env=env, capture_output=True, text=True, timeout=300)


def build(out):
    p = klayout_build(out, f"lef={out}/lef")
    assert p.returncode == 0 and "ERROR" not in p.stdout + p.stderr, p.stdout + p.stderr


def test_two_runs_same_bytes(tmp_path):
    a, b = tmp_path / "a", tmp_path / "b"
    build(a)
    build(b)
    for name in cells.CELLS:
        for rel in (f"gds/{name}.gds", f"gds/{name}.expect.json", f"lef/{name}.lef"):
            assert filecmp.cmp(a / rel, b / rel, shallow=False), rel
        assert filecmp.cmp(a / f"lef/{name}.lef", os.path.join(ROOT, "lef", f"{name}.lef"), shallow=False)


def test_unknown_cell_fails(tmp_path):
    p = klayout_build(tmp_path, "cells=nokit_cell")
    assert p.returncode != 0
    assert not (tmp_path / "gds" / "nokit_cell.gds").exists()


def test_case_with_a_catalogue_name_fails(tmp_path):
    cases = tmp_path / "cases" / "pair"
    cases.mkdir(parents=True)
    (cases / "lib_pair.json").write_text(cells.record("lib_pair").to_json())
    p = klayout_build(tmp_path, f"lef={tmp_path}/lef", f"cases={tmp_path}/cases", f"cases_gds={tmp_path}/sweep")
    assert p.returncode != 0 and "name of a catalogue cell" in p.stderr
    assert not (tmp_path / "gds").exists()
