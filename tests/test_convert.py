import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import convert  # noqa: E402

VDD = 1.8
PERIOD = 250e-9
CLOCK_DELAY = 125e-9
DONE_TIME = 4.9e-6


def synthetic(code, vin=0.7492676, vdd_current=100e-6, vref_current=65e-6,
              early_current=1e-3, margin=0.7e-3, done=True):
    time = np.linspace(0, 5e-6, 50001)
    phase = np.mod(time - CLOCK_DELAY, PERIOD)
    clk = np.where((time >= CLOCK_DELAY) & (phase < PERIOD / 2), VDD, 0.0)
    done_wave = np.where(done & (time >= DONE_TIME) & (time < DONE_TIME + PERIOD), VDD, 0.0)
    table = {"time": time, "v(clk)": clk, "v(done)": done_wave}
    for bit in range(9, -1, -1):
        level = VDD if (code >> bit) & 1 else 0.0
        table[f"v(data{bit})"] = np.where(time >= DONE_TIME, level, 0.0)
    table["v(xdut.vxr)"] = np.full_like(time, 0.9)
    # vx holds vxr - margin around the bit-0 strobe, swings elsewhere
    strobe = 4.625e-6
    table["v(xdut.vx)"] = np.where(np.abs(time - strobe) < 50e-9, 0.9 - margin, 0.9 + 0.3 * np.sin(time * 1e6))
    table["v(vin_src)"] = np.full_like(time, vin)
    table["v(vrefh_src)"] = np.full_like(time, 1.5)
    early = time < DONE_TIME - 4e-6
    table["i(vvdd)"] = np.where(early, -early_current, -vdd_current)
    table["i(vvrefh)"] = np.full_like(time, -vref_current)
    return table


def write(path, table, names=None):
    names = names or list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_exact_code():
    figures = convert.analyse(synthetic(511))
    assert figures["code"] == 511
    assert figures["ideal_code"] == 511
    assert figures["code_error_lsb"] == 0


def test_error_sign_and_size():
    assert convert.analyse(synthetic(513))["code_error_lsb"] == 2
    assert convert.analyse(synthetic(510))["code_error_lsb"] == -1


def test_ideal_code_is_floor():
    lsb = 1.5 / 1024
    assert convert.analyse(synthetic(51, vin=51.99 * lsb))["ideal_code"] == 51
    assert convert.analyse(synthetic(972, vin=972.5 * lsb))["ideal_code"] == 972


def test_supply_window_is_the_last_conversion():
    figures = convert.analyse(synthetic(511, vdd_current=100e-6, vref_current=65e-6, early_current=1e-3))
    assert figures["supply_current_ua"] == pytest.approx(165, abs=0.5)


def test_bit0_margin_sign():
    assert convert.analyse(synthetic(511, margin=0.7e-3))["bit0_margin_mv"] == pytest.approx(0.7, abs=1e-3)
    assert convert.analyse(synthetic(511, margin=-0.4e-3))["bit0_margin_mv"] == pytest.approx(-0.4, abs=1e-3)


def test_vx_range():
    figures = convert.analyse(synthetic(511))
    assert figures["vx_min_v"] == pytest.approx(0.6, abs=1e-3)
    assert figures["vx_max_v"] == pytest.approx(1.2, abs=1e-3)


def test_no_done_fails():
    with pytest.raises(convert.DataError, match="done"):
        convert.analyse(synthetic(511, done=False))


def test_undecided_bit_fails():
    table = synthetic(511)
    table["v(data3)"] = np.full_like(table["time"], 0.9)
    with pytest.raises(convert.DataError, match="logic level"):
        convert.analyse(table)


def test_round_trip_through_file(tmp_path):
    path = tmp_path / "convert.dat"
    write(path, synthetic(767, vin=1.1242676))
    figures = convert.analyse(convert.read_table(str(path)))
    assert figures["code"] == 767
    assert figures["code_error_lsb"] == 0


def test_missing_file_fails(tmp_path):
    with pytest.raises(convert.DataError, match="no such file"):
        convert.read_table(str(tmp_path / "convert.dat"))


def test_missing_column_fails(tmp_path):
    table = synthetic(511)
    path = tmp_path / "convert.dat"
    write(path, table, [name for name in table if name != "i(vvrefh)"])
    with pytest.raises(convert.DataError, match="columns missing"):
        convert.read_table(str(path))


def test_garbled_file_fails(tmp_path):
    shutil.copy(os.path.join(ROOT, "tests", "cases", "convert_garbled.dat"), tmp_path / "convert.dat")
    with pytest.raises(convert.DataError):
        convert.read_table(str(tmp_path / "convert.dat"))


def test_script_exits_non_zero_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "convert.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout
