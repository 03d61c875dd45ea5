# ----------------------------------------------------------------------
# shrydo_model.py   losses of the doubler and the calibrated clock
# ----------------------------------------------------------------------

import cmath
import math
import numbers
from collections.abc import Iterable, Mapping
from dataclasses import dataclass, fields, replace
from typing import NamedTuple

# calibration logic (rtl/shrydo_cal.sv)
WINDOW_PERIODS   = 12
REFERENCE_PERIOD = 400e-9
TARGET_COUNT     = 48
SEARCH_WINDOWS   = 5
TRACK_WINDOWS    = 4
TRACK_LOW        = 188
TRACK_HIGH       = 196
FAST_LOW         = 45
FAST_HIGH        = 51
CODES            = 32
TARGET_FREQUENCY = 10e6

# transfer counted as done after this many time constants
TRANSFER_TAUS    = 3


# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

@dataclass
class Pump:
    vin: float = None           # V
    frequency: float = None     # Hz, pump clock
    c_fly: float = None         # F, between TOP and BOT, measured
    c_out: float = None         # F, COUT plus the load capacitor
    c_top: float = None         # F, TOP to all but BOT
    c_bot: float = None         # F, BOT to VSS
    r_phase1: float = None      # ohm, MBN + MTN at their drive
    r_phase2: float = None      # ohm, MBP (with MBS beside it) + MTP at their drive
    t_phase1: float = None      # s, time in which both phase-1 switches conduct
    t_phase2: float = None      # s, time in which both phase-2 switches conduct
    r_load: float = None        # ohm
    i_vhigh: float = None       # A, average from VOUT through VHIGH
    q_vhigh_edge: float = None  # C, part of that charge drawn at the clock edges each cycle (the rest is steady)
    i_start_vout: float = None  # A, start-up block from VOUT
    i_vin_direct: float = None  # A, from VIN directly: gate drives, VCO, phase generator, start-up block, logic

    def __post_init__(self):
        check_pump(self)


POSITIVE = ("vin", "frequency", "c_fly", "c_out", "c_top", "c_bot", "r_phase1", "r_phase2",
            "t_phase1", "t_phase2", "r_load")
NOT_NEGATIVE = ("i_vhigh", "q_vhigh_edge", "i_start_vout", "i_vin_direct")


def _number(name, value):
    if value is None:
        raise ValueError(f"missing parameter {name}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value!r}")
    return float(value)


def check_pump(p):
    """Raise ValueError unless every parameter of p is present and in range."""
    values = {field.name: _number(field.name, getattr(p, field.name)) for field in fields(Pump)}
    for name in POSITIVE:
        if values[name] <= 0:
            raise ValueError(f"{name} must be above zero, not {values[name]!r}")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ValueError(f"{name} must not be negative, not {values[name]!r}")

    period = 1 / values["frequency"]
    for name in ("t_phase1", "t_phase2"):
        if values[name] > period / 2:
            raise ValueError(f"{name} of {values[name]:.4g} s is longer than half the period {period:.4g} s")
    if values["q_vhigh_edge"] * values["frequency"] > values["i_vhigh"] * (1 + 1e-12):
        raise ValueError("q_vhigh_edge times frequency exceeds i_vhigh")


def as_pump(p):
    """A checked Pump from a Pump or from a mapping of its parameters."""
    if isinstance(p, Mapping):
        unknown = sorted(set(p) - {field.name for field in fields(Pump)})
        if unknown:
            raise ValueError(f"unknown parameters {', '.join(map(str, unknown))}")
        return Pump(**p)
    if not isinstance(p, Pump):
        raise ValueError(f"expected Pump parameters, not {type(p).__name__}")
    check_pump(p)
    return p


def _numbers(name, values):
    if isinstance(values, (str, bytes, Mapping)) or not isinstance(values, Iterable):
        raise ValueError(f"{name} must be a sequence of numbers, not {values!r}")
    return [_number(f"{name}[{index}]", value) for index, value in enumerate(values)]


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be above zero, not {value!r}")
    return value


# ----------------------------------------------------------------------
# Output resistance
# ----------------------------------------------------------------------

class Resistance(NamedTuple):
    total: float       # ohm, exact steady state of the switched RC
    slow: float        # ohm, R_SSL
    fast: float        # ohm, R_FSL
    quadrature: float  # ohm, for comparison only


def _time_constants(p):
    c_series = p.c_fly * p.c_out / (p.c_fly + p.c_out)
    return p.r_phase1 * p.c_fly, p.r_phase2 * c_series


def output_resistance(p):
    """Output resistance seen at the end of phase 2, in ohm.

    The on-resistance loss of a x2 generator follows from the charge and
    discharge of its capacitors through the switches ("A Switched Approach
    for a Voltage Generator", section 2.1). The slow- and fast-switching
    limits and their quadrature sum are those of "Analysis and Optimization
    of Switched-Capacitor DC-DC Converters".

    The total is the exact steady state with a steady output current I
    and a charge q = I T per cycle. With a = VIN - v at the end of phase 2,
    b = VIN - v at the end of phase 1 (v across CFLY), the deficit
    dV = 2 VIN - V_end and c_s = c_fly c_out / (c_fly + c_out):

        phase 1   b = a e1                   q = c_fly (a - b)
        phase 2   d = VIN + v - VOUT  relaxes with tau2 toward  d_inf = tau2 I / c_out
                  q = c_s (1 - e2) (d_0 - d_inf) + c_s I t2 / c_out
                  d_0 = dV - b + I (T - t2) / c_out
        so        dV / (q f) = (1 - e1 e2) / ((1 - e1) (1 - e2)) / (c_fly f)
                             + ((1 - D2) e2 / (1 - e2) + tau2 f) / (c_out f)

    It tends to R_SSL for complete transfers and to R_FSL for short phases.
    """
    p = as_pump(p)
    period = 1 / p.frequency
    tau1, tau2 = _time_constants(p)
    # -expm1 keeps 1 - e exact for phases far shorter than tau
    one_less_e1 = -math.expm1(-p.t_phase1 / tau1)
    one_less_e2 = -math.expm1(-p.t_phase2 / tau2)
    e1, e2 = 1 - one_less_e1, 1 - one_less_e2
    duty1 = p.t_phase1 / period
    duty2 = p.t_phase2 / period

    slow = 1 / (p.c_fly * p.frequency)
    fast = p.r_phase1 / duty1 + p.r_phase2 / duty2
    quadrature = math.hypot(slow, fast)

    flying = (1 - e1 * e2) / (one_less_e1 * one_less_e2) * slow
    output = ((1 - duty2) * e2 / one_less_e2 + tau2 * p.frequency) / (p.c_out * p.frequency)
    return Resistance(flying + output, slow, fast, quadrature)


# ----------------------------------------------------------------------
# Output voltage
# ----------------------------------------------------------------------

class Output(NamedTuple):
    vout_average: float   # V
    vout_end: float       # V, at the end of phase 2
    i_pump: float         # A, load, VHIGH and start-up block
    i_load: float         # A
    v_open: float         # V, with no current drawn
    sawtooth_mean: float  # V, cycle average less vout_end
    t_transfer: float     # s
    resistance: Resistance


def _transfer_time(p):
    return min(p.t_phase2, TRANSFER_TAUS * _time_constants(p)[1])


def _sawtooth_mean(p, i_steady, q_edge):
    """Cycle average of VOUT less its value at the end of phase 2.

    The edge charge is drawn as one step when phase 2 ends. C_O alone
    then carries the load until phase 2 starts, and in phase 2 the
    transfer rises as an exponential step with tau2 on a decline of
    slope i_steady / (c_out + c_fly).
    """
    period = 1 / p.frequency
    t_off = period - p.t_phase2
    t_on = p.t_phase2
    tau2 = _time_constants(p)[1]
    alone = (q_edge + i_steady * t_off) / p.c_out
    together = i_steady * t_on / (p.c_out + p.c_fly)

    # area of each part against vout_end
    area_off = -t_off * (q_edge + i_steady * t_off / 2) / p.c_out
    rise = (alone + together) / -math.expm1(-t_on / tau2)
    area_on = -alone * t_on - together * t_on / 2 + rise * (t_on + tau2 * math.expm1(-t_on / tau2))
    return (area_off + area_on) / period


def output_voltage(p):
    """Average and end-of-phase-2 output with the resistive load, in V.

    V_end = VIN (1 + c_fly / (c_fly + c_top)) - I_PUMP R_OUT, with
    I_PUMP = VOUT / r_load + i_vhigh + i_start_vout. The average adds the
    sawtooth mean S, which is linear in the steady current and the edge
    charge, S = s_i (I_PUMP - q_e f) + s_q q_e, so

        VOUT (1 + (R_OUT - s_i) / r_load)
            = V_open - (i_vhigh + i_start_vout) (R_OUT - s_i) + q_e (s_q - s_i f)

    R_OUT takes the edge charge as steady current. Drawn at the edge it
    moves V_end by q_e (D2 e2 / (1 - e2) - tau2 f) / c_out, which is well
    below a millivolt for complete transfers.
    """
    p = as_pump(p)
    resistance = output_resistance(p)
    v_open = p.vin * (1 + p.c_fly / (p.c_fly + p.c_top))
    i_other = p.i_vhigh + p.i_start_vout
    q_edge = p.q_vhigh_edge

    # sawtooth per ampere and per coulomb
    per_ampere = _sawtooth_mean(p, 1.0, 0.0)
    per_coulomb = _sawtooth_mean(p, 0.0, 1.0)

    r_effective = resistance.total - per_ampere
    vout = ((v_open - i_other * r_effective + q_edge * (per_coulomb - per_ampere * p.frequency))
            / (1 + r_effective / p.r_load))

    i_load = vout / p.r_load
    i_pump = i_load + i_other
    vout_end = v_open - i_pump * resistance.total
    sawtooth = _sawtooth_mean(p, i_pump - q_edge * p.frequency, q_edge)
    return Output(vout, vout_end, i_pump, i_load, v_open, sawtooth, _transfer_time(p), resistance)


# ----------------------------------------------------------------------
# Ripple and efficiency
# ----------------------------------------------------------------------

def ripple(p, vout):
    """Peak-to-peak output ripple in V at the average output vout."""
    p = as_pump(p)
    vout = _positive("vout", vout)
    period = 1 / p.frequency
    i_pump = vout / p.r_load + p.i_vhigh + p.i_start_vout
    i_steady = i_pump - p.q_vhigh_edge * p.frequency
    t_transfer = _transfer_time(p)
    return ((i_steady * (period - p.t_phase2) + p.q_vhigh_edge) / p.c_out
            + i_steady * (p.t_phase2 - t_transfer) / (p.c_out + p.c_fly))


class Losses(NamedTuple):
    load: float          # W, delivered
    conduction: float    # W, (2 VIN - VOUT) I_PUMP, in R_OUT and the top-plate divider
    top_plate: float     # W
    bottom_plate: float  # W
    vhigh: float         # W
    start_vout: float    # W
    direct_vin: float    # W


class Efficiency(NamedTuple):
    efficiency: float  # output over input power
    i_vin: float       # A
    p_in: float        # W
    losses: Losses     # adds up to p_in


def efficiency(p, vout):
    """Power efficiency and supply current at the average output vout.

    Efficiency is output over input power ("Capacitors DC-DC Converters
    for RF Implementation", section 2.1). Every coulomb that the pump
    delivers takes two from VIN, so

        I_VIN = 2 (I_PUMP + c_top (VOUT - VIN) f) + c_bot VIN f + i_vin_direct
    """
    p = as_pump(p)
    vout = _positive("vout", vout)
    i_load = vout / p.r_load
    i_pump = i_load + p.i_vhigh + p.i_start_vout
    i_top = p.c_top * (vout - p.vin) * p.frequency
    i_bottom = p.c_bot * p.vin * p.frequency
    i_vin = 2 * (i_pump + i_top) + i_bottom + p.i_vin_direct
    p_in = p.vin * i_vin

    losses = Losses(
        load=vout * i_load,
        conduction=(2 * p.vin - vout) * i_pump,
        top_plate=2 * p.vin * i_top,
        bottom_plate=p.vin * i_bottom,
        vhigh=vout * p.i_vhigh,
        start_vout=vout * p.i_start_vout,
        direct_vin=p.vin * p.i_vin_direct,
    )
    return Efficiency(vout * vout / p.r_load / p_in, i_vin, p_in, losses)


# ----------------------------------------------------------------------
# Calibrated clock
# ----------------------------------------------------------------------

def check_table(frequencies):
    """The VCO's frequency at codes 0 to 31 as a list of floats, in Hz."""
    table = _numbers("frequencies", frequencies)
    if len(table) != CODES:
        raise ValueError(f"frequencies holds {len(table)} numbers, not {CODES}")
    for code, value in enumerate(table):
        if value <= 0:
            raise ValueError(f"frequencies[{code}] must be above zero, not {value!r}")
    return table


def _code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise ValueError(f"code must be a whole number from 0 to {CODES - 1}, not {code!r}")
    return code


def window_counts(f, periods=WINDOW_PERIODS, reference=REFERENCE_PERIOD):
    """The two counts a window of periods x reference can read at f."""
    f = _positive("f", f)
    reference = _positive("reference", reference)
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a whole number above zero, not {periods!r}")

    # A product within 1e-9 of a whole count is taken as whole, because
    # a table built on the count boundaries would otherwise land on
    # either side of them by rounding.
    edges = f * periods * reference
    whole = round(edges)
    low = whole if abs(edges - whole) < 1e-9 else math.floor(edges)
    return low, low + 1


def _rounded_count(f, rounding):
    if rounding == "low":
        return window_counts(f)[0]
    if rounding == "high":
        return window_counts(f)[1]
    if callable(rounding):
        count = rounding(f)
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise ValueError(f"rounding gave {count!r} for {f:.6g} Hz, not a count")
        return count
    raise ValueError(f"rounding must be 'low', 'high' or a callable, not {rounding!r}")


class Search(NamedTuple):
    code: int
    frequency: float  # Hz
    windows: list     # (code under test, count) of each window


def _search_step(code, trial, count):
    if count > TARGET_COUNT:
        code &= ~trial
    return code | (trial >> 1), trial >> 1


def search(frequencies, rounding):
    """Final code of the five-window binary search."""
    table = check_table(frequencies)
    code, trial = 0b10000, 0b10000
    windows = []
    for _ in range(SEARCH_WINDOWS):
        count = _rounded_count(table[code], rounding)
        windows.append((code, count))
        code, trial = _search_step(code, trial, count)
    return Search(code, table[code], windows)


class CalibratedRange(NamedTuple):
    codes: list        # every final code that some rounding reaches
    frequencies: list  # Hz
    worst_error: float # largest |f / 10 MHz - 1|


def _error(f):
    return abs(f / TARGET_FREQUENCY - 1)


def calibrated_range(frequencies):
    """Every final code that a mix of roundings can reach."""
    table = check_table(frequencies)
    finals = set()

    def walk(code, trial, window):
        if window == SEARCH_WINDOWS:
            finals.add(code)
            return
        for count in set(window_counts(table[code])):
            walk(*_search_step(code, trial, count), window + 1)

    walk(0b10000, 0b10000, 0)
    codes = sorted(finals)
    return CalibratedRange(codes, [table[code] for code in codes], max(_error(table[code]) for code in codes))


class Tracking(NamedTuple):
    codes: list        # codes at which tracking stays
    frequencies: list  # Hz
    worst_error: float # largest |f / 10 MHz - 1|
    hunting: bool      # True when some of those codes never hold
    certain: tuple     # Hz, range in which a code always holds
    possible: tuple    # Hz, range in which a code can hold


def _tracking_moves(f):
    """Code steps that tracking can take at f (+1, -1, and 0 to hold)."""
    windows = window_counts(f)
    sums = window_counts(f, WINDOW_PERIODS * TRACK_WINDOWS)
    moves = set()
    if min(windows) < FAST_LOW:
        moves.add(+1)
    if max(windows) > FAST_HIGH:
        moves.add(-1)
    if any(FAST_LOW <= count <= FAST_HIGH for count in windows):
        for total in sums:
            if total < TRACK_LOW:
                moves.add(+1)
            elif total > TRACK_HIGH:
                moves.add(-1)
            else:
                moves.add(0)
    return moves


def tracking_band(frequencies, code):
    """Codes at which tracking comes to rest after the search ends at code.

    A code holds where the four-window sum, floor(f 4 W) or one more, can
    lie in 188 to 196 with no window outside 45 to 51. The codes returned
    are those reached from code that tracking never leaves for good, so a
    table whose step is wider than the band gives two codes and hunting.
    """
    table = check_table(frequencies)
    code = _code(code)
    span = WINDOW_PERIODS * TRACK_WINDOWS * REFERENCE_PERIOD

    successors = []
    for index, f in enumerate(table):
        moves = _tracking_moves(f)
        successors.append({min(max(index + move, 0), CODES - 1) for move in moves})

    def reach(start):
        seen, queue = {start}, [start]
        while queue:
            for following in successors[queue.pop()]:
                if following not in seen:
                    seen.add(following)
                    queue.append(following)
        return seen

    reachable = {index: reach(index) for index in range(CODES)}
    codes = sorted(index for index in reachable[code]
                   if all(index in reachable[other] for other in reachable[index]))
    hunting = any(index not in successors[index] for index in codes)
    return Tracking(codes, [table[index] for index in codes], max(_error(table[index]) for index in codes),
                    hunting, (TRACK_LOW / span, TRACK_HIGH / span),
                    ((TRACK_LOW - 1) / span, (TRACK_HIGH + 1) / span))


class Dnl(NamedTuple):
    steps: list   # LSB, step from code c to c + 1 against the mean step, minus one
    worst: float  # LSB, largest magnitude
    code: int     # lower code of that step


def dnl_lsb(frequencies):
    """Differential nonlinearity of the VCO's codes in LSB."""
    table = check_table(frequencies)
    mean_step = (table[-1] - table[0]) / (CODES - 1)
    if mean_step == 0:
        raise ValueError("frequencies at codes 0 and 31 are equal, so the mean step is zero")
    steps = [(table[code + 1] - table[code]) / mean_step - 1 for code in range(CODES - 1)]
    worst_code = max(range(CODES - 1), key=lambda code: abs(steps[code]))
    return Dnl(steps, abs(steps[worst_code]), worst_code)


# ----------------------------------------------------------------------
# Ripple waveform and spectrum
# ----------------------------------------------------------------------

class Waveform(NamedTuple):
    values: list        # V
    sample_time: float  # s


def _at_frequency(p, f):
    """p clocked at f, with each phase moved by half the change of period."""
    shift = (1 / f - 1 / p.frequency) / 2
    return replace(p, frequency=f, t_phase1=p.t_phase1 + shift, t_phase2=p.t_phase2 + shift)


def ripple_waveform(p, vout, codes_frequencies, cycles, samples_per_cycle=20, sample_time=None):
    """VOUT sampled evenly over many cycles.

    codes_frequencies gives the clock frequency of each cycle's code, in
    turn and repeated when shorter than cycles. Each cycle has the shape
    of output_voltage and ripple, with its own period. The level at the
    end of phase 2 follows a change of frequency with the time constant
    R_OUT c_out, so that a tracking step moves it as well. The default
    sample time is the mean period over samples_per_cycle.
    """
    p = as_pump(p)
    vout = _positive("vout", vout)
    clock = [_positive(f"codes_frequencies[{index}]", f)
             for index, f in enumerate(_numbers("codes_frequencies", codes_frequencies))]
    if not clock:
        raise ValueError("codes_frequencies is empty")
    for name, value in (("cycles", cycles), ("samples_per_cycle", samples_per_cycle)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name} must be a whole number above zero, not {value!r}")
    if sample_time is None:
        sample_time = sum(1 / f for f in clock) / len(clock) / samples_per_cycle
    sample_time = _positive("sample_time", sample_time)

    # shape of each clock frequency
    i_pump = vout / p.r_load + p.i_vhigh + p.i_start_vout
    i_steady = i_pump - p.q_vhigh_edge * p.frequency
    v_open = p.vin * (1 + p.c_fly / (p.c_fly + p.c_top))
    shapes = {}
    for f in set(clock):
        clocked = _at_frequency(p, f)
        check_pump(clocked)
        resistance = output_resistance(clocked).total
        tau2 = _time_constants(clocked)[1]
        shapes[f] = (1 / f, clocked.t_phase2, tau2, v_open - i_pump * resistance,
                     math.exp(-1 / (f * resistance * p.c_out)))

    # cycles from the end of one phase 2 to the next
    values = []
    start = 0.0
    level = shapes[clock[0]][3]
    drop_edge = p.q_vhigh_edge / p.c_out
    slope_alone = i_steady / p.c_out
    slope_together = i_steady / (p.c_out + p.c_fly)
    for cycle in range(cycles):
        period, t_on, tau2, target, settle = shapes[clock[cycle % len(clock)]]
        t_off = period - t_on
        end_level = target + (level - target) * settle
        bottom = level - drop_edge - slope_alone * t_off
        rise = (end_level - bottom + slope_together * t_on) / -math.expm1(-t_on / tau2)

        # A sample within a millionth of a sample time of the cycle's end
        # goes to the next cycle, because the summed periods carry rounding.
        sample = len(values)
        while sample * sample_time < start + period - 1e-6 * sample_time:
            t = sample * sample_time - start
            if t < t_off:
                values.append(level - drop_edge - slope_alone * t)
            else:
                t -= t_off
                values.append(bottom - rise * math.expm1(-t / tau2) - slope_together * t)
            sample += 1
        start += period
        level = end_level
    return Waveform(values, sample_time)


class Spectrum(NamedTuple):
    frequencies: list  # Hz
    amplitudes: list   # V, peak of each sine


_twiddles = {}


def _fft(values):
    size = len(values)
    if size == 1:
        return [complex(values[0])]
    even = _fft(values[0::2])
    odd = _fft(values[1::2])
    if size not in _twiddles:
        _twiddles[size] = [cmath.exp(-2j * math.pi * k / size) for k in range(size // 2)]
    turned = [w * o for w, o in zip(_twiddles[size], odd)]
    return [e + t for e, t in zip(even, turned)] + [e - t for e, t in zip(even, turned)]


def spectrum(waveform, sample_time):
    """Single-sided amplitude spectrum of a Hann-windowed record.

    The record is padded with zeros to a power of two for a radix-2 FFT
    in plain Python, which takes about 2 s for 20,000 cycles at 20
    samples each. Amplitudes are scaled by the window's sum, so a sine on
    a bin reads its own peak, and bin 0 holds the mean.
    """
    values = _numbers("waveform", waveform)
    if len(values) < 2:
        raise ValueError("waveform must hold at least two samples")
    sample_time = _positive("sample_time", sample_time)

    # The mean is taken out before the window and given as bin 0, so that
    # the window's main lobe does not bury the lowest tracking tones.
    count = len(values)
    mean = sum(values) / count
    window = [0.5 - 0.5 * math.cos(2 * math.pi * index / count) for index in range(count)]
    size = 1 << (count - 1).bit_length()
    record = [(value - mean) * weight for value, weight in zip(values, window)] + [0.0] * (size - count)
    bins = _fft(record)[: size // 2 + 1]

    scale = 2 / sum(window)
    amplitudes = [abs(value) * scale for value in bins]
    amplitudes[0] = abs(mean)
    amplitudes[-1] /= 2
    return Spectrum([index / (size * sample_time) for index in range(len(bins))], amplitudes)
