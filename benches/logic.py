#!/usr/bin/env python3
"""Run the self-checking SAR testbench in Icarus and print its figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ["tb/imasar_sar_tb.sv", "rtl/imasar_sar.sv"]
TIMEOUT_S = 120
FIGURES = {"failures": "sar_failures", "unknown_outputs": "unknown_outputs"}


class BenchError(Exception):
    pass


def parse(text):
    """Read the testbench's closing figures; each must appear exactly once."""
    found = {}
    for name in FIGURES:
        lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if not lines:
            raise BenchError(f"the testbench printed no '{name} =' line")
        if len(lines) > 1:
            raise BenchError(f"the testbench printed '{name} =' {len(lines)} times")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
        if not match:
            raise BenchError(f"cannot read '{lines[0].strip()}'")
        found[name] = int(match.group(1))
    return found


def run(work_dir):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    work_dir.mkdir(parents=True, exist_ok=True)
    image = work_dir / "imasar_sar_tb.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *SOURCES],
        capture_output=True, text=True, timeout=TIMEOUT_S,
    )
    (work_dir / "iverilog.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compile_run.stderr}")

    try:
        sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp timed out after {TIMEOUT_S} s") from error
    (work_dir / "vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"vvp exited with {sim.returncode}:\n{sim.stderr}")
    return sim.stdout


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    try:
        output = run(work_dir)
        figures = parse(output)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in output.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown output"):
            print(line, file=sys.stderr)
    for name, printed in FIGURES.items():
        print(f"{printed} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
