"""Build and run the real-number model's record testbench in Icarus."""

import shutil
import subprocess
from pathlib import Path

import linearity

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = ["model/imasar_model.sv", "rtl/imasar_sar.sv"]
RECORD_TESTBENCH = "tb/imasar_model_tb.sv"

MODES = {
    "dc": ("vin",),
    "ramp": ("start", "stop"),
    "sine": ("offset", "amplitude", "frequency"),
}
OPTIONAL = ("vrefh", "vrefl", "vdd", "range", "vin_step_ns")


class ModelSimError(Exception):
    pass


def compile_sources(sources, image, log):
    """Compile sources (paths from the project root) into image, keeping the log."""
    if shutil.which("iverilog") is None:
        raise ModelSimError("iverilog is not on PATH")
    image = Path(image).resolve()
    image.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired as error:
        raise ModelSimError("iverilog timed out") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ModelSimError(f"iverilog failed, see {log}:\n{result.stderr}")
    return image


def build(work_dir):
    work_dir = Path(work_dir).resolve()
    work_dir.mkdir(parents=True, exist_ok=True)
    return compile_sources([*MODEL_SOURCES, RECORD_TESTBENCH], work_dir / "imasar_model_tb.vvp",
                           work_dir / "imasar_model_tb.iverilog.log")


def plusargs(mode, settings):
    if mode not in MODES:
        raise ModelSimError(f"unknown mode {mode!r}")
    missing = [name for name in MODES[mode] if name not in settings]
    if missing:
        raise ModelSimError(f"{mode} needs {', '.join(missing)}")
    unknown = set(settings) - set(MODES[mode]) - set(OPTIONAL)
    if unknown:
        raise ModelSimError(f"{mode} takes no {', '.join(sorted(unknown))}")
    return [f"+{name}={float(value)!r}" for name, value in settings.items()]


def read_codes(path, conversions):
    try:
        return linearity.read_codes(path, conversions)
    except linearity.LinearityError as error:
        raise ModelSimError(str(error)) from None


def run(image, params_path, out_path, mode, conversions, timeout=600, **settings):
    """Run one record and return its codes, conversion by conversion."""
    if shutil.which("vvp") is None:
        raise ModelSimError("vvp is not on PATH")
    if int(conversions) != conversions or conversions < 1:
        raise ModelSimError(f"conversions must be a positive integer, not {conversions}")
    conversions = int(conversions)
    image = Path(image).resolve()
    params_path = Path(params_path).resolve()
    out_path = Path(out_path).resolve()
    if not image.is_file():
        raise ModelSimError(f"{image} is missing")
    if not params_path.is_file():
        raise ModelSimError(f"{params_path} is missing")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.unlink(missing_ok=True)

    command = ["vvp", "-n", str(image), f"+params={params_path}", f"+out={out_path}",
               f"+mode={mode}", f"+conversions={conversions}", *plusargs(mode, settings)]
    log = out_path.with_name(out_path.name + ".log")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, cwd=ROOT)
    except subprocess.TimeoutExpired as error:
        raise ModelSimError(f"vvp timed out after {timeout} s") from error
    output = result.stdout + result.stderr
    log.write_text(" ".join(command) + "\n" + output)

    failures = [line for line in output.splitlines() if line.startswith(("FAIL", "FATAL", "VVP ERROR", "ERROR"))]
    if result.returncode != 0 or failures:
        raise ModelSimError(f"the model record failed (exit {result.returncode}), see {log}:\n"
                            + "\n".join(failures))
    return read_codes(out_path, conversions)
