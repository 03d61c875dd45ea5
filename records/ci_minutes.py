#!/usr/bin/env python3
# ----------------------------------------------------------------------
# ci_minutes.py   simulation minutes per bench from sign-off run folders
# ----------------------------------------------------------------------

import pathlib
import sys


class MinutesError(RuntimeError):
    pass


def run_minutes(folder):
    """Minutes from a run's first command file to the last file it wrote."""
    files = [path for path in folder.rglob("*") if path.is_file()]
    starts = [path.stat().st_mtime for path in files if path.suffix == ".cmd"]
    if not starts:
        raise MinutesError(f"{folder} holds no command file")
    start = min(starts)
    end = max(path.stat().st_mtime for path in files)
    return (end - start) / 60


def bench_minutes(spec):
    """Minutes and run count of each bench under a configuration's spec folder."""
    if not spec.is_dir():
        raise MinutesError(f"no spec folder at {spec}")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise MinutesError(f"{bench} holds no run")
        table[bench.name] = (sum(run_minutes(run) for run in runs), len(runs))
    if not table:
        raise MinutesError(f"{spec} holds no bench")
    return table


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: ci_minutes.py BUILD/signoff/NAME [...]")
    total = 0.0
    print("| configuration | bench | runs | minutes |")
    print("|---|---|---|---|")
    try:
        for name in argv[1:]:
            folder = pathlib.Path(name)
            for bench, (minutes, runs) in bench_minutes(folder / "spec").items():
                print(f"| {folder.name} | {bench} | {runs} | {minutes:.1f} |")
                total += minutes
    except MinutesError as error:
        sys.exit(f"ci_minutes: {error}")
    print(f"| all | | | {total:.1f} |")


if __name__ == "__main__":
    main(sys.argv)
