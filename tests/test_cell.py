"""hydroramp-cell: a user's own record in every view with its checks; a bad record writes nothing."""
import json
import os
import subprocess

import pytest

from hydroramp import cell

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXE = os.path.join(ROOT, ".venv", "bin", "hydroramp-cell")
ODD = {"device": "sg13_lv_pmos", "w": "1.235", "l": "0.345", "fingers": 2, "pattern": "BAAB",
       "dummies": 2, "ring": "none"}


def run(tmp_path, record, name="my_pair", part="pair", env=None, cwd=None, out=None):
    path = tmp_path / "record.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    out = out or tmp_path / "out"
    p = subprocess.run([EXE, part, str(path), name, "--out", str(out)], capture_output=True, text=True,
                       timeout=600, env=env, cwd=cwd)
    return p, out


def one_line_error(p):
    """Exit 2 with one line on stderr, and nothing on stdout."""
    return p.returncode == 2 and len(p.stderr.strip().splitlines()) == 1 and p.stdout == ""


def snapshot(folder):
    return {f: (folder / f).read_bytes() for f in sorted(os.listdir(folder))}


def test_writes_nothing_outside_its_folder(tmp_path):
    """The build script once took -rd catalogue=no for the module of that name and drew the whole
    catalogue into build/ of the working folder."""
    work = tmp_path / "work"
    work.mkdir()
    p, out = run(tmp_path, ODD, cwd=work)
    assert p.returncode == 0, p.stdout + p.stderr
    assert os.listdir(work) == []
    assert len(os.listdir(out)) == 4


def test_odd_record_with_ring_none_builds_clean(tmp_path):
    p, out = run(tmp_path, ODD)
    assert p.returncode == 0, p.stdout + p.stderr
    assert sorted(os.listdir(out)) == ["my_pair.expect.json", "my_pair.gds", "my_pair.lef", "my_pair.spice"]
    lines = p.stdout.splitlines()
    assert [line for line in lines if line.startswith("wrote ")] == [
        f"wrote {out}/my_pair.spice", f"wrote {out}/my_pair.gds", f"wrote {out}/my_pair.lef",
        f"wrote {out}/my_pair.expect.json"]
    assert "pass pattern my_pair: rows ['DDBAABBAABDD']" in lines
    assert "pass centroid my_pair: every group exactly on the common centroid" in lines


def test_odd_mirror_record_with_ring_none_builds_clean(tmp_path):
    """A pmos 1:2 mirror with odd sizes and its own row taps in an NWell island."""
    rec = dict(ODD, pattern="ABBBBA", fingers=1, dummies=1)
    p, out = run(tmp_path, rec, name="my_mirror", part="mirror")
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert "pass pattern my_mirror: rows ['DABBBBAD', 'DABBBBAD']" in lines
    assert "pass centroid my_mirror: every group exactly on the common centroid in each of 2 rows" in lines


def test_odd_caps_record_builds_clean(tmp_path):
    """A four-wide two-row cap motif of odd plates, 16 units a letter, in one dummy ring."""
    rec = {"device": "cap_cmim", "w": "4.005", "l": "3.335", "fingers": 2, "pattern": "ABBA/BAAB",
           "dummies": 1, "ring": "none"}
    p, out = run(tmp_path, rec, name="my_caps", part="caps")
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert "pass centroid my_caps: every group exactly on the common centroid of 32 units" in lines
    assert "pass shield my_caps: 60 top plates each in a closed ring on vss; bottom plates on bottom" in lines


def test_mos_record_refused_as_caps(tmp_path):
    p, out = run(tmp_path, ODD, name="my_caps", part="caps")
    assert one_line_error(p) and "a caps array takes cap_cmim" in p.stderr
    assert not os.path.exists(out)


@pytest.mark.parametrize("record,text", [
    (dict(ODD, w=10.005), "record field 'w' = 10.005: 0.15 to 10 µm"),
    (dict(ODD, device="nokit"), "record field 'device' = 'nokit'"),
    (dict(ODD, pattern="A", dummies=0), "a pair has the letters A and B"),
    (dict(ODD, device="cap_cmim", w="5", l="5", fingers=4, ring="none"), "a pair takes sg13_lv_nmos or sg13_lv_pmos"),
    ("{", "valid JSON"),
])
def test_bad_record_writes_nothing(tmp_path, record, text):
    p, out = run(tmp_path, record)
    assert one_line_error(p) and text in p.stderr
    assert not out.exists()


@pytest.mark.parametrize("name", ["My Pair", "a" * 65, "a" * 300, "1pair", ""])
def test_bad_name_writes_nothing(tmp_path, name):
    p, out = run(tmp_path, ODD, name=name)
    assert one_line_error(p) and "up to 64 lower-case letters" in p.stderr and not out.exists()


def test_longest_name_builds(tmp_path):
    p, out = run(tmp_path, ODD, name="a" * 64)
    assert p.returncode == 0, p.stdout + p.stderr


def test_missing_record_file_writes_nothing(tmp_path):
    p = subprocess.run([EXE, "pair", str(tmp_path / "absent.json"), "my_pair", "--out", str(tmp_path / "out")],
                       capture_output=True, text=True, timeout=60)
    assert one_line_error(p) and "absent.json cannot be read (No such file or directory)" in p.stderr
    assert not (tmp_path / "out").exists()


def test_no_kit_path_writes_nothing(tmp_path):
    env = {k: v for k, v in os.environ.items() if k not in ("PDK_ROOT", "KLAYOUT_PATH")}
    p, out = run(tmp_path, ODD, env=env)
    assert one_line_error(p) and "PDK_ROOT" in p.stderr
    assert not out.exists()


def test_usage_error_is_one_line(tmp_path):
    p = subprocess.run([EXE, "pair", str(tmp_path / "record.json"), "my_pair"], capture_output=True, text=True,
                       timeout=60)
    assert one_line_error(p) and "the following arguments are required: --out" in p.stderr


def test_out_is_a_file(tmp_path):
    (tmp_path / "taken").write_text("a file\n")
    p, out = run(tmp_path, ODD, out=tmp_path / "taken")
    assert one_line_error(p) and "taken cannot be made" in p.stderr
    assert (tmp_path / "taken").read_text() == "a file\n"


def test_out_below_a_file(tmp_path):
    (tmp_path / "taken").write_text("a file\n")
    p, out = run(tmp_path, ODD, out=tmp_path / "taken" / "out")
    assert one_line_error(p) and "cannot be made (Not a directory)" in p.stderr


def test_write_protected_folder(tmp_path, monkeypatch, capsys):
    """Root writes through a mode of 0o500, so the refusal is planted where the staging folder is made."""
    (tmp_path / "record.json").write_text(json.dumps(ODD))

    def refuse(*a, **k):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(cell.views.tempfile, "mkdtemp", refuse)
    rc = cell.main(["pair", str(tmp_path / "record.json"), "my_pair", "--out", str(tmp_path / "out")])
    err = capsys.readouterr().err
    assert rc == 2 and err.strip().splitlines() == [f"hydroramp-cell: {tmp_path}/out cannot be written "
                                                    "(Permission denied)"]


def test_failed_layout_step_leaves_earlier_views(tmp_path):
    """A second build of the same name, with another record and a kit path without PCells, fails in one line
    and leaves the first build's four views byte for byte, with no staging folder."""
    p, out = run(tmp_path, ODD)
    assert p.returncode == 0, p.stdout + p.stderr
    before = snapshot(out)
    env = dict(os.environ, KLAYOUT_PATH=str(tmp_path / "nokit"))
    p, _ = run(tmp_path, dict(ODD, w="2"), env=env)
    assert one_line_error(p) and "KLayout failed (exit 1)" in p.stderr
    assert snapshot(out) == before


def test_failing_check_exits_nonzero(tmp_path, monkeypatch, capsys):
    """A geometry check that fails makes the command exit 1 and name the check."""
    (tmp_path / "record.json").write_text(json.dumps(ODD))
    monkeypatch.setattr(cell.geometry, "run_cell", lambda folder, name, expected=None: [("guard ring", False, "planted")])
    rc = cell.main(["pair", str(tmp_path / "record.json"), "my_pair", "--out", str(tmp_path / "out")])
    assert rc == 1 and "FAIL guard ring my_pair: planted" in capsys.readouterr().out
