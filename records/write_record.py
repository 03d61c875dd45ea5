#!/usr/bin/env python3
# ----------------------------------------------------------------------
# write_record.py   runs record commands and keeps their output
# ----------------------------------------------------------------------

import pathlib
import subprocess
import sys


def main():
    if len(sys.argv) < 5:
        sys.exit("usage: write_record.py OUT.rst TITLE SENTENCE COMMAND [COMMAND ...]")
    out, title, sentence, commands = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4:]

    lines = ["=" * len(title), title, "=" * len(title), "",
             "This file is written by records/write_record.py; edit the Makefile target, not this file.", "",
             sentence, ""]
    status = 0
    for number, command in enumerate(commands, 1):
        result = subprocess.run(command, shell=True, capture_output=True, text=True)
        heading = f"{number} Run {number}"
        lines += [heading, "-" * len(heading), "",
                  f"The command below exited with status {result.returncode}.", "",
                  ".. code-block:: none", "", f"   $ {command}"]
        for text in (result.stdout + result.stderr).splitlines():
            lines.append("   " + text if text.strip() else "")
        lines.append("")
        status = status or result.returncode

    pathlib.Path(out).write_text("\n".join(lines))
    sys.exit(status)


if __name__ == "__main__":
    main()
