import importlib.util
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest
from printed import figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "lag.py"

spec = importlib.util.spec_from_file_location("lag", SCRIPT)
lag = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lag)

VDD = 1.8
VREFH = 1.5
LSB = VREFH / 1024
WEIGHT = 0.87
OFFSET = 0.4e-3
RST_DELAY = 6e-9
STOP = 8.2e-6
LAGS = (1.5e-9, 2.0e-9, 2.6e-9, 3.1e-9, 1.8e-9)
MSB_STEP = -0.02


def synthetic(lags=LAGS, weight=WEIGHT, weights=None, falling_weights=None, errors=(0, 0, 0, 0, 0),
              plate_delays=(0, 0, 0, 0, 0), plate_offset=0.0, falling_first=False, rst_high=False, late=None,
              stop=STOP, msb_step=MSB_STEP, stuck=None):
    """A lag.sp run whose held vx - vxr trails each ramp by lags[level] and whose pm trails vin_src.

    Each ramp crosses its level at the nominal fall and boost falls RST_DELAY later, so that the
    input differs by 7 mV between the two samplings of a level. msb sits at the level in each hold
    and steps by msb_step from 200 ns to 450 ns after the fall, and the held charge follows it with
    the level's weight, or with falling_weights[level] in a falling sampling. errors[level] adds a static error to the sampled value, and stuck holds
    every sampling at that input. vxr steps by 5 mV at every sampling, so that vx alone would
    misread each lag by about 5 ns."""
    weights = weights or (weight,) * len(lag.LEVELS)
    falling_weights = falling_weights or weights
    time = np.arange(round(stop / 1e-9) + 1) * 1e-9
    table = {"time": time}
    sample = np.zeros_like(time)
    rst = np.zeros_like(time)
    vin_src = np.full_like(time, lag.LEVELS[0] - lag.SLOPE * 150e-9)
    pm = np.zeros_like(time)
    msb = np.full_like(time, lag.LEVELS[0])
    vxr = np.full_like(time, 0.9)
    held = np.zeros_like(time)

    for index in range(2 * len(lag.LEVELS)):
        level = lag.LEVELS[index // 2]
        fall = lag.FIRST_FALL_S + index * lag.PERIOD_S
        instant = fall + (late if late and index == 3 else RST_DELAY)
        sign = 1 if (index % 2 == 0) != falling_first else -1

        # sample and boost high for 300 ns, boost crossing vdd/2 at the instant
        sample += np.interp(time, [fall - 301e-9, fall - 300e-9, fall - 1e-9, fall], [0, VDD, VDD, 0], 0, 0)
        rst += np.interp(time, [fall - 301e-9, fall - 300e-9, instant - 1e-9, instant + 1e-9], [0, VDD, VDD, 0], 0, 0)

        # ramp from 150 ns before to 30 ns after, held level outside
        window = (time >= fall - 150e-9) & (time < fall + lag.PERIOD_S - 150e-9)
        ramp = level + sign * lag.SLOPE * np.clip(time - fall, -150e-9, 30e-9)
        vin_src = np.where(window, ramp, vin_src)
        delayed = level + sign * lag.SLOPE * np.clip(time - fall - plate_delays[index // 2], -150e-9, 30e-9)
        pm = np.where(window, delayed + plate_offset, pm)

        # msb at the level from the sampling to the next, stepped inside the hold
        span = (time >= fall - 300e-9) & (time < fall + lag.PERIOD_S - 300e-9)
        stepped = (time >= fall + 200e-9) & (time < fall + 450e-9)
        msb = np.where(span, level + np.where(stepped, msb_step, 0.0), msb)

        # held from the instant until the next reset
        source = level + sign * lag.SLOPE * (instant - fall) if stuck is None else stuck
        hold = (time >= instant + 2e-9) & (time < fall + lag.PERIOD_S - 300e-9)
        vxr = np.where(hold, 0.9 + 0.005 * (index + 1), vxr)
        gain = weights[index // 2] if sign > 0 else falling_weights[index // 2]
        value = OFFSET + gain * (msb - source + sign * lag.SLOPE * lags[index // 2] + errors[index // 2])
        held = np.where(hold, value, held)

    table["v(vin_src)"] = vin_src
    table["v(sample)"] = sample
    table["v(boost)"] = np.full_like(time, VDD) if rst_high else rst
    table["v(vx)"] = vxr + held
    table["v(vxr)"] = vxr
    table["v(pm)"] = pm
    table["v(msb)"] = msb
    return table


def write(directory, table):
    names = ["time"] + lag.NAMES
    with open(directory / "lag.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return directory


def run(directory):
    return subprocess.run(
        [sys.executable, str(SCRIPT)],
        env={"SIGNOFF_DIR": str(directory), "SIGNOFF_VREFH": str(VREFH)},
        capture_output=True,
        text=True,
    )


# lag at each level

@pytest.fixture
def vrefh(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFH", str(VREFH))


def test_known_lags_and_weight():
    inputs, weights, result, errors = lag.lags(lag.samplings(synthetic()))
    assert inputs == pytest.approx(lag.LEVELS, abs=1e-9)
    assert weights == pytest.approx(np.full(5, WEIGHT), abs=1e-6)
    assert result == pytest.approx(np.array(LAGS), abs=0.01e-9)
    assert errors == pytest.approx(np.zeros(5), abs=1e-7)


def test_zero_lag_reads_zero():
    _, weights, result, _ = lag.lags(lag.samplings(synthetic(lags=(0, 0, 0, 0, 0))))
    assert weights == pytest.approx(np.full(5, WEIGHT), abs=1e-6)
    assert result == pytest.approx(np.zeros(5), abs=0.01e-9)


def test_weight_of_each_level():
    # a weight that moves with vx must not bend the lag or read as a static error
    weights = (0.85, 0.87, 0.853, 0.875, 0.888)
    _, found, result, errors = lag.lags(lag.samplings(synthetic(weights=weights)))
    assert found == pytest.approx(np.array(weights), abs=1e-6)
    assert result == pytest.approx(np.array(LAGS), abs=0.01e-9)
    assert errors == pytest.approx(np.zeros(5), abs=1e-7)


def test_known_static_errors():
    # errors about their mean: 0.5 LSB at the top and -0.3 LSB at 0.45 V
    errors = np.array([0.0, -0.3, 0.0, 0.0, 0.5]) * LSB
    _, _, result, found = lag.lags(lag.samplings(synthetic(errors=tuple(errors))))
    assert found == pytest.approx(errors - np.mean(errors), abs=1e-7)
    assert result == pytest.approx(np.array(LAGS), abs=0.01e-9)


def test_stuck_switch_reads_a_large_error(tmp_path, capsys, vrefh):
    # a held charge that does not follow vin has no lag to speak of, and its static error shows it
    lag.main(write(tmp_path, synthetic(stuck=0.5)))
    out = figures(capsys.readouterr().out)
    assert out["held_error_lsb"] > 100


@pytest.mark.parametrize("lags", [LAGS, LAGS[::-1]])
def test_worst_and_spread_in_both_orders(tmp_path, capsys, vrefh, lags):
    lag.main(write(tmp_path, synthetic(lags=lags)))
    out = figures(capsys.readouterr().out)
    for level, value in zip(lag.LEVELS, lags):
        assert out[f"lag_{round(level * 1000)}mv_ns"] == pytest.approx(value * 1e9, abs=0.01)
    assert out["held_weight_min"] == pytest.approx(WEIGHT, abs=1e-6)
    assert out["held_weight_max"] == pytest.approx(WEIGHT, abs=1e-6)
    assert out["lag_ns"] == pytest.approx(3.1, abs=0.01)
    assert out["lag_spread_ns"] == pytest.approx(1.6, abs=0.01)


def test_known_lags_end_to_end(tmp_path):
    result = run(write(tmp_path, synthetic(errors=(0, 0, 0, 0.2 * LSB, -0.2 * LSB))))
    assert result.returncode == 0
    out = figures(result.stdout)
    assert out["lag_980mv_ns"] == pytest.approx(3.1, abs=0.01)
    assert out["lag_ns"] == pytest.approx(3.1, abs=0.01)
    assert out["lag_spread_ns"] == pytest.approx(1.6, abs=0.01)
    assert out["held_error_980mv_lsb"] == pytest.approx(0.2, abs=0.001)
    assert out["held_error_lsb"] == pytest.approx(0.2, abs=0.001)


def test_negative_worst_error(tmp_path):
    # -0.5 LSB at the top is 0.1 LSB above the others, so the worst error is -0.4 LSB
    result = run(write(tmp_path, synthetic(errors=(0, 0, 0, 0, -0.5 * LSB))))
    assert result.returncode == 0
    out = figures(result.stdout)
    assert out["held_error_1400mv_lsb"] == pytest.approx(-0.4, abs=0.001)
    assert out["held_error_100mv_lsb"] == pytest.approx(0.1, abs=0.001)
    assert out["held_error_lsb"] == pytest.approx(0.4, abs=0.001)


def test_rising_and_falling_weights_differ(tmp_path):
    # each level's weight is the mean of its two samplings, which leaves the lag exact
    rising = (0.85, 0.87, 0.86, 0.87, 0.87)
    falling = (0.89, 0.87, 0.88, 0.87, 0.87)
    rows = lag.samplings(synthetic(weights=rising, falling_weights=falling))
    _, weights, result, _ = lag.lags(rows)
    assert weights == pytest.approx([0.87] * 5, abs=1e-6)
    assert result == pytest.approx(np.array(LAGS), abs=0.001e-9)
    out = figures(run(write(tmp_path, synthetic(weights=rising, falling_weights=falling))).stdout)
    assert out["held_weight_min"] == pytest.approx(0.87, abs=1e-6)
    assert out["held_weight_max"] == pytest.approx(0.87, abs=1e-6)
    assert out["lag_100mv_ns"] == pytest.approx(1.5, abs=0.001)
    assert out["lag_750mv_ns"] == pytest.approx(2.6, abs=0.001)


def test_figures_to_their_printed_digits(tmp_path):
    # 1.5 V / 1024 is the LSB, so -12.5 LSB at the top prints as exactly -10 about the mean
    result = run(write(tmp_path, synthetic(errors=(0, 0, 0, 0, -12.5 * LSB))))
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    for line in ["held_error_100mv_lsb = 2.5000", "held_error_1400mv_lsb = -10.0000", "held_error_lsb = 10.0000",
                 "lag_ns = 3.1000", "lag_spread_ns = 1.6000", "held_weight_min = 0.870000"]:
        assert line in lines


def test_missing_reference_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREFH", raising=False)
    with pytest.raises(lag.DataError, match="SIGNOFF_VREFH"):
        lag.main(write(tmp_path, synthetic()))


# order of the edges

def test_falling_first_fails(tmp_path):
    # swapped ramps would read every lag as a lead
    with pytest.raises(lag.DataError, match="vin moves"):
        lag.samplings(synthetic(falling_first=True))
    assert run(write(tmp_path, synthetic(falling_first=True))).returncode != 0


def test_slower_ramp_fails(monkeypatch):
    monkeypatch.setattr(lag, "SLOPE", 0.5e6)
    table = synthetic()
    monkeypatch.undo()
    with pytest.raises(lag.DataError, match="vin moves"):
        lag.samplings(table)


@pytest.mark.parametrize("order", [[1, 0, 2, 3, 4, 5, 6, 7, 8, 9], [0, 2, 1, 3, 4, 5, 6, 7, 8, 9]])
def test_samplings_out_of_order_fail(order):
    rows = lag.samplings(synthetic())
    with pytest.raises(lag.DataError, match="alternate"):
        lag.lags([rows[index] for index in order])


def test_unpaired_samplings_fail():
    rows = lag.samplings(synthetic())
    with pytest.raises(lag.DataError, match="pair"):
        lag.lags(rows[:-1])


# runs that must not give a figure

@pytest.mark.parametrize("weight", [0.3, 1.2, -0.87])
def test_weight_out_of_range_fails(weight):
    with pytest.raises(lag.DataError, match="weight"):
        lag.lags(lag.samplings(synthetic(weight=weight)))


@pytest.mark.parametrize("step", [0.0, -0.01, 0.02])
def test_msb_that_does_not_step_fails(step):
    with pytest.raises(lag.DataError, match="msb steps"):
        lag.samplings(synthetic(msb_step=step))


def test_rst_that_never_falls_fails():
    with pytest.raises(lag.DataError, match="no falling edge"):
        lag.samplings(synthetic(rst_high=True))


def test_rst_falling_late_fails():
    with pytest.raises(lag.DataError, match="after sample at sampling 3"):
        lag.samplings(synthetic(late=30e-9))


def test_run_ending_before_a_reading_fails():
    with pytest.raises(lag.DataError, match="ends before sampling 9"):
        lag.samplings(synthetic(stop=8.05e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(lag.DataError, match="no such file"):
        lag.main(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "lag_ns" not in result.stdout


@pytest.mark.parametrize("case, message", [
    ("lag_garbled.txt", "unreadable row"),
    ("lag_missing_column.txt", r"columns missing: v\(pm\)"),
])
def test_bad_input_fails(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "lag.txt")
    with pytest.raises(lag.DataError, match=message):
        lag.main(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "lag_ns" not in result.stdout


# pm behind the source

def test_plate_lags_per_level(tmp_path, capsys, vrefh):
    delays = (1.1e-9, 2.3e-9, 4.0e-9, 41.0e-9, 1.3e-9)
    rows = lag.samplings(synthetic(plate_delays=delays))
    assert lag.plate_lags(rows) == pytest.approx(np.array(delays), abs=0.01e-9)
    lag.main(write(tmp_path, synthetic(plate_delays=delays)))
    out = figures(capsys.readouterr().out)
    assert out["pm_lag_980mv_ns"] == pytest.approx(41.0, abs=0.01)
    assert out["pm_lag_100mv_ns"] == pytest.approx(1.1, abs=0.01)
    assert out["lag_ns"] == pytest.approx(3.1, abs=0.01)


def test_static_plate_offset_reads_no_lag():
    # a drop of 3 mV from vin_src to pm would read 5.1 ns on one edge alone
    rows = lag.samplings(synthetic(plate_delays=(12e-9,) * 5, plate_offset=-3e-3))
    assert lag.plate_lags(rows) == pytest.approx(np.full(5, 12e-9), abs=0.01e-9)
    rows = lag.samplings(synthetic(plate_offset=-3e-3))
    assert lag.plate_lags(rows) == pytest.approx(np.zeros(5), abs=0.01e-9)
    assert rows[0][3] == pytest.approx(3e-3 / lag.SLOPE, abs=0.01e-9)
