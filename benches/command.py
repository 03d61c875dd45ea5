# ----------------------------------------------------------------------
# command.py   decks and ngspice runs for the command benches
# ----------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]

# blocks that signoff supplies through $SIGNOFF_NETLIST
BLOCKS = ("shrydo_core", "shrydo_boost", "shrydo_phase", "shrydo_vco", "shrydo_start")

# ngspice lowercases the netlist, d_cosim's file name included, so the
# compiled logic is reached through a lowercase link in the run folder
# rather than through the project's path, which may hold capitals
COSIM = "$ROOT/build/rtl/shrydo_cal.vvp"
COSIM_LINK = "shrydo_cal.vvp"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|simulation\(s\) aborted|timestep too small|"
                   r"could not find|unknown subckt|no such vector", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


def environment():
    """The corner's header, netlist and run folder that signoff gives a command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(os.environ[name]).is_file():
            raise BenchError(f"{name} names a missing file: {os.environ[name]}")
    return {
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def top_level():
    """The top level with the blocks' own includes left out, as signoff drops them."""
    lines = []
    for line in (ROOT / "cells" / "shrydo.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].removesuffix(".spice")
            if name in BLOCKS:
                continue
            # inlined, because d_cosim's path in it names $ROOT
            line = (ROOT / "cells" / words[1]).read_text().replace(COSIM, "./" + COSIM_LINK)
            line = line.replace("$ROOT", str(ROOT))
        lines.append(line)
    return "\n".join(lines)


def compose(title, env, body, top=False):
    """A deck of the bench's own lines on the corner's header and netlist."""
    parts = [title, f".include {env['header']}", f".include {env['netlist']}"]
    if top:
        parts.append(top_level())
    parts.append(body.replace("$ROOT", str(ROOT)))
    return "\n".join(parts) + "\n.end\n"


def deck_body(name):
    """Title and lines of a bench deck, without its cell includes and .end."""
    deck = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [line for line in deck[1:]
            if not line.startswith(".include ../cells/") and line.strip().lower() != ".end"]
    return deck[0], "\n".join(body)


def parse(text):
    """Figures printed as 'name = number'; a later value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def link_cosim(folder):
    """The lowercase link to the compiled logic that the deck's d_cosim names."""
    target = pathlib.Path(COSIM.replace("$ROOT", str(ROOT)))
    if not target.is_file():
        raise BenchError(f"the compiled logic is missing: {target}")
    link = pathlib.Path(folder) / COSIM_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(target)


def run(deck, name, folder, timeout=1800):
    """Run one deck in ngspice and return its printed figures."""
    folder = pathlib.Path(folder)
    if "./" + COSIM_LINK in deck:
        link_cosim(folder)
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed (exit {result.returncode}): "
                         + "; ".join(bad[:3]))
    return parse(result.stdout)


def need(figures, *names, source=""):
    """The named figures, or an error naming those that were not printed."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{source}: no figure for " + ", ".join(missing))
    return [figures[name] for name in names]
