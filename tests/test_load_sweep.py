# ----------------------------------------------------------------------
# test_load_sweep.py   code sequence, decimation and CSV of the sweep
# ----------------------------------------------------------------------

import csv
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import load_sweep      # noqa: E402
import shrydo_model as model   # noqa: E402


# ----------------------------------------------------------------------
# Code sequence
# ----------------------------------------------------------------------

def test_sequence_hunts_between_two_codes():
    sequence = load_sweep.code_sequence([14, 15], True, 14, 10, decision_cycles=3)
    assert sequence == [14, 14, 14, 15, 15, 15, 14, 14, 14, 15]


def test_sequence_turns_at_both_ends():
    sequence = load_sweep.code_sequence([13, 14, 15], True, 15, 9, decision_cycles=2)
    assert sequence == [15, 15, 14, 14, 13, 13, 14, 14, 15]


def test_sequence_holds_a_resting_code():
    assert load_sweep.code_sequence([14], False, 14, 5) == [14] * 5
    assert load_sweep.code_sequence([14, 15], False, 15, 4) == [15] * 4


def test_sequence_default_decision_is_four_windows():
    sequence = load_sweep.code_sequence([20, 21], True, 21, 400)
    assert load_sweep.DECISION_CYCLES == 192
    assert sequence[191] == 21 and sequence[192] == 20 and sequence[384] == 21


@pytest.mark.parametrize("codes, start, cycles", [
    ([], 14, 10),
    ([14, 16], 14, 10),
    ([14, 15], 16, 10),
    ([14, 32], 14, 10),
    ("14", 14, 10),
    ([14, 15], 14, 0),
    ([14, 15], 14.0, 10),
])
def test_sequence_bad_input_raises(codes, start, cycles):
    with pytest.raises(ValueError):
        load_sweep.code_sequence(codes, True, start, cycles)


# ----------------------------------------------------------------------
# Lines and decimation
# ----------------------------------------------------------------------

def test_decimate_keeps_the_peak_of_each_band():
    frequencies = [0, 1, 2, 3, 4, 5, 6, 7, 8]
    amplitudes = [9, 1, 1, 5, 2, 2, 7, 3, 4]
    # bands of a factor of two from 1 Hz: [1, 2), [2, 4), [4, 8]
    rows = load_sweep.decimate(frequencies, amplitudes, top=8, rows=3)
    assert rows == [(1.0, 1.0), (3.0, 5.0), (6.0, 7.0)]


@pytest.mark.parametrize("amplitudes, expected", [([1.0, 3.0], (3.0, 3.0)), ([3.0, 1.0], (2.0, 3.0))])
def test_decimate_picks_the_larger_in_either_order(amplitudes, expected):
    rows = load_sweep.decimate([0, 1, 2, 3], [0.0, 0.5] + amplitudes, top=3, rows=2)
    assert rows[-1] == expected


def test_decimate_limits_rows_and_top():
    frequencies = [index * 100.0 for index in range(200001)]
    amplitudes = [math.sin(index) ** 2 for index in range(200001)]
    rows = load_sweep.decimate(frequencies, amplitudes, top=10e6, rows=2000)
    assert len(rows) <= 2000
    assert rows[0][0] == 100.0 and rows[-1][0] <= 10e6
    assert max(a for _, a in rows) == max(a for f, a in zip(frequencies, amplitudes) if 0 < f <= 10e6)


@pytest.mark.parametrize("frequencies, amplitudes", [
    ([0, 1, 2], [0.0, 1.0]),
    ([0, 1, 2], [0.0, "x", 1.0]),
    ([0, 1, 2], [0.0, float("nan"), 1.0]),
    ([], []),
    ([0.0], [1.0]),
])
def test_decimate_bad_input_raises(frequencies, amplitudes):
    with pytest.raises(ValueError):
        load_sweep.decimate(frequencies, amplitudes, top=10, rows=4)


@pytest.mark.parametrize("amplitudes, expected", [([2.0, 5.0], (20.0, 5.0)), ([5.0, 2.0], (10.0, 5.0))])
def test_largest_line_in_either_order(amplitudes, expected):
    frequencies = [0.0, 10.0, 20.0, 30.0]
    assert load_sweep.largest_line(frequencies, [9.0] + amplitudes + [8.0], 5, 25) == expected


def test_largest_line_needs_a_bin_in_range():
    with pytest.raises(ValueError, match="no line"):
        load_sweep.largest_line([0.0, 10.0], [1.0, 1.0], 20, 30)


def test_largest_line_of_a_model_spectrum():
    # a sine of 2 mV on bin 10 reads its own peak
    sample_time = 1e-8
    tone = 10 / (1024 * sample_time)
    values = [3.4 + 2e-3 * math.sin(2 * math.pi * tone * index * sample_time) for index in range(1024)]
    lines = model.spectrum(values, sample_time)
    frequency, amplitude = load_sweep.largest_line(lines.frequencies, lines.amplitudes, 0.5e6, 1.5e6)
    assert frequency == pytest.approx(tone)
    assert amplitude == pytest.approx(2e-3, rel=0.02)


@pytest.mark.parametrize("errors, expected", [
    ({"0ua": 1.0, "200ua": -4.0}, ("200ua", -4.0)),
    ({"0ua": -4.0, "200ua": 1.0}, ("0ua", -4.0)),
])
def test_worst_error_in_either_order(errors, expected):
    assert load_sweep.worst(errors) == expected


@pytest.mark.parametrize("errors", [{}, {"0ua": None}, {"0ua": "1.0"}, {"0ua": float("inf")}])
def test_worst_bad_input_raises(errors):
    with pytest.raises(ValueError):
        load_sweep.worst(errors)


# ----------------------------------------------------------------------
# CSV
# ----------------------------------------------------------------------

def test_csv_known_answer(tmp_path):
    path = tmp_path / "sweep.csv"
    load_sweep.write_csv(path, ("load_ua", "source", "vout_v"), [(0.0, "model", 3.5884), (200, "transistors", 3.44)])
    with open(path) as stream:
        assert list(csv.reader(stream)) == [["load_ua", "source", "vout_v"], ["0", "model", "3.5884"],
                                            ["200", "transistors", "3.44"]]


@pytest.mark.parametrize("rows", [
    [(0.0, "model")],
    [(0.0, "model", float("nan"))],
    [(0.0, "", 3.5)],
    [(0.0, "model", None)],
    [(True, "model", 3.5)],
])
def test_csv_bad_row_raises(tmp_path, rows):
    with pytest.raises(ValueError):
        load_sweep.write_csv(tmp_path / "bad.csv", ("load_ua", "source", "vout_v"), rows)


# ----------------------------------------------------------------------
# Model at a load
# ----------------------------------------------------------------------

def pump():
    return model.Pump(vin=1.8, frequency=10e6, c_fly=151e-12, c_out=819e-12, c_top=1e-18, c_bot=1e-18,
                      r_phase1=40.0, r_phase2=30.0, t_phase1=44e-9, t_phase2=44e-9, r_load=16650.0,
                      i_vhigh=0.0, q_vhigh_edge=0.0, i_start_vout=0.0, i_vin_direct=0.0)


def test_model_draws_the_asked_current():
    for current in (25e-6, 200e-6, 400e-6):
        point = load_sweep.at_current(pump(), current)
        assert point["i_load"] == pytest.approx(current, rel=1e-6)
        assert point["rload"] * current == pytest.approx(point["vout"], rel=1e-6)


def test_model_at_no_load_is_open():
    point = load_sweep.at_current(pump(), 0.0)
    assert point["rload"] == load_sweep.NO_LOAD
    assert point["vout"] == pytest.approx(2 * 1.8, abs=1e-3)
    assert point["ratio"] == pytest.approx(2.0, abs=1e-3)
