import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import linearity  # noqa: E402
from linearity import LinearityError  # noqa: E402

CODES = 1024
LENGTH = 1024
CYCLES = 511


def ramp(transitions, start=-5.0, stop=CODES + 5.0, step=1 / 64):
    """Codes of a quantizer with the given transitions T_1 .. T_N-1 for a linear ramp."""
    # half a step off the grid, so that no sample lands exactly on a transition
    inputs = np.arange(start + step / 2, stop, step)
    return np.searchsorted(transitions, inputs, side="right")


def transitions_from_widths(widths):
    """Transitions starting at 1 LSB from the widths of the inner codes 1 .. N-2."""
    return 1 + np.concatenate(([0.0], np.cumsum(widths)))


def widths(changes):
    result = np.ones(CODES - 2)
    for code, width in changes.items():
        result[code - 1] = width
    return result


def expected_inl(transitions):
    lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    return 1 + (transitions - transitions[0]) / lsb - np.arange(1, CODES)


def sine(amplitude, cycles=CYCLES, noise=0.0, spurs=(), seed=1):
    samples = np.arange(LENGTH)
    signal = 512 + amplitude * np.sin(2 * np.pi * cycles * samples / LENGTH + 0.3)
    for spur, level in spurs:
        signal += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * spur * samples / LENGTH + 1.1)
    signal += np.random.default_rng(seed).normal(0, noise, LENGTH) if noise else 0
    return np.clip(np.floor(signal), 0, CODES - 1).astype(int)


# ideal quantizer

def test_ideal_ramp():
    step = 1 / 32.37
    result = linearity.code_density(ramp(np.arange(1, CODES, dtype=float), step=step))
    assert result["missing_codes"] == 0
    assert result["hits_mean"] == pytest.approx(32.37, abs=0.01)
    assert result["hits_min"] in (32, 33)
    assert np.all(np.isnan(result["dnl"][[0, CODES - 1]]))
    assert np.nanmax(np.abs(result["dnl"])) < 1.2 / 32
    assert len(result["inl"]) == CODES - 1
    assert np.max(np.abs(result["inl"])) < 1.2 / 32
    assert np.allclose(result["transitions"], np.arange(1, CODES), atol=1.2 / 32)


def test_ideal_ramp_from_file(tmp_path):
    path = tmp_path / "codes_ramp.txt"
    codes = ramp(np.arange(1, CODES, dtype=float), step=1 / 20)
    path.write_text("\n".join(str(code) for code in codes) + "\n")
    result = linearity.code_density(linearity.read_codes(path))
    assert result["missing_codes"] == 0
    assert result["hits_mean"] == pytest.approx(20, abs=1e-9)
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-9)


# missing and wide codes, in both orders

@pytest.mark.parametrize("missing, wide, inl_worst", [(300, 700, -0.883), (700, 300, 0.874)])
def test_missing_and_wide_code(missing, wide, inl_worst):
    code_widths = widths({missing: 0.0, wide: 1.6})
    transitions = transitions_from_widths(code_widths)
    result = linearity.code_density(ramp(transitions))
    mean = code_widths.mean()

    assert result["missing_codes"] == 1
    assert list(result["missing"]) == [missing]
    assert result["dnl"][missing] == -1
    assert result["dnl"][wide] == pytest.approx(1.6 / mean - 1, abs=0.02)
    assert result["dnl"][wide] == pytest.approx(0.6, abs=0.02)
    assert result["dnl_lsb"] == -1

    # inl[k - 1] is INL at transition k, and the step from k to k + 1 is DNL_k
    inl = result["inl"]
    assert inl[missing] - inl[missing - 1] == pytest.approx(-1, abs=1e-9)
    assert inl[wide] - inl[wide - 1] == pytest.approx(0.6, abs=0.02)
    assert np.allclose(inl, expected_inl(transitions), atol=0.03)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)
    assert result["inl_lsb"] == pytest.approx(inl_worst, abs=0.02)


@pytest.mark.parametrize("first, second", [(200, 800), (800, 200)])
@pytest.mark.parametrize("narrow, wide, dnl_worst", [(0.2, 1.7, -0.8), (0.4, 1.8, 0.8)])
def test_worst_dnl_sign(first, second, narrow, wide, dnl_worst):
    transitions = transitions_from_widths(widths({first: narrow, second: wide}))
    result = linearity.code_density(ramp(transitions))
    assert result["missing_codes"] == 0
    assert result["dnl"][first] == pytest.approx(narrow - 1, abs=0.02)
    assert result["dnl"][second] == pytest.approx(wide - 1, abs=0.02)
    assert result["dnl_lsb"] == pytest.approx(dnl_worst, abs=0.02)


# gain and offset alone

@pytest.mark.parametrize("offset", [3.7, -2.3])
def test_gain_and_offset_leave_no_inl(offset):
    gain = 1.01
    transitions = gain * np.arange(1, CODES) + offset
    start, step = -10.0, 1 / 40
    result = linearity.code_density(ramp(transitions, start=start, stop=gain * CODES + offset + 10, step=step))

    assert result["missing_codes"] == 0
    assert result["hits_mean"] == pytest.approx(gain * 40, abs=0.01)
    assert np.max(np.abs(result["inl"])) < 1.2 / 40
    assert abs(result["inl_lsb"]) < 1.2 / 40
    assert np.nanmax(np.abs(result["dnl"])) < 1.2 / 40

    # T_k placed back on the ramp's own input scale finds the drawn transitions
    found = start + result["transitions_hits"] * step
    assert np.allclose(found, transitions, atol=step)
    fit_free = found - np.arange(1, CODES)
    assert np.max(np.abs(fit_free)) > 5


# overdrive against offset

@pytest.mark.parametrize("offset, end", [(3.5, "1023"), (-3.5, "code 0 ")])
def test_offset_beyond_overdrive_fails(offset, end):
    transitions = np.arange(1, CODES, dtype=float) + offset
    with pytest.raises(LinearityError, match=end):
        linearity.code_density(ramp(transitions, start=-2, stop=CODES + 2))


@pytest.mark.parametrize("offset", [3.5, -3.5])
def test_overdrive_beyond_offset_passes(offset):
    transitions = np.arange(1, CODES, dtype=float) + offset
    result = linearity.code_density(ramp(transitions, start=-8, stop=CODES + 8))
    assert result["missing_codes"] == 0
    assert abs(result["inl_lsb"]) < 0.02


def test_too_few_hits_fails():
    transitions = np.arange(1, CODES, dtype=float)
    assert linearity.code_density(ramp(transitions, step=1 / 20))["hits_mean"] == pytest.approx(20)
    with pytest.raises(LinearityError, match="hits"):
        linearity.code_density(ramp(transitions, step=1 / 20), min_hits=32)
    with pytest.raises(LinearityError, match="hits"):
        linearity.code_density(ramp(transitions, step=1 / 10))


@pytest.mark.parametrize("codes", [[], [0, 1024, 1023], [0, -1, 1023], [0, 3.5, 1023], [[0, 1], [2, 3]]])
def test_bad_ramp_record_fails(codes):
    with pytest.raises(LinearityError):
        linearity.code_density(np.array(codes))


# spectrum

def test_ideal_sine():
    result = linearity.spectrum(sine(511.5), CYCLES)
    ideal = 6.02 * 10 + 1.76
    assert result["sndr_db"] == pytest.approx(ideal, abs=0.3)
    assert result["enob"] == pytest.approx(10, abs=0.05)
    assert result["signal_dbfs"] == pytest.approx(0, abs=0.05)
    assert result["sfdr_db"] > result["sndr_db"]
    assert len(result["frequency"]) == LENGTH // 2
    assert result["frequency"][CYCLES - 1] == pytest.approx(CYCLES / LENGTH)
    assert result["frequency"][-1] == 0.5
    assert result["spectrum_dbfs"][CYCLES - 1] == pytest.approx(result["signal_dbfs"])


def test_half_amplitude_sine():
    full = linearity.spectrum(sine(511.5), CYCLES)
    half = linearity.spectrum(sine(255.75), CYCLES)
    assert half["signal_dbfs"] - full["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)
    assert half["sndr_db"] == pytest.approx(full["sndr_db"] - 6.02, abs=0.4)


@pytest.mark.parametrize("noise", [1.0, 3.0])
def test_sine_with_noise(noise):
    amplitude = 460.0
    expected = 10 * math.log10(amplitude**2 / 2 / (noise**2 + 1 / 12))
    result = linearity.spectrum(sine(amplitude, noise=noise), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected, abs=0.5)
    assert result["enob"] == pytest.approx((expected - 1.76) / 6.02, abs=0.5 / 6.02)


@pytest.mark.parametrize("spurs", [((101, -45), (301, -55)), ((101, -55), (301, -45))])
def test_sfdr_takes_the_larger_spur(spurs):
    result = linearity.spectrum(sine(460.0, spurs=spurs), CYCLES)
    assert result["sfdr_db"] == pytest.approx(45, abs=0.3)
    assert result["sndr_db"] == pytest.approx(10 * math.log10(1 / (10**-4.5 + 10**-5.5)), abs=1)


def test_wrong_bin_fails():
    with pytest.raises(LinearityError, match="largest bin is 509"):
        linearity.spectrum(sine(511.5, cycles=509), CYCLES)


def test_garbled_sine_fails():
    noise = np.random.default_rng(3).integers(0, CODES, LENGTH)
    with pytest.raises(LinearityError, match="largest bin"):
        linearity.spectrum(noise, CYCLES)
    with pytest.raises(LinearityError, match="largest bin"):
        linearity.spectrum(np.full(LENGTH, 512), CYCLES)
    with pytest.raises(LinearityError):
        linearity.spectrum(np.append(sine(511.5)[:-1], 1024), CYCLES)


@pytest.mark.parametrize("length, cycles", [(1000, 511), (1024, 510), (1024, 513), (1024, 512), (1024, 0), (1024, 511.5)])
def test_bad_record_length_or_cycles_fails(length, cycles):
    with pytest.raises(LinearityError):
        linearity.spectrum(sine(511.5)[:length], cycles)


def test_cycles_sharing_a_factor_with_the_length_fail():
    with pytest.raises(LinearityError, match="coprime"):
        linearity.spectrum(sine(511.5, cycles=510), 510)


# record files

def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0\n512\n 1023 \n")
    codes = linearity.read_codes(path, count=3)
    assert codes.tolist() == [0, 512, 1023]
    assert np.issubdtype(codes.dtype, np.integer)


def test_missing_file_fails(tmp_path):
    with pytest.raises(LinearityError, match="missing"):
        linearity.read_codes(tmp_path / "codes_ramp.txt")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    with pytest.raises(LinearityError, match="empty"):
        linearity.read_codes(path)


@pytest.mark.parametrize("text", ["0\n12 13\n5\n", "0\nabc\n", "0\n1.5\n", "0\n\n5\n", "0\n0x10\n"])
def test_garbled_line_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(LinearityError, match="line 2"):
        linearity.read_codes(path)


@pytest.mark.parametrize("code", ["1024", "-1"])
def test_code_out_of_range_fails(tmp_path, code):
    path = tmp_path / "codes.txt"
    path.write_text(f"0\n{code}\n")
    with pytest.raises(LinearityError, match="outside"):
        linearity.read_codes(path)


@pytest.mark.parametrize("count", [2, 4])
def test_wrong_count_fails(tmp_path, count):
    path = tmp_path / "codes.txt"
    path.write_text("0\n512\n1023\n")
    with pytest.raises(LinearityError, match="expected"):
        linearity.read_codes(path, count=count)
