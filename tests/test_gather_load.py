# ----------------------------------------------------------------------
# test_gather_load.py   gathering of the load sweep's CSVs
# ----------------------------------------------------------------------

import csv
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import gather_load   # noqa: E402
import load_sweep    # noqa: E402


def sweep_file(folder, corner, rows):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    load_sweep.write_csv(folder / corner / "load_regulation.csv", load_sweep.SWEEP_COLUMNS, rows)


ROW_TT = (200.0, "model", 16650.0, 200.0, 3.4465, 1.9147, 20.3, 73.1)
ROW_FF = (200.0, "transistors", 18037.5, 190.2, 3.71, 1.903, 26.6, 68.5)


def test_columns_agree_with_the_bench():
    assert gather_load.SWEEP == load_sweep.SWEEP_COLUMNS
    assert gather_load.SPECTRUM == load_sweep.SPECTRUM_COLUMNS


def test_gather_known_answer(tmp_path):
    sweep_file(tmp_path, "ff_hot", [ROW_FF])
    sweep_file(tmp_path, "tt", [ROW_TT])
    rows, missing = gather_load.gather(tmp_path, "load_regulation.csv", gather_load.SWEEP)
    assert [row[:3] for row in rows] == [["tt", "200", "model"], ["ff_hot", "200", "transistors"]]
    assert rows[0][5] == "3.4465"
    assert missing == ["ss_cold", "ss_hot"]


def test_gather_command_writes_what_it_found_and_fails(tmp_path):
    sweep_file(tmp_path, "tt", [ROW_TT])
    out, spectrum = tmp_path / "sweep.csv", tmp_path / "spectrum.csv"
    result = subprocess.run([sys.executable, str(ROOT / "records" / "gather_load.py"), str(tmp_path),
                             str(out), str(spectrum)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no load_regulation.csv at ss_cold, ss_hot, ff_hot" in result.stderr
    assert "no ripple_spectrum.csv at tt" in result.stderr
    with open(out) as stream:
        table = list(csv.reader(stream))
    assert table[0] == ["corner"] + list(gather_load.SWEEP)
    assert table[1][:3] == ["tt", "200", "model"]
    assert not spectrum.exists()


@pytest.mark.parametrize("text", [
    "",
    "load_ua,source\n200,model\n",
    ",".join(gather_load.SWEEP) + "\n",
    ",".join(gather_load.SWEEP) + "\n200,model,1,2,3,4,5\n",
    ",".join(gather_load.SWEEP) + "\n200,model,1,2,x,4,5,6\n",
    ",".join(gather_load.SWEEP) + "\n200,schematic,1,2,3,4,5,6\n",
])
def test_garbled_csv_raises(tmp_path, text):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "load_regulation.csv").write_text(text)
    with pytest.raises(ValueError):
        gather_load.gather(tmp_path, "load_regulation.csv", gather_load.SWEEP, corners=("tt",))


def test_comparison_known_answer(tmp_path):
    sweep_file(tmp_path, "tt", [
        (200.0, "model", 16650.0, 200.0, 3.4465, 1.9147, 20.3, 73.1),
        (200.0, "model_bench_resistor", 16650.0, 207.0, 3.4465, 1.9153, 20.33, 73.10),
        (200.0, "transistors", 16650.0, 206.9, 3.4460, 1.9150, 22.55, 72.61),
    ])
    rows, _ = gather_load.gather(tmp_path, "load_regulation.csv", gather_load.SWEEP, corners=("tt",))
    [entry] = gather_load.comparison(rows)
    assert entry[:2] == ("tt", 200.0)
    assert entry[2:4] == (3.4465, 3.446)
    assert entry[4] == pytest.approx(0.5)
    assert entry[5:] == (20.33, 22.55, 73.1, 72.61)


def test_comparison_needs_both_sources():
    rows = [["tt", "200", "transistors", "16650", "206.9", "3.446", "1.915", "22.55", "72.61"]]
    with pytest.raises(ValueError, match="no model row"):
        gather_load.comparison(rows)
