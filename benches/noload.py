#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noload.py   no-load supply current with the logic's gates
# ----------------------------------------------------------------------

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import command  # noqa: E402
import replay   # noqa: E402


def main():
    env = command.environment()
    title, body = command.deck_body("noload")
    figures = command.run(command.compose(title, env, body, top=True), "noload", env["dir"])
    tready, analog, vout = command.need(figures, "tready", "iin_analog_ua", "vout_avg", source="noload")
    ilogic, _ = replay.logic_supply(env, tready)

    # the logic draws from VIN beside the analog blocks
    print(f"iin_analog_ua = {analog:.5g}")
    print(f"logic_ua = {ilogic * 1e6:.4g}")
    print(f"iin_ua = {analog + ilogic * 1e6:.5g}")
    print(f"vout_avg = {vout:.5g}")


if __name__ == "__main__":
    try:
        main()
    except command.BenchError as error:
        sys.exit(f"noload: {error}")
