#!/usr/bin/env python3
# ----------------------------------------------------------------------
# load_sweep.py   load regulation and ripple spectrum of the model
# ----------------------------------------------------------------------

import csv
import math
import numbers
import pathlib
import sys
from dataclasses import replace

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import command                  # noqa: E402
import model_bench              # noqa: E402
import shrydo_model as model    # noqa: E402

LOAD_STEP      = 25e-6          # A
LOAD_MAX       = 400e-6         # A
NO_LOAD        = 1e9            # ohm, stands in for an open output
WHOLE_LOADS    = (0.0, 100e-6, 200e-6, 400e-6)
WHOLE_CORNERS  = ("tt", "ff_hot")
RECORD_CORNER  = "tt"

# ripple record
RECORD_CYCLES     = 20000
SAMPLES_PER_CYCLE = 20
DECISION_CYCLES   = model.TRACK_WINDOWS * model.TARGET_COUNT
SPECTRUM_TOP      = 50e6        # Hz
SPECTRUM_ROWS     = 2000
SIDEBAND_TOP      = 1e6         # Hz
# half-width of the search for a clock line, wide enough to take in both
# codes of a hunting pair (one code step is 1.7 to 3 %)
LINE_SPAN         = 0.05

SWEEP_COLUMNS = ("load_ua", "source", "rload_ohm", "i_load_ua", "vout_v", "ratio", "ripple_mv",
                 "efficiency_analog_pct")
SPECTRUM_COLUMNS = ("frequency_hz", "amplitude_v")


# ----------------------------------------------------------------------
# Pure parts
# ----------------------------------------------------------------------

def _whole(name, value, least=0):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ValueError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return value


def code_sequence(codes, hunting, start, cycles, decision_cycles=DECISION_CYCLES):
    """Trim code of every pump cycle as tracking moves it.

    A code that holds is kept for every cycle. Where tracking hunts, the
    code steps by one at each decision, from start toward the far end of
    codes and back, and never leaves codes.
    """
    if isinstance(codes, (str, bytes)) or not codes:
        raise ValueError(f"codes must be a list of trim codes, not {codes!r}")
    codes = sorted({model._code(code) for code in codes})
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes {codes} are not adjacent")
    start = model._code(start)
    if start not in codes:
        raise ValueError(f"start code {start} is not among {codes}")
    _whole("cycles", cycles, 1)
    _whole("decision_cycles", decision_cycles, 1)

    if not hunting or len(codes) == 1:
        return [start] * cycles

    sequence = []
    code = start
    step = 1 if start < codes[-1] else -1
    for cycle in range(cycles):
        if cycle and cycle % decision_cycles == 0:
            if not codes[0] <= code + step <= codes[-1]:
                step = -step
            code += step
        sequence.append(code)
    return sequence


def _pairs(frequencies, amplitudes):
    if isinstance(frequencies, (str, bytes)) or isinstance(amplitudes, (str, bytes)):
        raise ValueError("frequencies and amplitudes must be sequences of numbers")
    frequencies = model._numbers("frequencies", frequencies)
    amplitudes = model._numbers("amplitudes", amplitudes)
    if len(frequencies) != len(amplitudes):
        raise ValueError(f"{len(frequencies)} frequencies against {len(amplitudes)} amplitudes")
    if not frequencies:
        raise ValueError("the spectrum is empty")
    return frequencies, amplitudes


def decimate(frequencies, amplitudes, top=SPECTRUM_TOP, rows=SPECTRUM_ROWS):
    """The largest line of each of rows log-spaced bands up to top.

    Bin 0 (the mean) is left out. A band without a bin gives no row, so
    below a few kilohertz every bin is kept.
    """
    frequencies, amplitudes = _pairs(frequencies, amplitudes)
    top = model._positive("top", top)
    _whole("rows", rows, 1)

    lines = [(f, a) for f, a in zip(frequencies, amplitudes) if 0 < f <= top]
    if not lines:
        raise ValueError(f"no line between 0 and {top:.4g} Hz")
    bottom = min(f for f, _ in lines)
    if bottom == top:
        return lines
    width = math.log(top / bottom) / rows

    bands = {}
    for f, a in lines:
        band = min(int(math.log(f / bottom) / width), rows - 1)
        if band not in bands or a > bands[band][1]:
            bands[band] = (f, a)
    return [bands[band] for band in sorted(bands)]


def largest_line(frequencies, amplitudes, low, high):
    """Frequency and amplitude of the largest line in (low, high]."""
    frequencies, amplitudes = _pairs(frequencies, amplitudes)
    inside = [(a, f) for f, a in zip(frequencies, amplitudes) if low < f <= high]
    if not inside:
        raise ValueError(f"no line between {low:.4g} and {high:.4g} Hz")
    amplitude, frequency = max(inside)
    return frequency, amplitude


def worst(values):
    """The entry of a mapping whose value is largest in magnitude."""
    if not values:
        raise ValueError("nothing to choose from")
    for name, value in values.items():
        model._number(str(name), value)
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


def write_csv(path, columns, rows):
    """A CSV of the named columns, every number finite."""
    if not columns:
        raise ValueError("no columns")
    checked = []
    for number, row in enumerate(rows, 1):
        row = list(row)
        if len(row) != len(columns):
            raise ValueError(f"row {number} holds {len(row)} values for {len(columns)} columns")
        for column, value in zip(columns, row):
            if isinstance(value, str):
                if not value:
                    raise ValueError(f"row {number}: {column} is empty")
            elif isinstance(value, numbers.Real) and not isinstance(value, bool):
                if not math.isfinite(value):
                    raise ValueError(f"row {number}: {column} is {value!r}")
            else:
                raise ValueError(f"row {number}: {column} is {value!r}")
        checked.append([value if isinstance(value, str) else f"{value:.6g}" for value in row])
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(checked)


# ----------------------------------------------------------------------
# Model at one load
# ----------------------------------------------------------------------

def at_resistor(parameters, rload):
    pump = replace(parameters, r_load=rload)
    output = model.output_voltage(pump)
    vout = output.vout_average
    return {"rload": rload, "i_load": output.i_load, "vout": vout, "ratio": vout / pump.vin,
            "ripple": model.ripple(pump, vout), "efficiency": model.efficiency(pump, vout).efficiency}


def at_current(parameters, current):
    """The model with the resistor that draws exactly this current."""
    if current == 0:
        return at_resistor(parameters, NO_LOAD)
    point = at_resistor(parameters, 2 * parameters.vin / current)
    for _ in range(6):
        point = at_resistor(parameters, point["vout"] / current)
    return point


def row(load, source, point):
    return (load * 1e6, source, point["rload"], point["i_load"] * 1e6, point["vout"], point["ratio"],
            point["ripple"] * 1e3, point["efficiency"] * 100)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def sweep(parameters):
    rows = []
    steps = round(LOAD_MAX / LOAD_STEP)
    for step in range(steps + 1):
        load = step * LOAD_STEP
        point = at_current(parameters, load)
        tag = f"sweep_{round(load * 1e6)}ua"
        print_figure(f"{tag}_vout_v", point["vout"])
        print_figure(f"{tag}_ratio", point["ratio"])
        print_figure(f"{tag}_ripple_mv", point["ripple"] * 1e3)
        print_figure(f"{tag}_efficiency_pct", point["efficiency"] * 100)
        rows.append(row(load, "model", point))
    return rows


def whole_points(env, result):
    parameters, vdd = result["parameters"], env["vdd"]
    rows, errors = [], {}
    for load in WHOLE_LOADS:
        rload = 1.85 * vdd / load if load else NO_LOAD
        predicted = at_resistor(parameters, rload)

        # each load runs in a folder of its own, because every run writes whole.sp
        folder = env["dir"] / f"whole_{round(load * 1e6)}ua"
        folder.mkdir(exist_ok=True)
        whole = model_bench.simulate_whole(dict(env, dir=folder), result["code"], predicted["vout"], rload)
        measured = {"rload": rload, "i_load": whole["vout"] / rload, "vout": whole["vout"],
                    "ratio": whole["vout"] / whole["vin"], "ripple": whole["vout_pp"],
                    "efficiency": whole["efficiency"] / 100}

        tag = f"{round(load * 1e6)}ua"
        for source, point in (("model", predicted), ("transistor", measured)):
            print_figure(f"{source}_{tag}_vout_v", point["vout"])
            print_figure(f"{source}_{tag}_ratio", point["ratio"])
            print_figure(f"{source}_{tag}_ripple_mv", point["ripple"] * 1e3)
            print_figure(f"{source}_{tag}_efficiency_pct", point["efficiency"] * 100)
        errors[tag] = (predicted["vout"] - measured["vout"]) * 1e3
        print_figure(f"error_{tag}_mv", abs(errors[tag]))
        print_figure(f"settle_{tag}_mv", abs(whole["vout"] - whole["vout_early"]) * 1e3)
        rows.append(row(load, "model_bench_resistor", predicted))
        rows.append(row(load, "transistors", measured))

    tag, value = worst(errors)
    print_figure("error_worst_mv", abs(value))
    print_figure("error_worst_load_ua", float(tag.removesuffix("ua")))
    return rows


def ripple_record(env, result):
    parameters, frequencies, code = result["parameters"], result["frequencies"], result["code"]
    tracking = model.tracking_band(frequencies, code)
    start = min(tracking.codes, key=lambda candidate: (abs(candidate - code), candidate))
    codes = code_sequence(tracking.codes, tracking.hunting, start, RECORD_CYCLES)
    if tracking.hunting:
        print(f"note: tracking hunts over codes {tracking.codes[0]} to {tracking.codes[-1]}, "
              f"one step every {DECISION_CYCLES} cycles")
    else:
        print(f"note: tracking rests on code {start}, which is held for the whole record")
    print_figure("track_codes", len(tracking.codes))
    print_figure("track_code_low", tracking.codes[0])
    print_figure("track_code_high", tracking.codes[-1])
    print_figure("track_hunting", int(tracking.hunting))

    clock = [frequencies[entry] for entry in codes]
    waveform = model.ripple_waveform(parameters, result["vout"], clock, RECORD_CYCLES, SAMPLES_PER_CYCLE)
    lines = model.spectrum(waveform.values, waveform.sample_time)

    mean_clock = sum(clock) / len(clock)
    pump = largest_line(lines.frequencies, lines.amplitudes,
                        mean_clock * (1 - LINE_SPAN), mean_clock * (1 + LINE_SPAN))
    second = largest_line(lines.frequencies, lines.amplitudes,
                          2 * mean_clock * (1 - LINE_SPAN), 2 * mean_clock * (1 + LINE_SPAN))
    sideband = largest_line(lines.frequencies, lines.amplitudes, 0, SIDEBAND_TOP)

    print_figure("record_cycles", RECORD_CYCLES)
    print_figure("record_resolution_hz", lines.frequencies[1])
    print_figure("record_ripple_mv", (max(waveform.values) - min(waveform.values)) * 1e3)
    print_figure("line_pump_mhz", pump[0] / 1e6)
    print_figure("line_pump_mv", pump[1] * 1e3)
    print_figure("line_second_mhz", second[0] / 1e6)
    print_figure("line_second_mv", second[1] * 1e3)
    print_figure("line_sideband_khz", sideband[0] / 1e3)
    print_figure("line_sideband_mv", sideband[1] * 1e3)
    write_csv(env["dir"] / "ripple_spectrum.csv", SPECTRUM_COLUMNS,
              decimate(lines.frequencies, lines.amplitudes))


def main():
    env = command.environment()
    corner = env["corner"]
    result = model_bench.characterise(env)
    parameters = result["parameters"]

    print("note: efficiency leaves out the calibration logic's supply, in the model and on transistors")
    print_figure("code", result["code"])
    print_figure("f_code_mhz", result["frequencies"][result["code"]] / 1e6)
    print_figure("vin_v", parameters.vin)
    print_figure("rout_ohm", result["output"].resistance.total)
    rows = sweep(parameters)

    if corner in WHOLE_CORNERS:
        rows += whole_points(env, result)
    else:
        print(f"note: no whole-circuit points at {corner or 'this corner'}, only at {', '.join(WHOLE_CORNERS)}")
    write_csv(env["dir"] / "load_regulation.csv", SWEEP_COLUMNS, rows)

    if corner == RECORD_CORNER:
        ripple_record(env, result)
    else:
        print(f"note: the ripple record runs at {RECORD_CORNER} only")


if __name__ == "__main__":
    try:
        main()
    except (command.BenchError, ValueError, OSError) as error:
        sys.exit(f"load_sweep: {error}")
