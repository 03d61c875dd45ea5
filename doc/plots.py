#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py   datasheet plots of the records
# ----------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SIZE    = (6.4, 4.2)        # inches, at 100 dpi
DPI     = 100

CALIBRATION_COLUMNS = ("temp", "vin", "f_code16_mhz", "uncal_error_pct", "cal_code", "cal_error_pct",
                       "track_error_pct", "vco_dnl_lsb")
WHOLE_CIRCUIT = ("the extracted core and booster with the schematic VCO, phase generator and "
                 "start-up block")


class PlotError(RuntimeError):
    pass


def listing(names):
    names = list(names)
    return " and ".join(names) if len(names) < 3 else ", ".join(names[:-1]) + " and " + names[-1]


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def read_csv(path, columns, remedy):
    """Rows of a CSV as dicts, every listed column present and numeric."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path.name} is missing: {remedy}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        absent = [column for column in columns if column not in (reader.fieldnames or [])]
        if absent:
            raise PlotError(f"{path.name} has no column {', '.join(absent)}")
        rows = list(reader)
    if not rows:
        raise PlotError(f"{path.name} holds no rows: {remedy}")
    for number, row in enumerate(rows, 2):
        for column in columns:
            if column in ("corner", "source"):
                continue
            try:
                row[column] = float(row[column])
            except (TypeError, ValueError):
                raise PlotError(f"{path.name}:{number}: {column} is {row[column]!r}") from None
            if not math.isfinite(row[column]):
                raise PlotError(f"{path.name}:{number}: {column} is {row[column]!r}")
    return rows


def read_waveforms(path, names, remedy):
    """Named columns of an ngspice wrdata file with one time scale."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing: {remedy}")
    with open(path) as stream:
        header = stream.readline().split()
        absent = [name for name in names if name not in header]
        if absent:
            raise PlotError(f"{path.name} has no column {', '.join(absent)}: {remedy}")
        indices = [header.index(name) for name in names]
        columns = [[] for _ in names]
        for number, line in enumerate(stream, 2):
            words = line.split()
            if len(words) != len(header):
                raise PlotError(f"{path.name}:{number}: {len(words)} columns, {len(header)} named")
            for column, index in zip(columns, indices):
                column.append(float(words[index]))
    if len(columns[0]) < 2:
        raise PlotError(f"{path.name} holds fewer than two points")
    return columns


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

def figure(pyplot, rows=1, heights=None):
    return pyplot.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                           gridspec_kw={"height_ratios": heights} if heights else None)


def save(pyplot, fig, path, source):
    fig.text(0.99, 0.005, source, ha="right", va="bottom", fontsize=7, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    pyplot.close(fig)


def load_regulation(pyplot, doc):
    rows = read_csv(doc / "load_regulation.csv",
                    ("corner", "load_ua", "source", "i_load_ua", "vout_v", "efficiency_analog_pct"),
                    "run make load-regulation")
    corners = [corner for corner in CORNERS if any(row["corner"] == corner for row in rows)]
    fig, axes = figure(pyplot, 2)
    top, bottom = axes[0][0], axes[1][0]
    for corner in corners:
        model = sorted((row for row in rows if row["corner"] == corner and row["source"] == "model"),
                       key=lambda row: row["i_load_ua"])
        if not model:
            raise PlotError(f"load_regulation.csv holds no model rows at {corner}")
        colour = COLOURS[corner]
        loads = [row["i_load_ua"] for row in model]
        top.plot(loads, [row["vout_v"] for row in model], color=colour, label=corner)
        bottom.plot(loads, [row["efficiency_analog_pct"] for row in model], color=colour)

        measured = [row for row in rows if row["corner"] == corner and row["source"] == "transistors"]
        if measured:
            loads = [row["i_load_ua"] for row in measured]
            top.plot(loads, [row["vout_v"] for row in measured], "o", color=colour, markerfacecolor="none")
            bottom.plot(loads, [row["efficiency_analog_pct"] for row in measured], "o", color=colour,
                        markerfacecolor="none")

    top.plot([], [], "o", color="0.3", markerfacecolor="none", label="whole circuit")
    top.set_ylabel("VOUT (V)")
    bottom.legend(*top.get_legend_handles_labels(), fontsize=7, ncol=2, loc="lower right")
    top.grid(alpha=0.3)
    bottom.set_ylabel("efficiency (%)")
    bottom.set_xlabel("load current (uA)")
    bottom.set_xlim(0, 400)
    bottom.grid(alpha=0.3)
    top.set_title("VOUT and efficiency against load", fontsize=10)
    save(pyplot, fig, doc / "load_regulation.png",
         "lines: model, circles: whole circuit with extracted core and booster; logic excluded; make load-regulation")

    measured_corners = [corner for corner in CORNERS
                        if any(row["corner"] == corner and row["source"] == "transistors" for row in rows)]
    return (f"VOUT and efficiency against load current at {listing(corners)}. The lines are the model, "
            "characterised at each corner from block simulations with the extracted core and booster. "
            f"The circles are whole-circuit runs with the trim code held at {listing(measured_corners) or 'no corner'}, "
            f"on {WHOLE_CIRCUIT}. Efficiency leaves out the calibration logic. "
            "Run: make load-regulation (records/load_regulation.toml), doc/load_regulation.csv.")


def ripple_spectrum(pyplot, doc):
    rows = read_csv(doc / "ripple_spectrum.csv", ("corner", "frequency_hz", "amplitude_v"),
                    "run make load-regulation")
    corners = sorted({row["corner"] for row in rows})
    if len(corners) != 1:
        raise PlotError(f"ripple_spectrum.csv holds the corners {', '.join(corners)}, not one")
    frequencies = [row["frequency_hz"] for row in rows]
    amplitudes = [row["amplitude_v"] * 1e3 for row in rows]
    if max(amplitudes) <= 0:
        raise PlotError("ripple_spectrum.csv holds no line above zero")

    peak = max(range(len(rows)), key=lambda index: amplitudes[index])
    fig, axes = figure(pyplot)
    axis = axes[0][0]
    axis.loglog([f / 1e6 for f in frequencies], amplitudes, color="tab:blue", linewidth=0.8)
    axis.annotate(f"{frequencies[peak] / 1e6:.2f} MHz, {amplitudes[peak]:.2f} mV",
                  (frequencies[peak] / 1e6, amplitudes[peak]), xytext=(-110, -4),
                  textcoords="offset points", fontsize=8)
    axis.set_ylim(max(min(a for a in amplitudes if a > 0), amplitudes[peak] * 1e-7), amplitudes[peak] * 3)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (mV peak)")
    axis.set_title(f"Output ripple spectrum at 200 uA, {corners[0]}", fontsize=10)
    axis.grid(alpha=0.3, which="both")
    save(pyplot, fig, doc / "ripple_spectrum.png",
         "model, deterministic ripple, no noise; make load-regulation")
    return (f"Spectrum of the model's output ripple at 200 uA and {corners[0]} over 20,000 pump cycles, "
            "each band's largest line shown. The trim code is held where tracking rests on one code and "
            "stepped at each decision where it hunts (doc/load_regulation.rst gives which). The model is "
            "characterised from block simulations with the extracted core and booster. It is "
            "deterministic ripple and holds no noise. "
            "Run: make load-regulation (records/load_regulation.toml), doc/ripple_spectrum.csv.")


def calibration_sweep(pyplot, doc):
    rows = read_csv(doc / "calibration_sweep.csv", CALIBRATION_COLUMNS,
                    "run make calsweep first, which writes it")
    supplies = sorted({row["vin"] for row in rows})
    fig, axes = figure(pyplot)
    axis = axes[0][0]
    for supply, colour in zip(supplies, ("tab:orange", "tab:blue", "tab:red", "tab:green", "tab:purple")):
        points = sorted((row for row in rows if row["vin"] == supply), key=lambda row: row["temp"])
        temps = [row["temp"] for row in points]
        axis.plot(temps, [row["uncal_error_pct"] for row in points], "--o", color=colour, markersize=3,
                  label=f"{supply:.2f} V, code 16")
        axis.plot(temps, [row["cal_error_pct"] for row in points], "-s", color=colour, markersize=3,
                  label=f"{supply:.2f} V, calibrated")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("clock error from 10 MHz (%)")
    axis.set_title("Pump clock before and after calibration, tt", fontsize=10)
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    save(pyplot, fig, doc / "calibration_sweep.png",
         "schematic VCO, model search on its codes; make calsweep")
    return ("Pump clock error from 10 MHz at code 16 (dashed, signed) and after calibration (solid, the "
            "worst final code of the search) over temperature at each supply, tt process. The per-code "
            "frequencies come from the schematic VCO and the calibrated error from the model's search on them. "
            "Run: make calsweep (records/calsweep.toml), doc/calibration_sweep.csv.")


def startup(pyplot, doc, replay):
    remedy = "run make datasheet, which makes the start-up run when it is missing"
    time, vout, ready, vin = read_waveforms(replay, ("time", "v(vout)", "v(ready)", "v(vin)"), remedy)
    # EN rises at ten of benches/top.sp and falls again at toff
    enable = 0.5e-6
    stop = 31e-6

    # every fifth point of the 0.2 ns steps is plenty at this width
    kept = [index for index in range(0, len(time), 5) if time[index] <= stop]
    if len(kept) < 2:
        raise PlotError(f"{pathlib.Path(replay).name} ends before {stop * 1e6:.0f} us")
    shifted = [(time[index] - enable) * 1e6 for index in kept]

    fig, axes = figure(pyplot, 2, heights=(3, 1))
    top, bottom = axes[0][0], axes[1][0]
    top.plot(shifted, [vout[index] for index in kept], color="tab:blue", linewidth=0.8)
    top.set_ylabel("VOUT (V)")
    top.grid(alpha=0.3)
    bottom.plot(shifted, [ready[index] for index in kept], color="tab:red", linewidth=0.8)
    bottom.set_ylabel("READY (V)")
    bottom.set_xlabel("time from EN (us)")
    bottom.set_xlim(-0.5, (stop - enable) * 1e6)
    bottom.grid(alpha=0.3)
    top.set_title("Start-up from enable at 200 uA, tt", fontsize=10)
    save(pyplot, fig, doc / "startup.png", "extracted core and booster; signoff sim top --corner tt")
    return ("VOUT and READY from EN rising, at 200 uA (1.85 VIN / 200 uA with 20 pF) and tt, on "
            f"{WHOLE_CIRCUIT}, with the logic in d_cosim. "
            "Run: signoff sim signoff/shrydo.toml top --corner tt (benches/top.sp), made by make datasheet.")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots.")
    parser.add_argument("--replay", required=True, help="replay.txt of the start-up run")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the CSVs and plots")
    arguments = parser.parse_args()
    doc = pathlib.Path(arguments.out)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    plots = (("load_regulation.png", lambda: load_regulation(pyplot, doc)),
             ("ripple_spectrum.png", lambda: ripple_spectrum(pyplot, doc)),
             ("calibration_sweep.png", lambda: calibration_sweep(pyplot, doc)),
             ("startup.png", lambda: startup(pyplot, doc, arguments.replay)))

    # a plot whose data is missing is left out, and the others are drawn
    captions, failures = [], []
    for name, draw in plots:
        try:
            captions.append((name, draw()))
        except (PlotError, OSError, ValueError) as error:
            failures.append(f"{name}: {error}")

    lines = ["Datasheet figures", "=================", "",
             "This file is written by doc/plots.py; edit the script, not this file.", ""]
    for name, caption in captions:
        lines += [f".. figure:: {name}", "", f"   {caption}", ""]
    for failure in failures:
        lines += [f"Not drawn: {failure}.", ""]
    (doc / "figures.rst").write_text("\n".join(lines))

    for name, caption in captions:
        print(f"{name}: {caption}")
    if failures:
        for failure in failures:
            print(f"plots: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
