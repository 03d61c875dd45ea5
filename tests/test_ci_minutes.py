# ----------------------------------------------------------------------
# test_ci_minutes.py   simulation minutes from run folders
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
import ci_minutes  # noqa: E402


def run_folder(root, bench, corner, start, end, command="run.log.cmd", log="run.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, when in ((command, start), ("run.sp", start), (log, end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))
    return folder


def test_known_minutes_summed_over_corners(tmp_path):
    run_folder(tmp_path, "top", "tt", 1000, 1000 + 600)
    run_folder(tmp_path, "top", "ss_cold", 1000, 1000 + 900)
    run_folder(tmp_path, "trim", "tt", 5000, 5000 + 30)
    table = ci_minutes.bench_minutes(tmp_path / "spec")
    assert table["top"] == (pytest.approx(25.0), 2)
    assert table["trim"] == (pytest.approx(0.5), 1)


def test_later_file_sets_the_end_in_either_order(tmp_path):
    folder = run_folder(tmp_path, "top", "tt", 1000, 1120, command="command.log.cmd", log="command.log")
    replay = folder / "replay.log"
    replay.write_text("x\n")
    os.utime(replay, (1300, 1300))
    assert ci_minutes.bench_minutes(tmp_path / "spec")["top"][0] == pytest.approx(5.0)
    os.utime(replay, (1060, 1060))
    assert ci_minutes.bench_minutes(tmp_path / "spec")["top"][0] == pytest.approx(2.0)


def test_run_without_command_file_fails(tmp_path):
    folder = run_folder(tmp_path, "top", "tt", 1000, 1600)
    (folder / "run.log.cmd").unlink()
    with pytest.raises(ci_minutes.MinutesError, match="no command file"):
        ci_minutes.bench_minutes(tmp_path / "spec")


def test_missing_spec_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "records" / "ci_minutes.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no spec folder" in result.stderr
