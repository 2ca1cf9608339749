"""The build: views moved into place together, the report last, the venv remade when it must be, and the
comparison of an hdl21 build with a plain one."""
import json
import os
import shutil
import subprocess
import sys

import pytest

from hydroramp import cells, paths, views

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
VENV_SH = os.path.join(ROOT, "tools", "venv.sh")
CELL = "lib_ring_ptap"


def snapshot(folder):
    """Every file under `folder`, relative path -> bytes."""
    out = {}
    for top, _, files in os.walk(folder):
        for f in files:
            path = os.path.join(top, f)
            with open(path, "rb") as fh:
                out[os.path.relpath(path, folder)] = fh.read()
    return out


def make_one(out, rec, env=None):
    """hydroramp.views for one cell under `out`, in a process of its own."""
    cases = out.parent / f"cases_{out.name}" / "ring"
    cases.mkdir(parents=True, exist_ok=True)
    (cases / "my_ring.json").write_text(rec.to_json())
    return subprocess.run([sys.executable, "-m", "hydroramp.views", "--cases", str(cases.parent), "--out", str(out)],
                          capture_output=True, text=True, timeout=600, env=env, cwd=ROOT)


def test_failed_layout_step_leaves_earlier_views(tmp_path):
    """A second build with another record whose KLayout step fails moves nothing: the first build's views
    and report stay byte for byte, and no staging folder is left."""
    out = tmp_path / "out"
    p = make_one(out, cells.record("lib_ring_ptap"))
    assert p.returncode == 0, p.stderr
    before = snapshot(out)
    assert sorted(before) == ["cells/my_ring.spice", "gds/my_ring.expect.json", "gds/my_ring.gds",
                              "lef/my_ring.lef", "report.json"]
    env = dict(os.environ, KLAYOUT_PATH=str(tmp_path / "nokit"))
    p = make_one(out, cells.record("lib_ring_double"), env=env)
    assert p.returncode == 2
    assert p.stderr.startswith("views: KLayout failed (exit 1): build: the SG13_dev PCell library is not loaded")
    assert len(p.stderr.strip().splitlines()) == 1
    assert snapshot(out) == before


def test_report_written_last(tmp_path, monkeypatch):
    """The report is not written where a view fails, and it names the path and why where all are made."""
    out = tmp_path / "out"
    monkeypatch.setenv("KLAYOUT_PATH", str(tmp_path / "nokit"))
    assert views.main(["--out", str(out)]) == 2
    assert not (out / "report.json").exists()
    assert not any(n.startswith(".stage") for n in os.listdir(out / "cells"))


def test_report_names_path_and_reason():
    with open(os.path.join(BUILD, "report.json")) as f:
        report = json.load(f)
    assert report["netlist_path"] in ("hdl21", "plain") and report["why"]
    assert report["cells"] == sorted(cells.CELLS)
    assert report["blocks"] == sorted(cells.BLOCKS)


def test_plain_path_reason_names_the_install(monkeypatch):
    monkeypatch.setattr(views.netlist, "hdl21_available", lambda: (False, "hdl21 does not import: planted"))
    chosen, why = views.netlist_path("auto")
    assert chosen == "plain" and why.startswith("hdl21 does not import: planted; hdl21 install: ")


def test_forced_path_that_cannot_run_fails(tmp_path, monkeypatch):
    def no_hdl21(name, path):
        raise ImportError("blocked by the test")
    monkeypatch.setattr(views.netlist, "text", no_hdl21)
    with pytest.raises(views.ViewsError, match="the hdl21 netlist path does not run"):
        views.make({CELL: cells.CELLS[CELL]}, {k: str(tmp_path) for k in views.VIEWS}, "hdl21")
    assert os.listdir(tmp_path) == []


# The venv

def venv_check(tmp_path, python=sys.executable):
    return subprocess.run([VENV_SH, "--check", python, str(tmp_path / "venv")], capture_output=True, text=True,
                          timeout=60, cwd=ROOT).returncode


def fake_venv(tmp_path, python=sys.executable):
    """A venv folder marked as made by `python`, with its install finished."""
    venv = tmp_path / "venv"
    venv.mkdir()
    ident = subprocess.run([python, "-c", "import os, sys; print(os.path.realpath(sys.executable), "
                                          "sys.version.split()[0])"], capture_output=True, text=True).stdout
    (venv / ".python").write_text(ident)
    (venv / ".done").touch()
    return venv


def test_venv_up_to_date(tmp_path):
    fake_venv(tmp_path)
    assert venv_check(tmp_path) == 0


def test_venv_remade_for_another_python(tmp_path):
    venv = fake_venv(tmp_path)
    (venv / ".python").write_text("/usr/bin/python3.13 3.13.5\n")
    assert venv_check(tmp_path) == 1


def test_venv_remade_where_install_did_not_finish(tmp_path):
    venv = fake_venv(tmp_path)
    (venv / ".done").unlink()
    assert venv_check(tmp_path) == 1


def test_venv_remade_after_requirements_change(tmp_path):
    venv = fake_venv(tmp_path)
    os.utime(venv / ".done", (0, 0))
    assert venv_check(tmp_path) == 1


def test_venv_python_that_does_not_run(tmp_path):
    assert venv_check(tmp_path, python=str(tmp_path / "nokit-python")) == 2


# Two builds compared

def two_builds(tmp_path):
    """Copies of the build's reports and views as an hdl21 build and a plain build."""
    out = {}
    for kind in ("hdl21", "plain"):
        for part in paths.PARTS:
            src, dst = os.path.join(BUILD, part), tmp_path / kind / part
            for folder in ("cells", "gds", "lef"):
                shutil.copytree(os.path.join(src, folder), dst / folder)
            with open(os.path.join(src, "report.json")) as f:
                report = json.load(f)
            report["netlist_path"] = kind
            (dst / "report.json").write_text(json.dumps(report))
        out[kind] = tmp_path / kind
    return out["hdl21"], out["plain"]


def test_paths_equal_builds_pass(tmp_path):
    a, b = two_builds(tmp_path)
    assert paths.main([str(a), str(b)]) == 0


@pytest.mark.parametrize("which,part", [("hdl21", ""), ("plain", ""), ("hdl21", "sweep"), ("plain", "sweep")])
def test_paths_report_naming_the_wrong_path_fails(tmp_path, which, part, capsys):
    a, b = two_builds(tmp_path)
    build = a if which == "hdl21" else b
    other = "plain" if which == "hdl21" else "hdl21"
    report = json.loads((build / part / "report.json").read_text())
    report["netlist_path"] = other
    (build / part / "report.json").write_text(json.dumps(report))
    assert paths.main([str(a), str(b)]) == 1
    assert f"took the {other} path, not {which}" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["hdl21", "plain"])
@pytest.mark.parametrize("cell,old,new", [("lib_pair", "w='8u'", "w='9u'"), ("ota", "xload", "xloads")])
def test_paths_netlist_one_byte_apart_fails(tmp_path, which, cell, old, new, capsys):
    a, b = two_builds(tmp_path)
    path = (a if which == "hdl21" else b) / "cells" / f"{cell}.spice"
    path.write_text(path.read_text().replace(old, new, 1))
    assert paths.main([str(a), str(b)]) == 1
    assert f"{cell}.spice differ" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["hdl21", "plain"])
def test_paths_missing_block_netlist_fails(tmp_path, which, capsys):
    a, b = two_builds(tmp_path)
    ((a if which == "hdl21" else b) / "cells" / "ota.spice").unlink()
    assert paths.main([str(a), str(b)]) == 1
    assert "ota.spice is missing" in capsys.readouterr().err


@pytest.mark.parametrize("which", ["hdl21", "plain"])
def test_paths_missing_view_fails(tmp_path, which, capsys):
    a, b = two_builds(tmp_path)
    ((a if which == "hdl21" else b) / "sweep" / "lef" / "sweep_nmos_long_none.lef").unlink()
    assert paths.main([str(a), str(b)]) == 1
    assert "sweep_nmos_long_none.lef is missing" in capsys.readouterr().err


def test_paths_different_cells_fail(tmp_path, capsys):
    a, b = two_builds(tmp_path)
    report = json.loads((b / "report.json").read_text())
    report["cells"] = report["cells"][1:]
    (b / "report.json").write_text(json.dumps(report))
    assert paths.main([str(a), str(b)]) == 1
    assert "hold different cells" in capsys.readouterr().err


def test_paths_different_blocks_fail(tmp_path, capsys):
    a, b = two_builds(tmp_path)
    report = json.loads((a / "report.json").read_text())
    assert report["blocks"] == sorted(cells.BLOCKS)
    report["blocks"] = []
    (a / "report.json").write_text(json.dumps(report))
    assert paths.main([str(a), str(b)]) == 1
    assert "hold different cells" in capsys.readouterr().err


@pytest.mark.parametrize("text,message", [(None, "cannot be read"), ("{", "is not JSON"),
                                          ('{"cells": []}', "has no netlist_path, cells and blocks"),
                                          ('{"netlist_path": "plain", "cells": ["lib_pair"]}',
                                           "has no netlist_path, cells and blocks")])
def test_paths_missing_or_garbled_report_fails(tmp_path, text, message, capsys):
    a, b = two_builds(tmp_path)
    if text is None:
        (b / "report.json").unlink()
    else:
        (b / "report.json").write_text(text)
    assert paths.main([str(a), str(b)]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("name", ["lib_pair", "ota"])
def test_case_named_as_a_catalogue_cell_or_block_fails(tmp_path, name, capsys):
    (tmp_path / "cases" / "pair").mkdir(parents=True)
    (tmp_path / "cases" / "pair" / f"{name}.json").write_text(cells.record("lib_pair").to_json())
    assert views.main(["--cases", str(tmp_path / "cases"), "--out", str(tmp_path / "out")]) == 2
    assert f"case {name} has the name of a catalogue cell" in capsys.readouterr().err
    assert not (tmp_path / "out" / "report.json").exists()
