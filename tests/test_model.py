# ----------------------------------------------------------------------
# test_model.py   known answers of the loss and clock model
# ----------------------------------------------------------------------

import dataclasses
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import shrydo_model as model  # noqa: E402

VIN = 1.8
R_LOAD = 1.85 * VIN / 200e-6


def pump(**changes):
    values = dict(vin=VIN, frequency=10e6, c_fly=151e-12, c_out=819e-12, c_top=1e-18, c_bot=1e-18,
                  r_phase1=40.0, r_phase2=30.0, t_phase1=44e-9, t_phase2=44e-9, r_load=R_LOAD,
                  i_vhigh=0.0, q_vhigh_edge=0.0, i_start_vout=0.0, i_vin_direct=0.0)
    values.update(changes)
    return model.Pump(**values)


# ----------------------------------------------------------------------
# Reference steady state
# ----------------------------------------------------------------------

# Each interval is dx/dt = M x + b on x = (v across CFLY, VOUT). With the
# eigenvalues l of M and its projectors P, x(t) = sum e^(l t) P x0 +
# phi(l, t) P b, and its integral is sum phi(l, t) P x0 + psi(l, t) P b.

def phi(rate, t):
    return t if rate == 0 else math.expm1(rate * t) / rate


def psi(rate, t):
    if abs(rate * t) < 1e-6:
        return t * t / 2 + rate * t ** 3 / 6
    return (phi(rate, t) - t) / rate


def projectors(m):
    (a, b), (c, d) = m
    half = (a + d) / 2
    root = math.sqrt(max(half * half - (a * d - b * c), 0.0))
    if root < 1e-12 * abs(half):
        return [(half, [[1.0, 0.0], [0.0, 1.0]])]
    rates = (half + root, half - root)
    pairs = []
    for rate, other in (rates, rates[::-1]):
        k = 1 / (rate - other)
        pairs.append((rate, [[(a - other) * k, b * k], [c * k, (d - other) * k]]))
    return pairs


def apply(m, x):
    return [m[0][0] * x[0] + m[0][1] * x[1], m[1][0] * x[0] + m[1][1] * x[1]]


def interval(m, b, t):
    """End state and integral as affine maps x0 -> A x0 + c."""
    end_a, end_c = [[0.0, 0.0], [0.0, 0.0]], [0.0, 0.0]
    area_a, area_c = [[0.0, 0.0], [0.0, 0.0]], [0.0, 0.0]
    for rate, proj in projectors(m):
        pb = apply(proj, b)
        for row in range(2):
            for col in range(2):
                end_a[row][col] += math.exp(rate * t) * proj[row][col]
                area_a[row][col] += phi(rate, t) * proj[row][col]
            end_c[row] += phi(rate, t) * pb[row]
            area_c[row] += psi(rate, t) * pb[row]
    return (end_a, end_c), (area_a, area_c)


def affine(map_, x):
    a, c = map_
    y = apply(a, x)
    return [y[0] + c[0], y[1] + c[1]]


def reference(p, i_extra=0.0, cycles=6000):
    """VOUT at the end of phase 2 and its cycle average, from the exact
    piecewise solution with a resistive load."""
    period = 1 / p.frequency
    dead = (period - p.t_phase1 - p.t_phase2) / 2
    load = 1 / (p.r_load * p.c_out)
    g1 = 1 / (p.r_phase1 * p.c_fly)
    g2f, g2o = 1 / (p.r_phase2 * p.c_fly), 1 / (p.r_phase2 * p.c_out)
    sink = -i_extra / p.c_out
    intervals = [
        ([[-g1, 0.0], [0.0, -load]], [p.vin * g1, sink], p.t_phase1),
        ([[0.0, 0.0], [0.0, -load]], [0.0, sink], dead),
        ([[-g2f, g2f], [g2o, -g2o - load]], [-p.vin * g2f, p.vin * g2o + sink], p.t_phase2),
        ([[0.0, 0.0], [0.0, -load]], [0.0, sink], dead),
    ]
    maps = [interval(m, b, t) for m, b, t in intervals]

    x = [p.vin, 2 * p.vin]
    for _ in range(cycles):
        for end, _area in maps:
            x = affine(end, x)
    ends = []
    for _ in range(2):
        area = 0.0
        for index, (end, area_map) in enumerate(maps):
            area += affine(area_map, x)[1]
            x = affine(end, x)
            if index == 2:
                ends.append(x[1])
    assert ends[0] == pytest.approx(ends[1], abs=1e-9)
    return ends[1], area / period


OPERATING_POINTS = [
    dict(),
    dict(c_fly=100e-12, c_out=500e-12, r_phase1=300.0, r_phase2=200.0, t_phase1=35e-9, t_phase2=45e-9,
         frequency=9e6, r_load=12e3),
    dict(c_fly=220e-12, c_out=1.2e-9, r_phase1=6.0, r_phase2=9.0, t_phase1=80e-9, t_phase2=60e-9,
         frequency=4e6, vin=1.6, r_load=1.85 * 1.6 / 300e-6),
]


# ----------------------------------------------------------------------
# Output resistance
# ----------------------------------------------------------------------

def test_resistance_slow_limit():
    p = pump(r_phase1=1e-3, r_phase2=1e-3)
    result = model.output_resistance(p)
    assert result.slow == pytest.approx(1 / (151e-12 * 10e6))
    assert result.total == pytest.approx(result.slow, rel=0.01)


def test_resistance_fast_limit():
    p = pump(r_phase1=20e3, r_phase2=30e3, t_phase1=40e-9, t_phase2=30e-9)
    result = model.output_resistance(p)
    assert result.fast == pytest.approx(20e3 / 0.4 + 30e3 / 0.3)
    assert result.total == pytest.approx(result.fast, rel=0.01)
    assert result.quadrature == pytest.approx(math.hypot(result.slow, result.fast))


@pytest.mark.parametrize("changes", OPERATING_POINTS)
def test_resistance_against_reference(changes):
    p = pump(**changes)
    vout_end, mean = reference(p)
    measured = (2 * p.vin - vout_end) / (mean / p.r_load)
    assert model.output_resistance(p).total == pytest.approx(measured, rel=0.01)


def test_resistance_phases_not_interchangeable():
    p = pump(r_phase1=200.0, r_phase2=60.0, t_phase1=30e-9, t_phase2=45e-9)
    swapped = dataclasses.replace(p, r_phase1=60.0, r_phase2=200.0)
    assert model.output_resistance(p).total != pytest.approx(model.output_resistance(swapped).total, rel=0.01)


# ----------------------------------------------------------------------
# Output voltage
# ----------------------------------------------------------------------

def test_output_hand_value():
    # With 1 ohm switches the transfers are complete, so R_OUT = 1 / (c_fly f)
    # + tau2 / c_out, and VOUT falls by G = I 56 ns / c_out before phase 2 and
    # by H = I 44 ns / 970 pF after its step, so the mean lies 0.56 G / 2 -
    # 0.44 H / 2 below V_end.
    p = pump(r_phase1=1.0, r_phase2=1.0, r_load=10e3)
    c_series = 151e-12 * 819e-12 / 970e-12
    r_out = 1 / (151e-12 * 10e6) + c_series / 819e-12
    sawtooth = 0.56 * 56e-9 / (2 * 819e-12) - 0.44 * 44e-9 / (2 * 970e-12)
    vout = 2 * VIN / (1 + (r_out + sawtooth) / 10e3)
    result = model.output_voltage(p)
    assert result.resistance.total == pytest.approx(r_out, rel=1e-6)
    assert result.vout_average == pytest.approx(vout, abs=0.1e-3)
    assert result.vout_average == pytest.approx(3.3735, abs=0.2e-3)
    assert result.vout_end == pytest.approx(2 * VIN - result.vout_average / 10e3 * r_out, rel=1e-7)
    assert result.vout_average == pytest.approx(result.vout_end + result.sawtooth_mean, rel=1e-12)
    assert result.i_pump == pytest.approx(result.vout_average / 10e3)


def test_output_top_plate_share():
    p = pump(c_top=1.51e-12, i_vhigh=20e-6, i_start_vout=5e-6)
    result = model.output_voltage(p)
    assert result.v_open == pytest.approx(2 * VIN - VIN / 101, rel=1e-12)
    assert result.vout_end == pytest.approx(2 * VIN - VIN / 101 - result.i_pump * result.resistance.total)
    assert result.i_pump == pytest.approx(result.vout_average / R_LOAD + 25e-6)


@pytest.mark.parametrize("changes", OPERATING_POINTS)
def test_output_sawtooth_against_reference(changes):
    p = pump(**changes)
    vout_end, mean = reference(p)
    result = model.output_voltage(p)
    assert result.sawtooth_mean < -1e-3
    assert result.sawtooth_mean == pytest.approx(mean - vout_end, abs=0.5e-3)
    assert result.vout_average == pytest.approx(mean, rel=0.01 * (2 * p.vin - mean) / mean)


def test_output_overhead_current_against_reference():
    p = pump(i_vhigh=30e-6, i_start_vout=5e-6)
    vout_end, mean = reference(p, i_extra=35e-6)
    result = model.output_voltage(p)
    assert result.vout_end == pytest.approx(vout_end, abs=1e-3)
    assert result.vout_average == pytest.approx(mean, abs=1e-3)


# ----------------------------------------------------------------------
# Ripple
# ----------------------------------------------------------------------

def test_ripple_hand_value():
    # tau2 = 30 x 127.5 pF, so the transfer takes 11.47 ns of the 44 ns
    p = pump()
    current = 3.5 / R_LOAD
    c_series = 151e-12 * 819e-12 / 970e-12
    transfer = 3 * 30 * c_series
    expected = current * 56e-9 / 819e-12 + current * (44e-9 - transfer) / 970e-12
    assert model.ripple(p, 3.5) == pytest.approx(expected, rel=1e-9)
    assert model.ripple(p, 3.5) == pytest.approx(0.02142, abs=1e-5)


def test_ripple_partial_transfer():
    # tau2 = 100 x 127.5 pF; the transfer takes 38.2 ns of phase 2 here,
    # and all of phase 2 with 200 ohm
    p = pump(r_phase2=100.0, t_phase1=30e-9, t_phase2=45e-9)
    current = 3.3 / R_LOAD
    c_series = 151e-12 * 819e-12 / 970e-12
    expected = current * 55e-9 / 819e-12 + current * (45e-9 - 300 * c_series) / 970e-12
    assert model.ripple(p, 3.3) == pytest.approx(expected, rel=1e-9)
    slower = dataclasses.replace(p, r_phase2=200.0)
    assert model.ripple(slower, 3.3) == pytest.approx(current * 55e-9 / 819e-12, rel=1e-9)


def test_ripple_edge_charge():
    steady = pump(i_vhigh=20e-6, q_vhigh_edge=0.0)
    edged = pump(i_vhigh=20e-6, q_vhigh_edge=1.5e-12)
    c_series = 151e-12 * 819e-12 / 970e-12
    after_transfer = 44e-9 - 3 * 30 * c_series
    # the edge charge leaves the steady current and lands on C_O alone
    moved = 1.5e-12 / 819e-12 - 1.5e-12 * 10e6 * (56e-9 / 819e-12 + after_transfer / 970e-12)
    assert model.ripple(edged, 3.5) - model.ripple(steady, 3.5) == pytest.approx(moved, rel=1e-9)
    assert moved > 0


# ----------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------

def test_efficiency_hand_value():
    p = pump(c_top=0.15e-12, c_bot=1.135e-12, i_vhigh=20e-6, i_start_vout=5e-6, i_vin_direct=40e-6)
    vout = 3.45
    i_pump = vout / R_LOAD + 25e-6
    i_vin = 2 * (i_pump + 0.15e-12 * 1.65 * 10e6) + 1.135e-12 * 1.8 * 10e6 + 40e-6
    result = model.efficiency(p, vout)
    assert result.i_vin == pytest.approx(i_vin, rel=1e-12)
    assert result.efficiency == pytest.approx(vout ** 2 / R_LOAD / (1.8 * i_vin), rel=1e-12)
    assert result.efficiency == pytest.approx(0.7496, abs=1e-4)


def test_efficiency_losses_add_up():
    p = pump(c_top=0.15e-12, c_bot=1.135e-12, i_vhigh=20e-6, i_start_vout=5e-6, i_vin_direct=40e-6)
    result = model.efficiency(p, 3.45)
    assert sum(result.losses) == pytest.approx(result.p_in, rel=1e-12)
    assert result.losses.load == pytest.approx(3.45 ** 2 / R_LOAD)
    assert result.losses.bottom_plate == pytest.approx(1.135e-12 * 1.8 ** 2 * 10e6)
    assert result.losses.conduction == pytest.approx((3.6 - 3.45) * (3.45 / R_LOAD + 25e-6))
    assert all(loss > 0 for loss in result.losses)


# ----------------------------------------------------------------------
# Calibrated clock
# ----------------------------------------------------------------------

def linear_table(start=8e6, step=0.15e6):
    return [start + step * code for code in range(32)]


def test_window_counts():
    assert model.window_counts(10.1e6) == (48, 49)
    assert model.window_counts(10e6) == (48, 49)
    assert model.window_counts(10e6, periods=48) == (192, 193)


def test_search_linear_table_both_roundings():
    # code 14 (10.1 MHz) reads 48 or 49, which splits the two searches
    table = linear_table()
    low = model.search(table, "low")
    high = model.search(table, "high")
    assert [code for code, _ in low.windows] == [16, 8, 12, 14, 15]
    assert [count for _, count in low.windows] == [49, 44, 47, 48, 49]
    assert low.code == 14
    assert [code for code, _ in high.windows] == [16, 8, 12, 14, 13]
    assert high.code == 13
    assert high.frequency == pytest.approx(9.95e6)


def test_search_forced_counts():
    table = linear_table()
    assert model.search(table, lambda f: 60).code == 0
    assert model.search(table, lambda f: 10).code == 31
    assert model.search(table, lambda f: 48).code == 31
    assert model.search(table, lambda f: 49).code == 0


def test_calibrated_range_on_a_count_boundary():
    # code 16 runs at exactly 10 MHz, 48 counts, and every other code is
    # at least 1.2 counts from the boundary
    table = [10e6 + 0.25e6 * (code - 16) for code in range(32)]
    result = model.calibrated_range(table)
    assert result.codes == [15, 16]
    assert result.frequencies == pytest.approx([9.75e6, 10e6])
    assert result.worst_error == pytest.approx(0.025)


def test_calibrated_range_linear_table():
    result = model.calibrated_range(linear_table())
    assert result.codes == [13, 14]
    assert result.worst_error == pytest.approx(0.01)


def test_tracking_rests_in_band():
    # sums of 199 or 200 at code 16 and 196 or 197 at code 15 step down
    # to code 14, which reads 193 or 194 and holds
    result = model.tracking_band(linear_table(), 16)
    assert result.codes == [14]
    assert not result.hunting
    assert result.worst_error == pytest.approx(0.01)
    assert model.tracking_band(linear_table(), 13).codes == [13]
    assert model.tracking_band(linear_table(), 0).codes == [12]
    assert model.tracking_band(linear_table(), 24).codes == [14]
    assert result.certain == pytest.approx((188 / 19.2e-6, 196 / 19.2e-6))
    assert result.possible == pytest.approx((187 / 19.2e-6, 197 / 19.2e-6))


def test_tracking_hunts_across_a_wide_step():
    # codes 15 and 16 sit below and above the band, so tracking hunts
    table = [9.0e6 + 0.05e6 * code for code in range(16)] + [10.4e6 + 0.05e6 * code for code in range(16)]
    result = model.tracking_band(table, 0)
    assert result.codes == [15, 16]
    assert result.hunting
    assert result.worst_error == pytest.approx(0.04)


def test_dnl_linear_table():
    result = model.dnl_lsb(linear_table())
    assert result.worst == pytest.approx(0.0, abs=1e-9)
    assert len(result.steps) == 31


def test_dnl_missing_step():
    table = linear_table()
    table = table[:8] + [f - 0.15e6 for f in table[8:]]
    result = model.dnl_lsb(table)
    assert result.steps[7] == pytest.approx(-1.0)
    assert result.code == 7
    assert result.worst == pytest.approx(1.0)
    assert result.steps[6] == pytest.approx(1 / 30)


# ----------------------------------------------------------------------
# Ripple waveform and spectrum
# ----------------------------------------------------------------------

def test_waveform_matches_cycle_shape():
    p = pump(i_vhigh=20e-6, q_vhigh_edge=1e-12)
    output = model.output_voltage(p)
    wave = model.ripple_waveform(p, output.vout_average, [10e6], 100, samples_per_cycle=200)
    last = wave.values[-200:]
    assert sum(last) / 200 == pytest.approx(output.vout_average, abs=0.1e-3)
    assert last[0] == pytest.approx(output.vout_end - 1e-12 / 819e-12, abs=1e-6)
    assert max(last) - min(last) == pytest.approx(model.ripple(p, output.vout_average), rel=0.1)


def test_waveform_follows_a_code_step():
    p = pump()
    vout = model.output_voltage(p).vout_average
    wave = model.ripple_waveform(p, vout, [10e6] * 100 + [10.15e6] * 100, 200, samples_per_cycle=20)
    assert len(wave.values) == pytest.approx(200 * 20, abs=25)
    faster = dataclasses.replace(p, frequency=10.15e6)
    moved = model.output_voltage(faster).vout_end - model.output_voltage(p).vout_end
    assert moved > 0
    assert max(wave.values[-20:]) - max(wave.values[1980:2000]) == pytest.approx(moved, rel=0.2)


def test_spectrum_reads_a_sine():
    # 20 cycles in the record, so the sine falls on bin 20
    sample_time = 5e-9
    tone = 20 / (4096 * sample_time)
    values = [1.0 + 0.02 * math.sin(2 * math.pi * tone * k * sample_time) for k in range(4096)]
    result = model.spectrum(values, sample_time)
    peak = max(range(3, len(result.amplitudes)), key=result.amplitudes.__getitem__)
    assert peak == 20
    assert result.frequencies[peak] == pytest.approx(tone)
    assert result.amplitudes[peak] == pytest.approx(0.02, rel=0.02)
    assert result.amplitudes[0] == pytest.approx(1.0, rel=0.01)


# ----------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------

BAD_PARAMETERS = [
    dict(c_fly=0.0), dict(c_out=-1e-12), dict(c_top=0.0), dict(c_bot=-1e-15), dict(frequency=0.0),
    dict(t_phase1=-1e-9), dict(t_phase2=0.0), dict(t_phase1=51e-9), dict(t_phase2=60e-9),
    dict(vin=float("nan")), dict(r_load=float("inf")), dict(r_phase1="40"), dict(r_phase2=True),
    dict(i_vhigh=-1e-6), dict(i_vhigh=5e-6, q_vhigh_edge=1e-12), dict(c_fly=None),
]


@pytest.mark.parametrize("changes", BAD_PARAMETERS)
def test_bad_parameters_raise(changes):
    with pytest.raises(ValueError):
        pump(**changes)
    good = pump()
    for name, value in changes.items():
        setattr(good, name, value)
    for function in (model.output_resistance, model.output_voltage):
        with pytest.raises(ValueError):
            function(good)
    for function in (model.ripple, model.efficiency):
        with pytest.raises(ValueError):
            function(good, 3.4)


def test_missing_parameter_raises():
    values = dataclasses.asdict(pump())
    del values["c_top"]
    with pytest.raises(ValueError, match="missing parameter c_top"):
        model.Pump(**values)
    with pytest.raises(ValueError, match="missing parameter c_top"):
        model.output_voltage(values)
    with pytest.raises(ValueError, match="unknown"):
        model.output_resistance(dict(values, c_top=1e-13, c_flying=1e-10))
    with pytest.raises(ValueError):
        model.output_resistance("pump")


def test_mapping_accepted():
    assert model.output_voltage(dataclasses.asdict(pump())) == model.output_voltage(pump())


@pytest.mark.parametrize("vout", [0.0, -3.4, float("nan"), None, "3.4"])
def test_bad_vout_raises(vout):
    for function in (model.ripple, model.efficiency):
        with pytest.raises(ValueError):
            function(pump(), vout)
    with pytest.raises(ValueError):
        model.ripple_waveform(pump(), vout, [10e6], 10)


BAD_TABLES = [
    linear_table()[:31], linear_table() + [13e6], linear_table()[:31] + [float("nan")],
    linear_table()[:31] + [0.0], linear_table()[:31] + [-1e6], linear_table()[:31] + ["12e6"],
    "not a table", None, 10e6,
]


@pytest.mark.parametrize("table", BAD_TABLES)
def test_bad_tables_raise(table):
    with pytest.raises(ValueError):
        model.search(table, "low")
    with pytest.raises(ValueError):
        model.calibrated_range(table)
    with pytest.raises(ValueError):
        model.tracking_band(table, 16)
    with pytest.raises(ValueError):
        model.dnl_lsb(table)


def test_bad_clock_inputs_raise():
    table = linear_table()
    for rounding in ("nearest", None, lambda f: 48.5, lambda f: -1):
        with pytest.raises(ValueError):
            model.search(table, rounding)
    for code in (-1, 32, 16.0, True):
        with pytest.raises(ValueError):
            model.tracking_band(table, code)
    for args in ((0.0,), (-10e6,), (10e6, 0), (10e6, 12, 0.0), (float("inf"),)):
        with pytest.raises(ValueError):
            model.window_counts(*args)
    with pytest.raises(ValueError):
        model.dnl_lsb([10e6] * 32)
    for waveform, sample_time in (([1.0], 5e-9), ([1.0, 2.0], 0.0), ([1.0, None], 5e-9)):
        with pytest.raises(ValueError):
            model.spectrum(waveform, sample_time)
    for frequencies, cycles in (([], 10), ([10e6], 0), ([0.0], 10), ([10e6], 2.5)):
        with pytest.raises(ValueError):
            model.ripple_waveform(pump(), 3.4, frequencies, cycles)
