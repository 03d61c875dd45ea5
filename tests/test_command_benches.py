# ----------------------------------------------------------------------
# test_command_benches.py   measurements of the top and model benches
# ----------------------------------------------------------------------

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import command        # noqa: E402
import model_bench    # noqa: E402
import replay         # noqa: E402
import top            # noqa: E402

CASES = ROOT / "tests" / "cases"


# ----------------------------------------------------------------------
# Printed figures and deck composition
# ----------------------------------------------------------------------

def test_parse_figures():
    text = "vout_avg = 3.4435e+00\nnoise line\nripple =  -2.5e-3\ncount = 12\nname = word\n"
    figures = command.parse(text)
    assert figures == {"vout_avg": 3.4435, "ripple": -2.5e-3, "count": 12.0}


def test_need_names_the_missing_figure():
    with pytest.raises(command.BenchError, match="tready"):
        command.need({"pout": 1.0}, "pout", "tready", source="top")


def test_top_level_drops_the_blocks_only():
    text = command.top_level()
    assert ".subckt shrydo " in text
    for block in command.BLOCKS:
        assert f".include {block}.spice" not in text
    assert ".subckt shrydo_logic " in text
    assert "$ROOT" not in text
    # d_cosim names a lowercase link in the run folder, never the project's path
    assert 'sim_args=["./shrydo_cal.vvp"]' in text
    assert str(ROOT / "build" / "rtl" / "shrydo_cal.vvp") not in text


def test_cosim_link_in_the_run_folder(tmp_path, monkeypatch):
    compiled = tmp_path / "Mixed" / "build" / "rtl" / "shrydo_cal.vvp"
    compiled.parent.mkdir(parents=True)
    compiled.write_text("compiled logic")
    monkeypatch.setattr(command, "ROOT", tmp_path / "Mixed")
    folder = tmp_path / "Run"
    folder.mkdir()
    command.link_cosim(folder)
    command.link_cosim(folder)
    assert (folder / "shrydo_cal.vvp").resolve() == compiled.resolve()
    assert (folder / "shrydo_cal.vvp").read_text() == "compiled logic"


def test_cosim_link_fails_without_the_compiled_logic(tmp_path, monkeypatch):
    monkeypatch.setattr(command, "ROOT", tmp_path)
    with pytest.raises(command.BenchError, match="compiled logic is missing"):
        command.link_cosim(tmp_path)


def test_environment_fails_outside_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(command.BenchError, match="not run by signoff"):
        command.environment()


# ----------------------------------------------------------------------
# Top bench replay
# ----------------------------------------------------------------------

def write_waveforms(path, rows, names=("time", "v(xdut.clk)", "v(refclk)", "v(vin)", "v(xdut.run)")):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n")


def test_replay_window_cut_and_shifted(tmp_path):
    rows = [[t * 1e-7, 0.0, 0.0, 1.8, 1.8] for t in range(100)]
    write_waveforms(tmp_path / "replay.txt", rows)
    names, read = replay.read_waveforms(tmp_path / "replay.txt")
    window = replay.cut_window(names, read, 2e-6, 3e-6, "v(xdut.run)")
    assert window[0][0] == pytest.approx(0.0, abs=1e-15)
    assert window[-1][0] == pytest.approx(1e-6)
    assert len(window) == 11


def test_replay_window_fails_when_run_falls(tmp_path):
    rows = [[t * 1e-7, 0.0, 0.0, 1.8, 1.8 if t < 25 else 0.0] for t in range(100)]
    with pytest.raises(command.BenchError, match="RUN falls"):
        replay.cut_window(["time", "v(xdut.clk)", "v(refclk)", "v(vin)", "v(xdut.run)"], rows, 2e-6, 3e-6,
                       "v(xdut.run)")


def test_replay_window_fails_past_the_run(tmp_path):
    rows = [[t * 1e-7, 0.0, 0.0, 1.8, 1.8] for t in range(20)]
    with pytest.raises(command.BenchError, match="does not cover"):
        replay.cut_window(["time", "a", "b", "c", "v(xdut.run)"], rows, 1e-6, 3e-6, "v(xdut.run)")


def test_waveform_file_missing_or_garbled(tmp_path):
    with pytest.raises(command.BenchError, match="was not written"):
        replay.read_waveforms(tmp_path / "none.txt")
    (tmp_path / "bad.txt").write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(command.BenchError, match="columns"):
        replay.read_waveforms(tmp_path / "bad.txt")
    (tmp_path / "word.txt").write_text("time v(a)\n0 1\n1e-9 high\n")
    with pytest.raises(command.BenchError):
        replay.read_waveforms(tmp_path / "word.txt")


def test_efficiency_adds_logic_power_to_the_input():
    # 0.6 mW out of 0.8 mW, and 20 uW of logic lowers 75 % to 73.17 %
    assert top.efficiency(0.6e-3, 0.8e-3, 0.0) == pytest.approx(75.0)
    assert top.efficiency(0.6e-3, 0.8e-3, 20e-6) == pytest.approx(100 * 0.6 / 0.82)
    with pytest.raises(command.BenchError):
        top.efficiency(0.6e-3, 0.0, 1e-6)
    with pytest.raises(command.BenchError):
        top.efficiency(0.6e-3, 0.8e-3, -1e-6)


def test_simplify_keeps_edges_and_drops_flat_runs():
    times = [i * 0.1e-9 for i in range(2001)]
    values = [1.8 if 500 <= i < 1000 else 0.0 for i in range(2001)]
    points = replay.simplify(times, values, 0.01)
    assert len(points) < 10
    rise = [t for t, v in points if v == 1.8]
    assert min(rise) == pytest.approx(50e-9)
    fall = [t for t, v in points if v == 1.8]
    assert max(fall) == pytest.approx(99.9e-9)


# ----------------------------------------------------------------------
# Model bench measurements
# ----------------------------------------------------------------------

def test_spice_numbers():
    assert model_bench.spice_number("7.12779e-12") == pytest.approx(7.12779e-12)
    assert model_bench.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert model_bench.spice_number("2meg") == pytest.approx(2e6)
    assert model_bench.spice_number("3fF") == pytest.approx(3e-15)
    with pytest.raises(command.BenchError):
        model_bench.spice_number("p1")


def test_core_capacitors_from_a_netlist():
    sums, units = model_bench.core_capacitors(CASES / "core_extracted.spice")
    assert units == {"cfly": 3, "cout": 2}
    assert sums["top_bot"] == pytest.approx(74e-15 * 3)
    assert sums["top_other"] == pytest.approx(50e-15 + 10e-15)
    assert sums["bot_other"] == pytest.approx(1.2e-12 + 20e-15)


def test_core_capacitors_with_net_pieces(tmp_path):
    text = (CASES / "core_extracted.spice").read_text()
    text = text.replace("X0 top bot", "X0 top__label0xt7 bot__label2xt1").replace("Cw4 VSS bot", "Cw4 VSS__label4xt2 bot__label2xt3")
    (tmp_path / "rc.spice").write_text(text)
    sums, units = model_bench.core_capacitors(tmp_path / "rc.spice")
    assert units == {"cfly": 3, "cout": 2}
    assert sums["bot_other"] == pytest.approx(1.2e-12 + 20e-15)


def test_core_capacitors_missing_core(tmp_path):
    (tmp_path / "x.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(command.BenchError, match="no shrydo_core"):
        model_bench.core_capacitors(tmp_path / "x.spice")


def test_crossings_both_directions():
    time = [0, 1, 2, 3, 4]
    signal = [0, 2, 2, 0, 2]
    assert model_bench.crossings(time, signal, 1, True) == pytest.approx([0.5, 3.5])
    assert model_bench.crossings(time, signal, 1, False) == pytest.approx([2.5])


def test_time_above_and_both_on():
    time = [0, 10, 20, 30, 40]
    high = [0, 2, 2, 0, 0]       # above 1 from 5 to 25
    late = [0, 0, 2, 2, 0]       # above 1 from 15 to 35
    assert model_bench.time_above(time, high, 1, 0, 40) == pytest.approx(20)
    assert model_bench.both_on(time, high, 1, late, 1, 0, 40) == pytest.approx(10)
    assert model_bench.both_on(time, late, 1, high, 1, 0, 40) == pytest.approx(10)
    # PMOS gates conduct below their level
    assert model_bench.both_on(time, high, 1, late, 1, 0, 40, below=True) == pytest.approx(10)


def test_weighted_median_uses_time_not_samples():
    # many samples at a short spike must not move the level
    time = [0.0, 1e-9] + [1.001e-9 + i * 1e-12 for i in range(100)] + [1.2e-9, 100e-9]
    signal = [1.0, 1.0] + [50.0] * 100 + [1.0, 1.0]
    assert model_bench.weighted_median(time, signal, 0, 100e-9) == pytest.approx(1.0)
    assert model_bench.weighted_median(time, [-v for v in signal], 0, 100e-9) == pytest.approx(-1.0)


def test_code_sources_held_and_stepped():
    held = model_bench.code_sources(13, 1.8)
    assert "VT0 t0_drive 0 1.8" in held and "VT1 t1_drive 0 0.0" in held and "VT3 t3_drive 0 1.8" in held
    stepped = model_bench.code_sources(0, 1.8, (2e-6, 1e-6)).splitlines()
    bit0 = next(line for line in stepped if line.startswith("VT0"))
    words = bit0[bit0.index("(") + 1:-1].split()
    pairs = [(float(words[i]), float(words[i + 1])) for i in range(0, len(words), 2)]
    # bit 0 rises at code 1 and falls at code 2
    def has(t, v):
        return any(math.isclose(a, t, rel_tol=1e-6) and b == v for a, b in pairs)
    assert has(3e-6, 0.0) and has(3e-6 + 1e-9, 1.8)
    assert has(4e-6, 1.8) and has(4e-6 + 1e-9, 0.0)
