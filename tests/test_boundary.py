import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "boundary.py"

spec = importlib.util.spec_from_file_location("boundary", SCRIPT)
boundary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(boundary)

VREFH = 1.5
LSB = VREFH / 1024
IDEAL = np.arange(33) * VREFH / 32


def string_with_steps(changes):
    """Ideal MSB taps except for the steps given as {m: size in LSB}."""
    steps = np.full(32, 32.0)
    for m, size in changes.items():
        steps[m - 1] = size
    return np.concatenate([[0.0], np.cumsum(steps)]) * LSB


def worst_error(msb, ratio=1 / 32):
    return boundary.worst(boundary.step_errors(msb, IDEAL, ratio, VREFH))


def test_ideal_taps_give_zero():
    assert worst_error(IDEAL) == pytest.approx(0, abs=1e-9)


def test_wide_step_is_positive():
    assert worst_error(string_with_steps({7: 32.5})) == pytest.approx(0.5, abs=1e-9)


def test_narrow_step_is_negative():
    assert worst_error(string_with_steps({7: 31.6})) == pytest.approx(-0.4, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3, 25), (25, 3)])
def test_larger_magnitude_wins_in_both_orders(first, second):
    assert worst_error(string_with_steps({first: 32.5, second: 31.6})) == pytest.approx(0.5, abs=1e-9)
    assert worst_error(string_with_steps({first: 32.3, second: 31.6})) == pytest.approx(-0.4, abs=1e-9)


def test_step_32_is_not_a_boundary():
    assert worst_error(string_with_steps({32: 33.0})) == pytest.approx(0, abs=1e-9)


def test_ratio_one_percent_high():
    assert worst_error(IDEAL, ratio=1.01 / 32) == pytest.approx(-0.32, abs=1e-9)


def test_weights_from_transfer():
    time = np.array([0, 9e-9, 11e-9, 24e-9, 26e-9, 40e-9])
    pm = np.array([0, 0, 1, 1, 1, 1])
    pl = np.array([0, 0, 0, 0, 2, 2])
    vxr = 0.9 + 0.02 * pm - 0.004 * pl
    vx = vxr + 0.95 * pm + 0.03 * pl
    weight_msb, weight_lsb = boundary.plate_weights(time, vx - vxr, pm, pl)
    assert weight_msb == pytest.approx(0.95)
    assert weight_lsb == pytest.approx(0.03)


def test_vxr_moving_with_the_plate_cancels(capsys):
    # vx and vxr both take 10 mV of the pm step: vx alone would read the ratio 1% low
    boundary.main(CASES / "boundary_vxr_moves")
    out = capsys.readouterr().out
    assert "weight_ratio = 0.031250000" in out
    assert "step_error_lsb = 0.000000" in out or "step_error_lsb = -0.000000" in out
    transfer = boundary.read(CASES / "boundary_vxr_moves" / "boundary_transfer.txt")
    weight_msb, weight_lsb = boundary.plate_weights(
        transfer["scale"], transfer["v(vx)"], transfer["v(pm)"], transfer["v(pl)"])
    alone = boundary.worst(boundary.step_errors(IDEAL, IDEAL, weight_lsb / weight_msb, VREFH))
    assert alone == pytest.approx(0.32, abs=0.01)


def test_ideal_case_end_to_end(capsys):
    boundary.main(CASES / "boundary_ideal")
    out = capsys.readouterr().out
    assert "weight_ratio = 0.031250000" in out
    assert "step_error_lsb = 0.000000" in out or "step_error_lsb = -0.000000" in out


def test_step_case_end_to_end(capsys):
    boundary.main(CASES / "boundary_step")
    assert "step_error_lsb = 0.500000" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["boundary_missing", "boundary_empty", "boundary_garbled"])
def test_bad_input_fails(case):
    with pytest.raises(boundary.DataError):
        boundary.main(CASES / case)
    result = subprocess.run(
        [sys.executable, str(SCRIPT)],
        env={"SIGNOFF_DIR": str(CASES / case)},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "step_error_lsb" not in result.stdout
