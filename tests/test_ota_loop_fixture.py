"""The ota_loop fixture writer: run folders read in order, and a missing folder or figure fails."""
import os

import pytest

from conftest import script

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def tool():
    return script("tools/ota_loop_fixture.py", "ota_loop_fixture")


def folder(tmp_path, name, text):
    (tmp_path / name).mkdir()
    (tmp_path / name / "run.log").write_text(text)


def test_runs_are_read_with_their_corner_and_level(tool, tmp_path):
    folder(tmp_path, "tt_vout_0.3", "pm_deg = 61.5\nugf_khz = 600.25\n")
    folder(tmp_path, "fast_hot_vout_0.9", "ugf_khz = 500\npm_deg = 62\n")
    folder(tmp_path, "tt_vout_0.3_sample_1", "pm_deg = 1\nugf_khz = 1\n")
    assert tool.runs(str(tmp_path)) == [
        {"corner": "fast_hot", "vout": 0.9, "pm_deg": 62.0, "ugf_khz": 500.0},
        {"corner": "tt", "vout": 0.3, "pm_deg": 61.5, "ugf_khz": 600.25}]


def test_a_log_without_its_crossing_fails(tool, tmp_path):
    folder(tmp_path, "tt_vout_0.6", "pm_deg = 61.5\n")
    with pytest.raises(tool.FixtureError, match="not both printed"):
        tool.runs(str(tmp_path))


@pytest.mark.parametrize("make", [False, True], ids=["missing", "empty"])
def test_no_runs_fail(tool, tmp_path, make):
    path = tmp_path / "runs"
    if make:
        path.mkdir()
    with pytest.raises(tool.FixtureError):
        tool.runs(str(path))
