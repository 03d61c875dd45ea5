#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gather_sweep.py   calibration sweep figures into one CSV
# ----------------------------------------------------------------------

import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command   # noqa: E402

BENCH   = "vco"
FIGURES = ("f_code16_mhz", "uncal_error_pct", "cal_code", "cal_error_pct", "track_error_pct", "vco_dnl_lsb")
COLUMNS = ("temp", "vin") + FIGURES


class GatherError(RuntimeError):
    pass


def corners(config):
    """Name, temperature and supply of every corner, coolest and lowest first."""
    try:
        data = tomllib.loads(pathlib.Path(config).read_text())
        found = [(corner["name"], float(corner["temp"]), float(corner["vdd"])) for corner in data["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise GatherError(f"{config}: no corners with name, temp and vdd ({error})") from error
    if not found:
        raise GatherError(f"{config}: no corners")
    return sorted(found, key=lambda corner: (corner[1], corner[2]))


def read_point(folder):
    """The bench's figures printed in one corner's run folder."""
    log = pathlib.Path(folder) / "command.log"
    if not log.is_file():
        raise GatherError(f"{log} is missing")
    figures = command.parse(log.read_text())
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise GatherError(f"{log}: no figure for " + ", ".join(missing))
    return [figures[name] for name in FIGURES]


def gather(config, run_dir):
    """Rows of the CSV, and a message for each corner without figures."""
    rows, failures = [], []
    for name, temp, vdd in corners(config):
        try:
            values = read_point(pathlib.Path(run_dir) / "spec" / BENCH / name)
        except GatherError as error:
            failures.append(f"{name}: {error}")
            values = [None] * len(FIGURES)
        rows.append([temp, vdd] + values)
    return rows, failures


def text(value):
    if value is None:
        return ""
    return f"{value:g}"


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: gather_sweep.py CONFIG RUN_DIR OUT.csv")
    config, run_dir, out = sys.argv[1:]
    try:
        rows, failures = gather(config, run_dir)
    except GatherError as error:
        sys.exit(f"gather: {error}")

    lines = [",".join(COLUMNS)] + [",".join(text(value) for value in row) for row in rows]
    pathlib.Path(out).write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(rows) - len(failures)} of {len(rows)} points")
    for failure in failures:
        print(f"no figures at {failure}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
