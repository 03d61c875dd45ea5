#!/usr/bin/env python3
# ----------------------------------------------------------------------
# nooverlap_bench.py   a bench on the core without the MIM overlap
# ----------------------------------------------------------------------

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command      # noqa: E402
import mim_overlap  # noqa: E402

# Sign-off takes a project's own extraction only where it holds at least
# half of Magic's capacitance, and the overlap is most of the core's, so
# the bench takes it out of the netlist that sign-off hands over instead.


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: nooverlap_bench.py BENCH")
    bench = argv[1]
    env = command.environment()
    text, notes = mim_overlap.remove_in_subckt(pathlib.Path(env["netlist"]).read_text(), "shrydo_core")
    netlist = env["dir"] / "netlist_nooverlap.spice"
    netlist.write_text(text)
    for note in notes:
        print(f"note: {note}")

    if bench == "top":
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "top.py")], cwd=ROOT,
                                env={**os.environ, "SIGNOFF_NETLIST": str(netlist)})
        sys.exit(result.returncode)

    title, body = command.deck_body(bench)
    figures = command.run(command.compose(title, {**env, "netlist": str(netlist)}, body), bench, env["dir"])
    if not figures:
        raise command.BenchError(f"{bench} printed no figure")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (command.BenchError, mim_overlap.OverlapError) as error:
        sys.exit(f"nooverlap_bench: {error}")
