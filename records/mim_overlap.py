#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mim_overlap.py   extracted netlist without the MIM plates' own overlap
# ----------------------------------------------------------------------

import pathlib
import re
import sys

# Magic extracts each 30 x 30 um unit's metal4 plate over its own metal3
# plate (876.8 um2 at 84.03 aF/um2), which the kit's MIM model already
# holds because the capm plate between them is at the top plate's
# potential.
UNIT_SIDE_UM = 30.0
OVERLAP_AREA_UM2 = 876.8
OVERLAP_AF_PER_UM2 = 84.03
OVERLAP_F = OVERLAP_AREA_UM2 * OVERLAP_AF_PER_UM2 * 1e-18

MIM = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([lw])\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)
WIRE = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$", re.IGNORECASE)


class OverlapError(RuntimeError):
    pass


def pair(a, b):
    return tuple(sorted((a.lower(), b.lower())))


def unit_counts(lines):
    """Number of 30 x 30 um MIM units between each pair of nets, and the other sizes seen."""
    counts, others = {}, {}
    for line in lines:
        match = MIM.match(line.strip())
        if not match:
            continue
        sizes = {key.lower(): float(value) for key, value in SIZE.findall(match.group(3))}
        if "l" not in sizes or "w" not in sizes:
            raise OverlapError(f"MIM line without l and w: {line.strip()}")
        key = pair(match.group(1), match.group(2))
        if sizes["l"] == UNIT_SIDE_UM and sizes["w"] == UNIT_SIDE_UM:
            counts[key] = counts.get(key, 0) + 1
        else:
            others[key] = others.get(key, 0) + 1
    return counts, others


def remove_overlap(text):
    """The netlist with every unit's overlap taken off the wiring capacitor of its nets."""
    lines = text.splitlines()
    counts, others = unit_counts(lines)
    if not counts:
        raise OverlapError("no 30 x 30 um cap_mim_m3_1 unit in the netlist")

    done, out = {}, []
    for line in lines:
        match = WIRE.match(line.strip())
        if match and pair(match.group(2), match.group(3)) in counts:
            key = pair(match.group(2), match.group(3))
            if key in done:
                raise OverlapError(f"two wiring capacitors between {key[0]} and {key[1]}")
            value = float(match.group(4)) - counts[key] * OVERLAP_F
            if value <= 0:
                raise OverlapError(f"{key[0]} to {key[1]} holds less than its {counts[key]} overlaps")
            done[key] = value
            line = f"{match.group(1)} {match.group(2)} {match.group(3)} {value:.6g}"
        out.append(line)

    missing = [key for key in counts if key not in done]
    if missing:
        raise OverlapError("no wiring capacitor between " + ", ".join(" and ".join(k) for k in missing))
    notes = [f"{a} to {b}: {counts[(a, b)]} units, {done[(a, b)] * 1e12:.4g} pF left"
             for a, b in sorted(counts)]
    notes += [f"{a} to {b}: {n} units of another size left as extracted" for (a, b), n in sorted(others.items())]
    return "\n".join(out) + "\n", notes


def remove_in_subckt(text, name):
    """The netlist with the overlap taken out of one subcircuit's body only."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise OverlapError(f"{len(starts)} definitions of {name} in the netlist")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")]
    if not ends:
        raise OverlapError(f"{name} has no .ends")
    body, notes = remove_overlap("\n".join(lines[start:ends[0] + 1]))
    return "\n".join(lines[:start]) + "\n" + body + "\n".join(lines[ends[0] + 1:]) + "\n", notes


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: mim_overlap.py EXTRACTED.spice OUT.spice")
    source, target = map(pathlib.Path, argv[1:])
    if not source.is_file():
        sys.exit(f"mim_overlap: no netlist at {source}")
    try:
        text, notes = remove_overlap(source.read_text())
    except OverlapError as error:
        sys.exit(f"mim_overlap: {error}")
    target.write_text("* MIM plate overlap removed by records/mim_overlap.py\n" + text)
    for note in notes:
        print(f"note: {note}")


if __name__ == "__main__":
    main(sys.argv)
