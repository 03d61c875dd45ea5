# ----------------------------------------------------------------------
# test_vco_bench.py   code table figures and the sweep gathering
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "records"))

import command        # noqa: E402
import gather_sweep   # noqa: E402
import vco_bench      # noqa: E402


def linear_table():
    return [8e6 + code * 0.125e6 for code in range(32)]


def currents():
    return [code * 1e-6 for code in range(32)]


# ----------------------------------------------------------------------
# Code table figures
# ----------------------------------------------------------------------

def test_known_table():
    # Code 16 sits on 10 MHz and the search ends at 17 (10.125 MHz), or
    # at 15 (9.875 MHz) when code 16 counts high, so both are 1.25 % off
    result = dict(vco_bench.figures(linear_table(), currents()))
    assert result["f_code0_mhz"] == pytest.approx(8.0)
    assert result["f_code16_mhz"] == pytest.approx(10.0)
    assert result["f_code31_mhz"] == pytest.approx(11.875)
    assert result["uncal_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert result["cal_code"] == 17
    assert result["cal_error_pct"] == pytest.approx(1.25)
    assert result["track_error_pct"] == pytest.approx(1.25)
    assert result["vco_dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert result["vco_step_max_pct"] == pytest.approx(100 * 0.125 / 8)
    assert result["vco_step_min_pct"] == pytest.approx(100 * 0.125 / 11.75)
    assert result["i_vco_ua"] == pytest.approx(17.0)


def test_untrimmed_error_is_signed():
    slow = [f * 0.9 for f in linear_table()]
    assert dict(vco_bench.figures(slow, currents()))["uncal_error_pct"] == pytest.approx(-10.0)


@pytest.mark.parametrize("wide", [3, 27])
def test_widest_and_narrowest_steps_found_anywhere(wide):
    table = [8e6]
    for code in range(31):
        table.append(table[-1] + (0.3e6 if code == wide else 0.1e6) - (0.05e6 if code == 30 - wide else 0))
    steps = vco_bench.steps_pct(table)
    result = dict(vco_bench.figures(table, currents()))
    assert result["vco_step_max_pct"] == pytest.approx(steps[wide])
    assert result["vco_step_min_pct"] == pytest.approx(steps[30 - wide])
    assert result["vco_step_max_pct"] > 2 * max(steps[:wide] + steps[wide + 1:])


@pytest.mark.parametrize("code, move", [(4, +0.2e6), (26, -0.1e6)])
def test_dnl_is_the_largest_magnitude_either_way(code, move):
    table = linear_table()
    for later in range(code + 1, 32):
        table[later] += move
    mean_step = (table[-1] - table[0]) / 31
    expected = abs((table[code + 1] - table[code]) / mean_step - 1)
    assert dict(vco_bench.figures(table, currents()))["vco_dnl_lsb"] == pytest.approx(expected)


def test_missing_or_garbled_table_fails():
    with pytest.raises(ValueError):
        vco_bench.figures(linear_table()[:31], currents())
    for bad in (None, float("nan"), "10e6", -1e6):
        table = linear_table()
        table[9] = bad
        with pytest.raises(ValueError):
            vco_bench.figures(table, currents())
    with pytest.raises(command.BenchError):
        vco_bench.figures(linear_table(), currents()[:30])
    garbled = currents()
    garbled[3] = None
    with pytest.raises(command.BenchError):
        vco_bench.figures(linear_table(), garbled)


def test_table_written(tmp_path):
    vco_bench.write_table(tmp_path / "codes.csv", linear_table(), currents())
    lines = (tmp_path / "codes.csv").read_text().splitlines()
    assert lines[0] == "code,frequency_mhz,current_ua"
    assert len(lines) == 33
    assert lines[17] == "16,10.000000,16.0000"


def test_bench_exits_nonzero_outside_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "vco_bench.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr


# ----------------------------------------------------------------------
# Sweep gathering
# ----------------------------------------------------------------------

LOG = """f_code0_mhz = 7.2
f_code16_mhz = {f16}
f_code31_mhz = 13.8
uncal_error_pct = 6.2
cal_code = 14
cal_error_pct = 1.93
track_error_pct = 1.9
vco_dnl_lsb = 0.04
"""


def write_sweep(folder, corners):
    lines = []
    for name, temp, vdd in corners:
        lines += ["[[corner]]", f'name = "{name}"', 'process = "tt"', f"vdd = {vdd}", f"temp = {temp}", ""]
        run = folder / "run" / "spec" / "vco" / name
        run.mkdir(parents=True)
        (run / "command.log").write_text(LOG.format(f16=10 + temp / 100 + vdd))
    (folder / "sweep.toml").write_text("\n".join(lines))


@pytest.mark.parametrize("order", [1, -1])
def test_gathered_rows_sorted_by_temperature_then_supply(tmp_path, order):
    corners = [("hot_low", 125, 1.6), ("cold_high", -40, 1.95), ("cold_low", -40, 1.6)][::order]
    write_sweep(tmp_path, corners)
    rows, failures = gather_sweep.gather(tmp_path / "sweep.toml", tmp_path / "run")
    assert failures == []
    assert [row[:2] for row in rows] == [[-40, 1.6], [-40, 1.95], [125, 1.6]]
    assert rows[1] == pytest.approx([-40, 1.95, 10 - 0.4 + 1.95, 6.2, 14, 1.93, 1.9, 0.04])


def test_missing_or_garbled_point_is_reported(tmp_path):
    write_sweep(tmp_path, [("cold", -40, 1.6), ("hot", 125, 1.6)])
    (tmp_path / "run" / "spec" / "vco" / "cold" / "command.log").unlink()
    (tmp_path / "run" / "spec" / "vco" / "hot" / "command.log").write_text("vco: no clock at code 0\n")
    rows, failures = gather_sweep.gather(tmp_path / "sweep.toml", tmp_path / "run")
    assert len(failures) == 2
    assert "missing" in failures[0] and "no figure for f_code16_mhz" in failures[1]
    assert rows[0][2:] == [None] * len(gather_sweep.FIGURES)


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "sweep.toml").write_text('[[corner]]\nname = "x"\nvdd = 1.8\n')
    with pytest.raises(gather_sweep.GatherError):
        gather_sweep.corners(tmp_path / "sweep.toml")
    with pytest.raises(gather_sweep.GatherError):
        gather_sweep.corners(tmp_path / "none.toml")


def test_gather_script_exits_nonzero_on_a_missing_point(tmp_path):
    write_sweep(tmp_path, [("cold", -40, 1.6)])
    (tmp_path / "run" / "spec" / "vco" / "cold" / "command.log").unlink()
    out = tmp_path / "sweep.csv"
    result = subprocess.run([sys.executable, str(ROOT / "records" / "gather_sweep.py"), str(tmp_path / "sweep.toml"),
                             str(tmp_path / "run"), str(out)], capture_output=True, text=True)
    assert result.returncode == 1
    assert out.read_text().splitlines()[1] == "-40,1.6,,,,,,"
