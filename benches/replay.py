# ----------------------------------------------------------------------
# replay.py   gate-level logic on clocks recorded in a run
# ----------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402

GATES = command.ROOT / "build" / "flow" / "shrydo_cal_gates.spice"

# replay window against READY, and the measuring window inside it; the
# replayed logic starts a search after its reset, and its first window
# opens within 1.6 us
REPLAY_FROM = 1.8e-6
REPLAY_TO = 5.0e-6
MEASURE_FROM = 3.5e-6
RESET_TIME = 100e-9


# ----------------------------------------------------------------------
# Replay data
# ----------------------------------------------------------------------

def read_waveforms(path):
    """Columns of a wrdata file with one time scale and vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise command.BenchError(f"{path.name} was not written")
    lines = path.read_text().splitlines()
    if not lines:
        raise command.BenchError(f"{path.name} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise command.BenchError(f"{path.name}:{number}: {len(words)} columns, {len(names)} named")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise command.BenchError(f"{path.name}:{number}: {error}") from error
    if len(rows) < 2:
        raise command.BenchError(f"{path.name} holds fewer than two points")
    return names, rows


def cut_window(names, rows, start, stop, run_name):
    """Rows from start to stop, shifted to zero, with RUN checked high throughout."""
    if stop <= start:
        raise command.BenchError("replay window is empty")
    if rows[0][0] > start or rows[-1][0] < stop:
        raise command.BenchError("the run does not cover the replay window")
    run_column = names.index(run_name)
    window = [row for row in rows if start <= row[0] <= stop]
    level = max(row[run_column] for row in rows)
    if any(row[run_column] < 0.5 * level for row in window):
        raise command.BenchError("RUN falls inside the replay window")
    return [[row[0] - start] + row[1:] for row in window]


# ----------------------------------------------------------------------
# Gate-level replay
# ----------------------------------------------------------------------

def simplify(times, values, tolerance):
    """Corner points of a waveform that keep it within the tolerance (Douglas-Peucker)."""
    keep = {0, len(times) - 1}
    stack = [(0, len(times) - 1)]
    while stack:
        first, last = stack.pop()
        t0, v0, t1, v1 = times[first], values[first], times[last], values[last]
        worst, index = 0.0, None
        for i in range(first + 1, last):
            line = v0 + (v1 - v0) * (times[i] - t0) / (t1 - t0)
            error = abs(values[i] - line)
            if error > worst:
                worst, index = error, i
        if index is not None and worst > tolerance:
            keep.add(index)
            stack += [(first, index), (index, last)]
    return [(times[i], values[i]) for i in sorted(keep)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.5f}" for t, v in points) + ")"


REPLAY = """* ----------------------------------------------------------------------
* Gate-level calibration logic on recorded clocks
* ----------------------------------------------------------------------

.include {gates}

* clock and reference as recorded in the whole-circuit run; their corner
* points are breakpoints, so every recorded edge is kept
VCLK clk 0 {clk}
VREF refclk 0 {ref}

* supply at the recorded VIN, measured through its own source
VLOGIC vlogic 0 {vin}

* reset held for the flops' first state, then released
VRST rst 0 pwl(0 {vdd} {reset} {vdd} {reset_end} 0)

XGATES vlogic 0 clk refclk rst t4 t3 t2 t1 t0 soft ready shrydo_cal_gates

* output buffers' inputs
CT4 t4 0 2f
CT3 t3 0 2f
CT2 t2 0 2f
CT1 t1 0 2f
CT0 t0 0 2f
CSOFT soft 0 2f
CREADY ready 0 2f

* KLU took the replay at tt from 198 to 124 s with the same current
.options klu
.tran 0.2n {stop} 0 5n
.save i(vlogic) v(ready)

.control
run
meas tran ilogic avg i(vlogic) from={start} to={stop}
let ilogic = -ilogic
let plogic = ilogic*{vin}
print ilogic plogic
.endc
"""


def replay(env, names, window):
    """Supply current and power of the gates over the measuring window."""
    if not GATES.is_file():
        raise command.BenchError(f"{GATES} is missing: run make flow")
    times = [row[0] for row in window]
    columns = {name: [row[names.index(name)] for row in window] for name in names[1:]}
    vin = sum(columns["v(vin)"]) / len(window)
    body = REPLAY.format(gates=GATES, clk=pwl(simplify(times, columns["v(xdut.clk)"], 0.01)),
                         ref=pwl(simplify(times, columns["v(refclk)"], 0.01)), vin=f"{vin:.5f}",
                         vdd=env["vdd"], reset=f"{RESET_TIME:.3e}", reset_end=f"{RESET_TIME + 1e-9:.3e}",
                         stop=f"{REPLAY_TO - REPLAY_FROM:.4e}", start=f"{MEASURE_FROM - REPLAY_FROM:.4e}")
    figures = command.run(command.compose("Shrydo logic replay", env, body), "replay", env["dir"])
    return command.need(figures, "ilogic", "plogic", source="replay")


def logic_supply(env, tready):
    """Replay the logic on the run's replay.txt from READY + 1.8 us."""
    names, rows = read_waveforms(env["dir"] / "replay.txt")
    window = cut_window(names, rows, tready + REPLAY_FROM, tready + REPLAY_TO, "v(xdut.run)")
    return replay(env, names, window)
