import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import linearity  # noqa: E402
import model  # noqa: E402
import model_params  # noqa: E402
import model_sim  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 1.5 / 1024


def with_offset(lsb_count, gain=1.0):
    params = model_params.ideal()
    params["offset"] = [lsb_count * LSB * params["weight_msb"][0]]
    params["tap_msb"] = [tap * gain for tap in params["tap_msb"]]
    params["tap_lsb"] = [tap * gain for tap in params["tap_lsb"]]
    return params


def test_ideal_transitions():
    params = model_params.ideal()
    for code in (1, 31, 32, 33, 511, 512, 1023):
        assert model.transition(params, code) == pytest.approx(code * LSB, abs=1e-12)


@pytest.mark.parametrize("offset", [3.0, -3.0])
def test_offset_moves_transitions_its_own_way(offset):
    # a positive offset keeps comp low longer, so every transition lies higher
    params = with_offset(offset)
    assert model.transition(params, 1) == pytest.approx((1 + offset) * LSB, abs=1e-12)
    assert model.transition(params, 1023) == pytest.approx((1023 + offset) * LSB, abs=1e-12)


@pytest.mark.parametrize("offset", [12.0, -12.0])
def test_ramp_ends_follow_offset_and_gain(offset):
    params = with_offset(offset, gain=1.02)
    start, stop = model.ramp_range(params)
    assert start == pytest.approx(model.transition(params, 1) - model.RAMP_MARGIN_LSB * LSB)
    assert stop == pytest.approx(model.transition(params, 1023) + model.RAMP_MARGIN_LSB * LSB)
    assert stop - start > 1022 * 1.02 * LSB


@pytest.mark.parametrize("offset", [9.0, -9.0])
def test_ramp_counts_every_code_with_offset_beyond_margin(tmp_path, offset):
    # a ramp overdriven by the margin alone would leave an end code without a hit
    params = with_offset(offset)
    path = tmp_path / "params.txt"
    model_params.write(path, params)
    image = model_sim.build(tmp_path)

    fixed = (-model.RAMP_MARGIN_LSB * LSB, (1024 + model.RAMP_MARGIN_LSB) * LSB)
    codes = model_sim.run(image, path, tmp_path / "fixed.txt", "ramp", 2400, start=fixed[0], stop=fixed[1],
                          vin_step_ns=250)
    with pytest.raises(linearity.LinearityError):
        linearity.code_density(codes, min_hits=2)

    start, stop = model.ramp_range(params)
    conversions = math.ceil((stop - start) / LSB * 2.2)
    codes = model_sim.run(image, path, tmp_path / "own.txt", "ramp", conversions, start=start, stop=stop,
                          vin_step_ns=250)
    density = linearity.code_density(codes, min_hits=2)
    assert density["missing_codes"] == 0


def test_threshold_between_nearest_levels_in_any_order():
    pairs = [(0.752, False), (0.749, True), (0.751, False), (0.750, True), (0.748, True)]
    middle, below, above = model.threshold(pairs)
    assert (below, above) == (0.750, 0.751)
    assert middle == pytest.approx(0.7505)
    assert model.threshold(list(reversed(pairs)))[0] == pytest.approx(0.7505)


@pytest.mark.parametrize("pairs", [
    [(0.749, True), (0.750, True)],
    [(0.749, False), (0.750, False)],
    [(0.749, True), (0.750, False), (0.751, True)],
    [],
])
def test_threshold_fails_without_one_clean_crossing(pairs):
    with pytest.raises(model.BlockError):
        model.threshold(pairs)


# taps and weights

def test_taps_at_vcom_give_the_weights():
    taps = model.read_taps(CASES / "model_taps_ideal.txt")
    assert taps["weight_msb"] == pytest.approx(32 / 33)
    assert taps["weight_lsb"] == pytest.approx(1 / 33)
    assert taps["tap_msb"][32] == pytest.approx(1.5)
    assert (taps["vx"], taps["vxr"]) == (0.9, 0.9)


def test_floating_plates_pulled_off_vcom_fail():
    with pytest.raises(model.BlockError, match="vx sits at 0.0750 V"):
        model.read_taps(CASES / "model_taps_vx_low.txt")


@pytest.mark.parametrize("row, level, passes", [
    (0, 0.909, True),
    (1, 0.891, True),
    (0, 0.911, False),
    (1, 0.889, False),
])
def test_each_plate_within_ten_millivolts_of_vcom(tmp_path, row, level, passes):
    lines = (CASES / "model_taps_ideal.txt").read_text().splitlines()
    fields = lines[1 + row].split()
    fields[7] = f"{level:.15e}"
    lines[1 + row] = " ".join(fields)
    path = tmp_path / "model_taps.txt"
    path.write_text("\n".join(lines) + "\n")
    if passes:
        assert model.read_taps(path)["vx" if row == 0 else "vxr"] == level
    else:
        with pytest.raises(model.BlockError):
            model.read_taps(path)


# settling paths

def test_settle_steps_follow_the_trial_sequence():
    steps = model.settle_steps("a")
    msb, lsb = steps["msb"], steps["lsb"]
    assert msb[0] == (("vin", model.SETTLE_PATHS["a"][0]), 16)
    assert msb[1] == (("tap", 16), 24)
    assert msb[4] == (("tap", 22), 21)
    # after bit 5 the msb plate keeps its last step, 21 back to 20
    assert all(step == (("tap", 21), 20) for step in msb[5:])
    assert all(step == (None, 0) for step in lsb[:5])
    assert lsb[5] == (("tap", 0), 16)
    assert lsb[9] == (("tap", 22), 21)


@pytest.mark.parametrize("name", sorted(model.SETTLE_PATHS))
def test_settle_paths_are_conversions_of_their_inputs(name):
    # each trial is kept exactly when the ideal converter would keep it
    vin, codes = model.SETTLE_PATHS[name]
    code = round(vin / LSB - 0.5)
    word = 0
    for n, (msb, lsb) in enumerate(codes):
        bit = 1 << (9 - n)
        assert 32 * msb + lsb == word | bit
        if code & bit:
            word |= bit


@pytest.mark.parametrize("vdd", [1.7, 1.8, 1.9])
def test_settle_paths_keep_vx_between_the_rails(vdd):
    for vin, codes in model.SETTLE_PATHS.values():
        for msb, lsb in codes:
            vx = 0.9 + 32 / 33 * (msb * 1.5 / 32 - vin) + 1 / 33 * lsb * 1.5 / 32
            assert 0 < vx < vdd


def test_settle_paths_pass_the_slow_taps_both_ways():
    rising, falling = set(), set()
    for name in model.SETTLE_PATHS:
        for start, now in model.settle_steps(name)["msb"]:
            if start[0] == "tap" and start[1] != now:
                (rising if now > start[1] else falling).add(now)
    assert {20, 21, 22} <= falling
    assert {22, 23} <= rising


def test_path_lines_drive_the_path_from_its_input():
    source, path = model.path_lines("b")
    assert source.split()[:3] == ["vin_b", "in_b", "0"]
    assert float(source.split()[3]) == pytest.approx(727.5 * LSB)
    assert path.split()[1:12] == [f"b{bit}" for bit in range(9, -1, -1)] + ["in_b"]
    assert path.split()[-3:] == ["pmb", "plb", "dac_path"]


def test_code_sources_switch_after_each_decision():
    lines = model.code_sources("a", 1.8)
    assert len(lines) == 10
    bit9 = lines[9]
    assert bit9.startswith("va9 a9 0 pwl(0 1.8")
    # bit 8 is set for the bit-8 trial, 16 ns after the bit-9 decision, and cleared after its own
    bit8 = lines[8].split("pwl(")[1].rstrip(")").split()
    times = np.array([float(value) for value in bit8[0::2]])
    values = np.array([float(value) for value in bit8[1::2]])
    first_high = times[np.argmax(values > 0)]
    assert first_high == pytest.approx(model.SETTLE_FIRST_DECISION_S + model.SETTLE_CODE_LAG_S)
    assert values[-1] == 0
    assert np.all(np.diff(times) > 0)
