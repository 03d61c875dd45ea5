#!/usr/bin/env python3
# ----------------------------------------------------------------------
# vco_bench.py   VCO code table and the calibrated clock
# ----------------------------------------------------------------------

import math
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import command                 # noqa: E402
import model_bench             # noqa: E402
import shrydo_model as model   # noqa: E402

CODES      = model.CODES
MID_CODE   = 16
TABLE_NAME = "vco_codes.csv"


# ----------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------

def check_currents(currents):
    if currents is None or len(currents) != CODES:
        raise command.BenchError(f"currents must hold {CODES} numbers")
    values = []
    for code, value in enumerate(currents):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise command.BenchError(f"current at code {code} is not a number: {value!r}")
        values.append(float(value))
    return values


def steps_pct(frequencies):
    """Relative step from each code to the next, in percent."""
    table = model.check_table(frequencies)
    return [(table[code + 1] / table[code] - 1) * 100 for code in range(CODES - 1)]


def figures(frequencies, currents):
    """The printed figures of one code table, as (name, value) pairs."""
    table = model.check_table(frequencies)
    currents = check_currents(currents)

    found = model.search(table, "low")
    reach = model.calibrated_range(table)
    tracking = model.tracking_band(table, found.code)
    dnl = model.dnl_lsb(table)
    steps = steps_pct(table)

    result = [
        ("f_code0_mhz",      table[0] / 1e6),
        ("f_code16_mhz",     table[MID_CODE] / 1e6),
        ("f_code31_mhz",     table[-1] / 1e6),
        ("uncal_error_pct",  (table[MID_CODE] / model.TARGET_FREQUENCY - 1) * 100),
        ("cal_code",         found.code),
        ("cal_error_pct",    reach.worst_error * 100),
        ("track_error_pct",  tracking.worst_error * 100),
        ("vco_dnl_lsb",      dnl.worst),
        ("vco_step_max_pct", max(steps)),
        ("vco_step_min_pct", min(steps)),
        ("i_vco_ua",         currents[found.code] * 1e6),
    ]
    for name, value in result:
        if not math.isfinite(value):
            raise command.BenchError(f"{name} could not be formed: {value!r}")
    return result


def write_table(path, frequencies, currents):
    table = model.check_table(frequencies)
    currents = check_currents(currents)
    lines = ["code,frequency_mhz,current_ua"]
    lines += [f"{code},{f / 1e6:.6f},{i * 1e6:.4f}" for code, (f, i) in enumerate(zip(table, currents))]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------

def main():
    env = command.environment()
    frequencies, currents = model_bench.simulate_vco(env)
    write_table(env["dir"] / TABLE_NAME, frequencies, currents)
    for name, value in figures(frequencies, currents):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (command.BenchError, ValueError) as error:
        sys.exit(f"vco: {error}")
