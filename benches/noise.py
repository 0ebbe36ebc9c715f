import math
import os
import sys
from pathlib import Path

import numpy as np

import wrdata
from wrdata import DataError

BOLTZMANN = 1.380649e-23

# sampling array and parasitics at vx; the routing outside the array is the parent's cwvx
UNIT_CAP = 2e-15 * (3.5 + 0.15) ** 2
MSB_UNITS = 32
ALL_UNITS = 33
WIRE_CAP = 5e-15
# junctions and overlap of the 16 um nfet and 4 um pfet reset switch on vx
SWITCH_CAP = 15e-15


def read_table(path, columns):
    """Frequency and density columns of a headerless wrdata file, as one array."""
    vectors = wrdata.read(path)
    if len(vectors) != columns // 2 + 1:
        raise DataError(f"{path} has {2 * (len(vectors) - 1)} columns, expected {columns}")
    frequency = vectors["scale"]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path} has frequencies that are not positive and rising")
    densities = [vectors[position] for position in range(1, columns // 2 + 1)]
    if any(np.any(density < 0) or not np.any(density > 0) for density in densities):
        raise DataError(f"{path} has a negative or empty density")
    table = np.empty((len(frequency), columns))
    table[:, 0::2] = frequency[:, None]
    table[:, 1::2] = np.column_stack(densities)
    return table


def read_figures(path, names):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise DataError(f"{path} is garbled at '{line.strip()}'") from None
    for name in names:
        if name not in figures or not math.isfinite(figures[name]) or figures[name] <= 0:
            raise DataError(f"{path} lacks a positive {name}")
    return figures


def band_rms(frequency, density):
    """rms of a density in V/sqrt(Hz) over the given band, integrated in log frequency."""
    power = density**2 * frequency
    steps = np.diff(np.log(frequency))
    return math.sqrt(float(np.sum(steps * (power[1:] + power[:-1]) / 2)))


def windowed_rms(frequency, density, window):
    """rms after an integrator of length window, |H|^2 = sinc^2(pi f T), which passes 1/(2T) of white noise.

    The density is resampled finely enough to follow the sinc's lobes, and the white
    tail beyond the last frequency is added in closed form."""
    step = 1 / (40 * window)
    fine = np.union1d(frequency, np.arange(frequency[0], frequency[-1], step))
    log_power = np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2))
    power = np.exp(log_power) * np.sinc(fine * window) ** 2
    inside = float(np.sum(np.diff(fine) * (power[1:] + power[:-1]) / 2))
    tail = density[-1] ** 2 / (2 * math.pi**2 * window**2 * frequency[-1])
    return math.sqrt(inside + tail)


def corner_frequency(frequency, gain):
    """Where the gain first falls 3 dB below its value at the lowest frequency, interpolated in log-log."""
    target = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise DataError("the preamp gain never falls 3 dB inside the sweep")
    index = below[0]
    fraction = (math.log(target) - math.log(gain[index - 1])) / (math.log(gain[index]) - math.log(gain[index - 1]))
    return math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))


def attenuation(parasitic, array_weight=MSB_UNITS / ALL_UNITS):
    """Weight of pm on vx once the array's own weight is loaded by the parasitic outside it."""
    return 1 / (1 / array_weight + parasitic / (MSB_UNITS * UNIT_CAP))


def estimate(folder, vrefh, temp, vdd=None):
    folder = Path(folder)
    preamp = read_table(folder / "noise_preamp.txt", 4)
    latch = read_table(folder / "noise_latch.txt", 2)
    resistor = read_table(folder / "noise_resistor.txt", 2)
    figures = read_figures(folder / "noise_figures.txt", ("window_ns", "input_cap_ff", "resistor_ohm", "array_weight"))

    frequency, output, referred = preamp[:, 0], preamp[:, 1], preamp[:, 3]
    gain = output[0] / referred[0]
    pole = corner_frequency(frequency, output / referred)
    preamp_vx = band_rms(frequency, output) / gain

    window = figures["window_ns"] * 1e-9
    latch_input = windowed_rms(latch[:, 0], latch[:, 1], window)

    vx = math.hypot(preamp_vx, latch_input / gain)
    parasitic = figures["input_cap_ff"] * 1e-15 + WIRE_CAP + SWITCH_CAP
    weight = attenuation(parasitic, figures["array_weight"])
    vin = vx / weight
    lsb = vrefh / 1024

    thermal = 4 * BOLTZMANN * (temp + 273.15) * figures["resistor_ohm"]
    resistor_ratio = float(np.median(resistor[:, 1] ** 2)) / thermal

    return {
        "preamp_gain": gain,
        "preamp_tau_ns": 1e9 / (2 * math.pi * pole),
        "preamp_noise_uv": preamp_vx * 1e6,
        "latch_noise_uv": latch_input * 1e6,
        "latch_at_vx_uv": latch_input / gain * 1e6,
        "vx_noise_uv": vx * 1e6,
        "parasitic_ff": parasitic * 1e15,
        "array_weight": figures["array_weight"],
        "attenuation": weight,
        "input_noise_uv": vin * 1e6,
        "input_noise_lsb": vin / lsb,
        "resistor_noise_ratio": resistor_ratio,
        # range 1 spans vdd, so the same noise is a smaller part of its lsb
        **({"input_noise_range1_lsb": vin / (vdd / 1024)} if vdd else {}),
    }


def main(folder, vrefh, temp, vdd=None):
    try:
        figures = estimate(folder, vrefh, temp, vdd)
    except DataError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # a silent poly model would leave the bias noise out of the estimate
    if not 0.5 < figures["resistor_noise_ratio"] < 2:
        print("noise: res_high_po does not make thermal noise", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vrefh = float(os.environ["SIGNOFF_VREFH"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"noise: no usable run environment ({error})", file=sys.stderr)
        sys.exit(1)
    sys.exit(main(folder, vrefh, temp, vdd))
