#!/usr/bin/env python3
"""The boost capacitors' plates at the end of a bootstrap_idle run, as --at arguments of signoff sim."""

import pathlib
import re
import sys

PLATES = ("bin_top", "bin_bottom", "brst_top", "brst_bottom")


def main(folder):
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file")
    found = dict(re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", log.read_text()))
    missing = [plate for plate in PLATES if f"{plate}_end_v" not in found]
    if missing:
        raise ValueError(f"{log} gives no {', '.join(missing)} at the end")
    print(" ".join(f"--at {plate}={float(found[f'{plate}_end_v']):.6g}" for plate in PLATES))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: idle_state.py RUN_DIR", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1])
    except ValueError as error:
        print(f"idle_state.py: {error}", file=sys.stderr)
        sys.exit(1)
