#!/usr/bin/env python3
"""Run the SAR reset test and the SAR testbench around the model in Icarus, and print their figures."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params  # noqa: E402
import model_sim  # noqa: E402

ROOT = model_sim.ROOT
RESET_TEST = ["tb/imasar_sar_tb.sv", "rtl/imasar_sar.sv"]
MODEL_TEST = ["tb/imasar_model_logic_tb.sv", *model_sim.MODEL_SOURCES]
TIMEOUT_S = 120

# printed name of each figure, with the testbench and line that give it
FIGURES = {
    "failures": ("model", "failures"),
    "unknown_outputs": ("reset", "unknown_outputs"),
    "sar_failures": ("reset", "failures"),
}


class BenchError(Exception):
    pass


def parse(text, names):
    """Read a testbench's closing figures; each must appear exactly once."""
    found = {}
    for name in names:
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


def simulate(name, sources, work_dir, plusargs=()):
    if shutil.which("vvp") is None:
        raise BenchError("vvp is not on PATH")
    try:
        image = model_sim.compile_sources(sources, work_dir / f"{name}.vvp", work_dir / f"{name}.iverilog.log")
    except model_sim.ModelSimError as error:
        raise BenchError(str(error)) from error
    try:
        sim = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=work_dir)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: vvp timed out after {TIMEOUT_S} s") from error
    (work_dir / f"{name}.vvp.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {sim.returncode}:\n{sim.stdout[-2000:]}{sim.stderr}")
    return sim.stdout


def run(work_dir):
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    params = work_dir / "model_params.txt"
    model_params.write(params, model_params.ideal())
    return {
        "reset": simulate("imasar_sar_tb", RESET_TEST, work_dir),
        "model": simulate("imasar_model_logic_tb", MODEL_TEST, work_dir, [f"+params={params}"]),
    }


def figures(outputs):
    read = {
        "reset": parse(outputs["reset"], ("failures", "unknown_outputs")),
        "model": parse(outputs["model"], ("failures",)),
    }
    return {printed: read[bench][name] for printed, (bench, name) in FIGURES.items()}


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        outputs = run(work_dir)
        values = figures(outputs)
    except (BenchError, model_params.ParamError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    # signoff reads any 'name=value' on either stream, so echoed lines lose their '='
    for bench, output in outputs.items():
        for line in output.splitlines():
            if line.startswith(("FAIL", "unknown output")):
                print(f"{bench}: {line.replace('=', ' ')}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
