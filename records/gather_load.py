#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gather_load.py   collects the load sweep's CSVs into doc/
# ----------------------------------------------------------------------

import csv
import pathlib
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
SWEEP = ("load_ua", "source", "rload_ohm", "i_load_ua", "vout_v", "ratio", "ripple_mv",
         "efficiency_analog_pct")
SPECTRUM = ("frequency_hz", "amplitude_v")
SOURCES = ("model", "model_bench_resistor", "transistors")


def read_table(path, columns):
    """Rows of a CSV whose header is exactly columns, numbers checked."""
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != tuple(columns):
        raise ValueError(f"{path}: header is not {','.join(columns)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no rows")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(columns):
            raise ValueError(f"{path}:{number}: {len(row)} values for {len(columns)} columns")
        for column, value in zip(columns, row):
            if column == "source":
                if value not in SOURCES:
                    raise ValueError(f"{path}:{number}: unknown source {value!r}")
                continue
            try:
                float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: {column} is {value!r}") from None
    return rows[1:]


def gather(folder, name, columns, corners=CORNERS):
    """Rows of every corner's CSV with the corner in front, and the corners without one."""
    rows, missing = [], []
    for corner in corners:
        path = pathlib.Path(folder) / corner / name
        if not path.is_file():
            missing.append(corner)
            continue
        rows += [[corner] + row for row in read_table(path, columns)]
    return rows, missing


def comparison(rows):
    """Model against transistors at each whole-circuit load, from gathered rows.

    Each entry is (corner, load, model VOUT, transistor VOUT, difference
    in mV, model ripple, transistor ripple, model and transistor
    efficiency), the model at the bench's own resistor.
    """
    points = {}
    for row in rows:
        corner, load, source = row[0], float(row[1]), row[2]
        if source in ("model_bench_resistor", "transistors"):
            points.setdefault((corner, load), {})[source] = [float(value) for value in row[5:]]
    table = []
    for (corner, load), pair in points.items():
        if len(pair) != 2:
            raise ValueError(f"{corner} at {load:g} uA has no {'transistors' if 'model_bench_resistor' in pair else 'model'} row")
        model, measured = pair["model_bench_resistor"], pair["transistors"]
        table.append((corner, load, model[0], measured[0], (model[0] - measured[0]) * 1e3,
                      model[2], measured[2], model[3], measured[3]))
    return table


def write(path, columns, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("corner",) + tuple(columns))
        writer.writerows(rows)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: gather_load.py RUN_FOLDER SWEEP.csv SPECTRUM.csv")
    folder, sweep_out, spectrum_out = sys.argv[1:]

    try:
        sweep, sweep_missing = gather(folder, "load_regulation.csv", SWEEP)
        spectrum, spectrum_missing = gather(folder, "ripple_spectrum.csv", SPECTRUM, corners=("tt",))
    except (OSError, ValueError) as error:
        sys.exit(f"gather_load: {error}")

    # written even when a corner is missing, so that a failed run leaves its other corners
    status = 0
    if sweep:
        write(sweep_out, SWEEP, sweep)
    if spectrum:
        write(spectrum_out, SPECTRUM, spectrum)

    # comparison table for the record
    try:
        table = comparison(sweep)
    except ValueError as error:
        print(f"gather_load: {error}", file=sys.stderr)
        table, status = [], 1
    if table:
        print("corner   load   VOUT model  VOUT trans.  diff   ripple model  ripple trans.  eff. model  eff. trans.")
        print("         (uA)   (V)         (V)          (mV)   (mV)          (mV)           (%)         (%)")
        for entry in table:
            print("{:<8} {:>4.0f}   {:<11.4f} {:<12.4f} {:>+5.2f}  {:<13.2f} {:<14.2f} {:<11.2f} {:.2f}".format(*entry))
    for name, missing in (("load_regulation.csv", sweep_missing), ("ripple_spectrum.csv", spectrum_missing)):
        if missing:
            print(f"gather_load: no {name} at {', '.join(missing)}", file=sys.stderr)
            status = 1
    sys.exit(status)


if __name__ == "__main__":
    main()
