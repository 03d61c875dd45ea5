# ----------------------------------------------------------------------
# test_plots.py   reading of the datasheet plots' data
# ----------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402

HEADER = ",".join(plots.CALIBRATION_COLUMNS)


def test_calibration_csv_known_answer(tmp_path):
    path = tmp_path / "calibration_sweep.csv"
    path.write_text(HEADER + "\n-40,1.6,9.1,-9.0,20,1.2,1.5,0.3\n125,1.95,10.9,9.0,12,0.8,1.1,0.2\n")
    rows = plots.read_csv(path, plots.CALIBRATION_COLUMNS, "run make calsweep first")
    assert [row["temp"] for row in rows] == [-40.0, 125.0]
    assert rows[1]["cal_error_pct"] == 0.8


def test_calibration_csv_missing_names_its_target(tmp_path):
    with pytest.raises(plots.PlotError, match="calibration_sweep.csv is missing: run make calsweep"):
        plots.read_csv(tmp_path / "calibration_sweep.csv", plots.CALIBRATION_COLUMNS, "run make calsweep first")


@pytest.mark.parametrize("text", [
    "",
    HEADER + "\n",
    "temp,vin\n27,1.8\n",
    HEADER + "\n27,1.8,10.1,1.0,16,0.5,x,0.2\n",
    HEADER + "\n27,1.8,10.1,1.0,16,nan,0.6,0.2\n",
])
def test_calibration_csv_garbled_raises(tmp_path, text):
    path = tmp_path / "calibration_sweep.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_csv(path, plots.CALIBRATION_COLUMNS, "run make calsweep first")


def test_waveforms_by_name(tmp_path):
    path = tmp_path / "replay.txt"
    path.write_text(" time v(vin) v(vout) v(ready)\n 0 1.8 0 0\n 1e-6 1.8 3.4 1.8\n")
    time, vout, ready = plots.read_waveforms(path, ("time", "v(vout)", "v(ready)"), "rerun")
    assert time == [0.0, 1e-6] and vout == [0.0, 3.4] and ready == [0.0, 1.8]


def test_waveforms_without_vout_raise(tmp_path):
    path = tmp_path / "replay.txt"
    path.write_text(" time v(vin)\n 0 1.8\n 1e-6 1.8\n")
    with pytest.raises(plots.PlotError, match="no column v\\(vout\\)"):
        plots.read_waveforms(path, ("time", "v(vout)"), "rerun")
