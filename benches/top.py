#!/usr/bin/env python3
# ----------------------------------------------------------------------
# top.py   whole circuit, then the logic's gates on its clocks
# ----------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import replay   # noqa: E402

FIGURES = ("vout_ratio", "ripple_mv", "efficiency_analog_pct", "ready_us", "settle_us",
           "fwd_bias_v", "vhigh_short_v", "below_vss_v")


# ----------------------------------------------------------------------
# Efficiency
# ----------------------------------------------------------------------

def efficiency(pout, pin, plogic):
    """Efficiency in percent with the logic's supply power added to the input."""
    if pin <= 0 or pout < 0 or plogic < 0:
        raise command.BenchError(f"powers out of range: out {pout}, in {pin}, logic {plogic}")
    return 100 * pout / (pin + plogic)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def main():
    env = command.environment()
    title, body = command.deck_body("top")
    figures = command.run(command.compose(title, env, body, top=True), "top", env["dir"])

    tready, pout, pin = command.need(figures, "tready", "pout", "pin", source="top")
    values = command.need(figures, *FIGURES, source="top")
    ilogic, plogic = replay.logic_supply(env, tready)

    for name, value in zip(FIGURES, values):
        print(f"{name} = {value:.6g}")
    print(f"logic_ua = {ilogic * 1e6:.4g}")
    print(f"efficiency_pct = {efficiency(pout, pin, plogic):.4f}")


if __name__ == "__main__":
    try:
        main()
    except command.BenchError as error:
        sys.exit(f"top: {error}")
