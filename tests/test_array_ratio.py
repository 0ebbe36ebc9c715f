import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "array_ratio.py"

spec = importlib.util.spec_from_file_location("array_ratio", SCRIPT)
array_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(array_ratio)


def run(directory):
    return subprocess.run(
        [sys.executable, str(SCRIPT)],
        env={"SIGNOFF_DIR": str(directory)},
        capture_output=True,
        text=True,
    )


def test_exact_ratio_gives_zero():
    assert array_ratio.ratio_error_lsb(0.9, 0.9 / 32) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("scale, expected", [(1.003, 0.096), (0.997, -0.096)])
def test_lsb_weight_off_by_three_per_mille(scale, expected):
    assert array_ratio.ratio_error_lsb(0.9, 0.9 / 32 * scale) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("weights", [(0.3, 0.01), (0.9, 0.0), (0.9, 0.95)])
def test_weights_out_of_range_fail(weights):
    with pytest.raises(array_ratio.DataError):
        array_ratio.ratio_error_lsb(*weights)


def test_ideal_transfer_reads_zero_although_vxr_moves(capsys):
    # vxr takes 10 mV of the pm step only, so vx alone would read -0.35 LSB
    array_ratio.main(CASES / "array_ideal")
    assert "lsb_weight_ratio = 0.000000" in capsys.readouterr().out.replace("-0.000000", "0.000000")


def test_coupled_transfer_end_to_end():
    result = run(CASES / "array_pl_coupled")
    assert result.returncode == 0
    assert "lsb_weight_ratio = 0.096000" in result.stdout
    assert "weight_msb = 0.900000000" in result.stdout


@pytest.mark.parametrize("directory", [CASES / "array_garbled", CASES / "array_missing"])
def test_bad_input_fails(directory):
    with pytest.raises(array_ratio.DataError):
        array_ratio.main(directory)
    result = run(directory)
    assert result.returncode != 0
    assert "lsb_weight_ratio" not in result.stdout
