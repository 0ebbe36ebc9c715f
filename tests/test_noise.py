import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise  # noqa: E402
from printed import figures  # noqa: E402

FLAT = os.path.join(ROOT, "tests", "cases", "noise_flat")
GARBLED = os.path.join(ROOT, "tests", "cases", "noise_garbled.txt")


def flat_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FLAT, folder)
    return folder


# integration

def test_flat_band_gives_density_times_root_bandwidth():
    frequency = np.logspace(3, 8, 101)
    density = np.full_like(frequency, 10e-9)
    assert noise.band_rms(frequency, density) == pytest.approx(10e-9 * math.sqrt(1e8 - 1e3), rel=1e-3)
    assert noise.band_rms(frequency, 2 * density) == pytest.approx(2e-9 * 10 * math.sqrt(1e8 - 1e3), rel=1e-3)


def test_flicker_band_gives_log_ratio():
    frequency = np.logspace(0, 6, 121)
    density = 1e-6 / np.sqrt(frequency)
    assert noise.band_rms(frequency, density) == pytest.approx(1e-6 * math.sqrt(math.log(1e6)), rel=1e-3)


def test_window_passes_half_over_window_of_white_noise():
    frequency = np.logspace(0, 11, 111)
    density = np.full_like(frequency, 10e-9)
    short = noise.windowed_rms(frequency, density, 0.5e-9)
    long = noise.windowed_rms(frequency, density, 2e-9)
    assert short == pytest.approx(10e-9 / math.sqrt(1e-9), rel=0.01)
    assert long == pytest.approx(short / 2, rel=0.01)


@pytest.mark.parametrize("band_end", [1, 2])
def test_white_tail_beyond_a_band_ending_near_one_over_window(band_end):
    # the closed-form tail carries about 10 % of the power past 1/T and 5 % past 2/T
    window = 1e-6
    frequency = np.logspace(0, math.log10(band_end / window), 121)
    density = np.full_like(frequency, 10e-9)
    assert noise.windowed_rms(frequency, density, window) == pytest.approx(10e-9 / math.sqrt(2 * window), rel=0.005)


def test_single_pole_corner():
    frequency = np.logspace(3, 10, 141)
    gain = 4 / np.sqrt(1 + (frequency / 20e6) ** 2)
    assert noise.corner_frequency(frequency, gain) == pytest.approx(20e6, rel=0.01)
    assert noise.corner_frequency(frequency, 2 * gain) == pytest.approx(20e6, rel=0.01)


def test_flat_gain_has_no_corner():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(noise.DataError):
        noise.corner_frequency(frequency, np.full_like(frequency, 4.0))


def test_attenuation_of_the_array():
    unit = 2e-15 * 3.65**2
    assert noise.attenuation(0) == pytest.approx(32 / 33)
    assert noise.attenuation(50e-15) == pytest.approx(32 * unit / (33 * unit + 50e-15))
    # a drawn array with 30 fF of its own at vx, then 50 fF outside it
    drawn = 32 * unit / (33 * unit + 30e-15)
    assert noise.attenuation(0, drawn) == pytest.approx(drawn)
    assert noise.attenuation(50e-15, drawn) == pytest.approx(32 * unit / (33 * unit + 80e-15))


# whole estimate

def test_flat_case_refers_to_vin(capsys):
    assert noise.main(FLAT, 1.5, 27) == 0
    values = figures(capsys.readouterr().out)
    pole = 50e6
    preamp = 40e-9 * math.sqrt(pole * (math.atan(1e10 / pole) - math.atan(1e2 / pole))) / 4
    latch = 10e-9 / math.sqrt(1e-9)
    unit = 2e-15 * 3.65**2
    # 36 fF of preamp input, 5 fF of routing and 15 fF of reset switch
    weight = 32 * unit / (33 * unit + 56e-15)
    vin = math.hypot(preamp, latch / 4) / weight
    assert values["preamp_gain"] == pytest.approx(4, rel=1e-6)
    assert values["preamp_tau_ns"] == pytest.approx(1e9 / (2 * math.pi * pole), rel=0.01)
    assert values["preamp_noise_uv"] == pytest.approx(preamp * 1e6, rel=0.01)
    assert values["latch_noise_uv"] == pytest.approx(latch * 1e6, rel=0.01)
    assert values["parasitic_ff"] == pytest.approx(56, rel=1e-6)
    assert values["input_noise_uv"] == pytest.approx(vin * 1e6, rel=0.01)
    assert values["input_noise_lsb"] == pytest.approx(vin / (1.5 / 1024), rel=0.01)
    assert values["resistor_noise_ratio"] == pytest.approx(1, rel=1e-3)


def test_reference_scales_the_lsb(capsys):
    noise.main(FLAT, 1.5, 27)
    full = figures(capsys.readouterr().out)["input_noise_lsb"]
    noise.main(FLAT, 0.75, 27)
    half = figures(capsys.readouterr().out)["input_noise_lsb"]
    assert half == pytest.approx(2 * full, rel=1e-5)


# bad input

@pytest.mark.parametrize("name", ["noise_preamp.txt", "noise_latch.txt", "noise_resistor.txt", "noise_figures.txt"])
def test_missing_file_fails(tmp_path, name):
    folder = flat_copy(tmp_path)
    (folder / name).unlink()
    assert noise.main(folder, 1.5, 27) == 1


@pytest.mark.parametrize("name", ["noise_preamp.txt", "noise_latch.txt"])
def test_garbled_spectrum_fails(tmp_path, name):
    folder = flat_copy(tmp_path)
    shutil.copy(GARBLED, folder / name)
    assert noise.main(folder, 1.5, 27) == 1


def test_empty_spectrum_fails(tmp_path):
    folder = flat_copy(tmp_path)
    (folder / "noise_latch.txt").write_text("")
    assert noise.main(folder, 1.5, 27) == 1


def test_garbled_figures_fail(tmp_path):
    folder = flat_copy(tmp_path)
    (folder / "noise_figures.txt").write_text("resistor_ohm = 1e4\ninput_cap_ff = 36\nwindow_ns = nan\narray_weight = 0.97\n")
    assert noise.main(folder, 1.5, 27) == 1


def test_silent_resistor_fails(tmp_path):
    folder = flat_copy(tmp_path)
    (folder / "noise_resistor.txt").write_text(" 1e3  1e-12 \n 1e4  1e-12 \n")
    assert noise.main(folder, 1.5, 27) == 1


def test_script_without_run_environment_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "noise.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_range_1_refers_the_noise_to_vdd(capsys):
    noise.main(FLAT, 1.5, 27, 1.7)
    values = figures(capsys.readouterr().out)
    assert values["input_noise_range1_lsb"] == pytest.approx(values["input_noise_uv"] * 1e-6 / (1.7 / 1024), rel=1e-4)
    assert values["input_noise_range1_lsb"] == pytest.approx(values["input_noise_lsb"] * 1.5 / 1.7, rel=1e-4)


def test_range_1_figure_needs_vdd(capsys):
    noise.main(FLAT, 1.5, 27)
    assert "input_noise_range1_lsb" not in figures(capsys.readouterr().out)
