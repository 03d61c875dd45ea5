#!/usr/bin/env python3
# ----------------------------------------------------------------------
# flow_figures.py   violations and slack of the routed logic
# ----------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

LOGS    = Path("logs/sky130hd/shrydo_cal/base")
REPORTS = Path("reports/sky130hd/shrydo_cal/base")
CORNERS = ("slow", "fast")

# Checks that must appear, because every flop but the synchronisers'
# first stages has an asynchronous reset or set
REQUIRED = {"max": ("setup", "recovery"), "min": ("hold", "removal")}


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from None


# ----------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------

def route_violations(work):
    log = Path(work) / LOGS / "5_2_route.log"
    text = read_text(log)
    if "Complete detail routing" not in text:
        raise FigureError(f"{log}: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts:
        raise FigureError(f"{log}: no violation count found")
    violations = int(counts[-1])

    # The router writes its DRC report only with what is left
    report = Path(work) / REPORTS / "5_route_drc.rpt"
    if report.exists():
        listed = len(re.findall(r"violation type:", read_text(report)))
        violations = max(violations, listed)
    return violations


# ----------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------

def corner_slack(report, corner):
    text = read_text(report)
    named = re.findall(r"^corner (\S+)\s*$", text, re.M)
    if named != [corner]:
        raise FigureError(f"{report}: expected the {corner} corner alone, found {named or 'none'}")

    worst = {"max": {}, "min": {}}
    for side, role, value in re.findall(r"^worst_slack (max|min) (\S+)\s+(\S+) ns\s*$", text, re.M):
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{report}: unreadable slack {value!r} of {role}") from None
        if not math.isfinite(slack):
            raise FigureError(f"{report}: slack of {role} is {value}")
        if role in worst[side]:
            raise FigureError(f"{report}: {role} is listed twice under {side}")
        worst[side][role] = slack

    figures = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        missing = [role for role in REQUIRED[side] if role not in worst[side]]
        if missing:
            raise FigureError(f"{report}: no {', '.join(missing)} slack under {side}")
        figures[name] = min(worst[side].values())

        # The tool's own worst slack must be among the checks read
        tool = re.search(rf"^worst slack {side} (\S+)\s*$", text, re.M)
        if not tool:
            raise FigureError(f"{report}: no worst slack {side} from the tool")
        if abs(float(tool.group(1)) - figures[name]) > 1e-3:
            raise FigureError(f"{report}: worst {side} slack {tool.group(1)} is not among the checks read")
    return figures


def figures(work):
    found = {"route_violations": route_violations(work)}
    for corner in CORNERS:
        slack = corner_slack(Path(work) / f"sta_{corner}.rpt", corner)
        found[f"setup_slack_{corner}_ns"] = slack["setup"]
        found[f"hold_slack_{corner}_ns"] = slack["hold"]
    return found


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py FLOW_WORK", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
