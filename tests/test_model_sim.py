import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_params  # noqa: E402
import model_sim  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LSB = 1.5 / 1024
WEIGHT_MSB = 32 / 33


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model_sim.build(tmp_path_factory.mktemp("model"))


def params_file(folder, name="params.txt", **changes):
    params = model_params.ideal()
    params.update(changes)
    path = folder / name
    model_params.write(path, params)
    return path


def dc_codes(image, folder, params, vin_lsb, conversions=2, **settings):
    return model_sim.run(image, params, folder / "codes.txt", "dc", conversions, vin=vin_lsb * LSB, **settings)


# ideal parameters

def test_ideal_codes_either_side_of_msb_boundaries(image, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    params = params_file(tmp_path)
    inputs = [0.25, 1023.75] + [32 * m + side for m in (1, 15, 16, 17, 31) for side in (-0.25, 0.25)]
    for vin_lsb in inputs:
        codes = dc_codes(image, tmp_path, params, vin_lsb)
        assert list(codes) == [math.floor(vin_lsb)] * 2, vin_lsb


def test_taps_scale_with_the_reference(image, tmp_path):
    params = params_file(tmp_path)
    codes = dc_codes(image, tmp_path, params, 0.8 * 300.25, vrefh=1.2)
    assert list(codes) == [300, 300]


@pytest.mark.parametrize("vdd", [1.7, 1.8, 1.9])
def test_range_one_codes_follow_vdd(image, tmp_path, vdd):
    params = params_file(tmp_path)
    for code in (0, 300, 511, 512, 1023):
        codes = model_sim.run(image, params, tmp_path / "codes.txt", "dc", 2, vin=(code + 0.25) * vdd / 1024,
                              range=1, vdd=vdd)
        assert list(codes) == [code, code], (vdd, code)


def test_range_zero_ignores_vdd(image, tmp_path):
    params = params_file(tmp_path)
    assert list(dc_codes(image, tmp_path, params, 700.25, range=0, vdd=1.7)) == [700, 700]


# analog terms

@pytest.mark.parametrize("offset_lsb, code", [(2, 98), (-2, 102)])
def test_offset_moves_codes_against_its_sign(image, tmp_path, offset_lsb, code):
    params = params_file(tmp_path, offset=[offset_lsb * LSB * WEIGHT_MSB])
    assert list(dc_codes(image, tmp_path, params, 100.25)) == [code, code]


def test_unsettled_plate_keeps_part_of_the_previous_tap(image, tmp_path):
    # bit 8 trial at tap 8 with 60 % of the step down from tap 16 still on the plate
    settle = [0.0] * 10
    settle[8] = 0.6
    params = params_file(tmp_path, settle_msb=settle)
    assert list(dc_codes(image, tmp_path, params, 384.25)) == [255, 255]
    settle[8] = 0.4
    params = params_file(tmp_path, settle_msb=settle)
    assert list(dc_codes(image, tmp_path, params, 384.25)) == [384, 384]


def test_sampling_delay_lags_a_ramp(image, tmp_path):
    # 16 LSB a conversion is 4 LSB/us, so 1 us of delay reads 4 LSB low
    conversions = 48
    ramp = {"start": 0.5 * LSB, "stop": (0.5 + 16 * conversions) * LSB}
    plain = model_sim.run(image, params_file(tmp_path), tmp_path / "plain.txt", "ramp", conversions, **ramp)
    late = params_file(tmp_path, "late.txt", delay_s=[1e-6] * model_params.DELAY_POINTS)
    delayed = model_sim.run(image, late, tmp_path / "delayed.txt", "ramp", conversions, **ramp)
    assert list(plain) == [16 * j for j in range(conversions)]
    assert list(delayed[1:]) == [16 * j - 4 for j in range(1, conversions)]

    # a delay of 2 us/V on a table from 0.2 to 1 V, held at its ends
    table = list(np.linspace(0.2, 1.0, model_params.DELAY_POINTS))
    rising = params_file(tmp_path, "rising.txt", delay_vin=table, delay_s=[2e-6 * v for v in table])
    codes = model_sim.run(image, rising, tmp_path / "rising_codes.txt", "ramp", conversions, **ramp)
    vin = (0.5 + 16 * np.arange(conversions)) * LSB
    delay = 2e-6 * vin.clip(0.2, 1.0)
    expected = np.floor(vin / LSB - delay * 4e6).clip(0)
    assert np.abs(codes - expected).max() <= 1


@pytest.mark.parametrize("name", ["noise_sampling", "noise_comparator"])
def test_noise_is_seeded_and_scaled(image, tmp_path, name):
    conversions = 400
    spreads = []
    for scale in (1, 2):
        params = params_file(tmp_path, **{name: [scale * LSB * WEIGHT_MSB]})
        codes = dc_codes(image, tmp_path, params, 500.5, conversions)
        spreads.append(codes.std())
        assert abs(codes.mean() - 500) < 0.3 * scale
    again = dc_codes(image, tmp_path, params, 500.5, conversions)
    other = dc_codes(image, tmp_path, params_file(tmp_path, **{name: [2 * LSB * WEIGHT_MSB]}, seed=[2]),
                     500.5, conversions)
    assert 0.8 < spreads[0] < 1.3
    assert 1.7 < spreads[1] / spreads[0] < 2.3
    assert list(again) == list(codes)
    assert list(other) != list(codes)


# records

def test_ramp_hits_every_code_in_order(image, tmp_path):
    conversions = 2060
    codes = model_sim.run(image, params_file(tmp_path), tmp_path / "ramp.txt", "ramp", conversions,
                          start=-2.1 * LSB, stop=(-2.1 + 0.5 * conversions) * LSB, vin_step_ns=250)
    expected = np.floor(-2.1 + 0.5 * np.arange(conversions)).clip(0, 1023)
    assert list(codes) == list(expected.astype(int))
    assert np.all(np.bincount(codes, minlength=1024) >= 2)


def test_sine_is_timed_from_the_first_conversion(image, tmp_path):
    conversions = 64
    frequency = 3 / (conversions * 4e-6)
    codes = model_sim.run(image, params_file(tmp_path), tmp_path / "sine.txt", "sine", conversions,
                          offset=0.75, amplitude=0.6, frequency=frequency)
    # sampled 5 clocks into each conversion, one clk_sar delay late, on the input of 5 ns before
    t = 1250e-9 + 4e-6 * np.arange(conversions) + 5e-9
    expected = np.floor((0.75 + 0.6 * np.sin(2 * np.pi * frequency * t)) / LSB)
    assert np.abs(codes - expected).max() <= 1


# faults

@pytest.mark.parametrize("case", ["garbled", "wrong_index", "unknown_name", "missing_value"])
def test_bad_parameter_file_fails(image, tmp_path, case):
    with pytest.raises(model_sim.ModelSimError):
        dc_codes(image, tmp_path, os.path.join(CASES, f"model_params_{case}.txt"), 100.25)
    assert not (tmp_path / "codes.txt").exists() or (tmp_path / "codes.txt").read_text() == ""


def test_range_other_than_zero_or_one_fails(image, tmp_path):
    with pytest.raises(model_sim.ModelSimError, match="neither 0 nor 1"):
        dc_codes(image, tmp_path, params_file(tmp_path), 100.25, range=0.5)


def test_missing_parameter_file_fails(image, tmp_path):
    with pytest.raises(model_sim.ModelSimError):
        dc_codes(image, tmp_path, tmp_path / "absent.txt", 100.25)
    result = subprocess.run(["vvp", "-n", str(image), f"+params={tmp_path / 'absent.txt'}",
                             f"+out={tmp_path / 'codes.txt'}", "+mode=dc", "+vin=0.1", "+conversions=1"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "absent.txt" in result.stdout + result.stderr


def test_dones_that_stop_fail(image, tmp_path):
    # clk_sar held back for a second never reaches the logic inside the record
    params = params_file(tmp_path, clk_sar_delay=[1.0])
    with pytest.raises(model_sim.ModelSimError, match="no done"):
        dc_codes(image, tmp_path, params, 100.25)
    assert (tmp_path / "codes.txt").read_text() == ""


@pytest.mark.parametrize("case", ["short", "garbled", "out_of_range"])
def test_bad_output_fails(case):
    with pytest.raises(model_sim.ModelSimError):
        model_sim.read_codes(os.path.join(CASES, f"model_codes_{case}.txt"), 4)


def test_short_and_long_output_fail():
    path = os.path.join(CASES, "model_codes_short.txt")
    assert list(model_sim.read_codes(path, 3)) == [511, 512, 513]
    for conversions in (2, 4):
        with pytest.raises(model_sim.ModelSimError):
            model_sim.read_codes(path, conversions)


def test_missing_output_fails(tmp_path):
    with pytest.raises(model_sim.ModelSimError):
        model_sim.read_codes(tmp_path / "absent.txt", 1)


@pytest.mark.parametrize("mode, settings", [("square", {"vin": 0.1}), ("dc", {}), ("dc", {"vin": 0.1, "stop": 1.0}),
                                            ("sine", {"offset": 0.75, "amplitude": 0.5})])
def test_bad_settings_fail(image, tmp_path, mode, settings):
    with pytest.raises(model_sim.ModelSimError):
        model_sim.run(image, params_file(tmp_path), tmp_path / "codes.txt", mode, 1, **settings)
