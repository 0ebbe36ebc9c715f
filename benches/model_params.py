"""Parameter file of the real-number model: one 'name index value' line for each value."""

import math
from pathlib import Path

DELAY_POINTS = 5

# name: number of values
SIZES = {
    "vrefh": 1,
    "vrefl": 1,
    "tap_msb": 33,
    "tap_lsb": 33,
    "weight_msb": 1,
    "weight_lsb": 1,
    "offset": 1,
    "settle_msb": 10,
    "settle_lsb": 10,
    "delay_vin": DELAY_POINTS,
    "delay_s": DELAY_POINTS,
    "noise_comparator": 1,
    "noise_sampling": 1,
    "clk_sar_delay": 1,
    "seed": 1,
}


class ParamError(Exception):
    pass


def check(params):
    for name, size in SIZES.items():
        if name not in params:
            raise ParamError(f"no {name}")
        values = params[name]
        if len(values) != size:
            raise ParamError(f"{name} has {len(values)} values, expected {size}")
        if not all(math.isfinite(value) for value in values):
            raise ParamError(f"{name} is not finite")
    extra = set(params) - set(SIZES)
    if extra:
        raise ParamError(f"unknown parameters: {' '.join(sorted(extra))}")
    if any(value < 0 for name in ("noise_comparator", "noise_sampling", "clk_sar_delay") for value in params[name]):
        raise ParamError("a noise or delay is negative")
    if not all(b > a for a, b in zip(params["delay_vin"], params["delay_vin"][1:])):
        raise ParamError("delay_vin does not rise")
    if params["seed"][0] != int(params["seed"][0]) or params["seed"][0] < 1:
        raise ParamError("seed is not a positive integer")


def write(path, params):
    params = {name: [float(value) for value in values] for name, values in params.items()}
    check(params)
    lines = []
    for name in SIZES:
        for index, value in enumerate(params[name]):
            text = f"{int(value)}" if name == "seed" else f"{value:.12e}"
            lines.append(f"{name} {index} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"{path} is missing")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3 or words[0] not in SIZES:
            raise ParamError(f"{path}:{number} is garbled: '{line}'")
        try:
            index, value = int(words[1]), float(words[2])
        except ValueError:
            raise ParamError(f"{path}:{number} is garbled: '{line}'") from None
        values = params.setdefault(words[0], [])
        if index != len(values):
            raise ParamError(f"{path}:{number}: {words[0]} index {index} out of order")
        values.append(value)
    check(params)
    return params


def ideal(vrefh=1.5, seed=1):
    """Exact taps and weights, no offset, settling, delay or noise."""
    taps = [vrefh * k / 32 for k in range(33)]
    return {
        "vrefh": [vrefh],
        "vrefl": [0.0],
        "tap_msb": taps,
        "tap_lsb": list(taps),
        "weight_msb": [32 / 33],
        "weight_lsb": [1 / 33],
        "offset": [0.0],
        "settle_msb": [0.0] * 10,
        "settle_lsb": [0.0] * 10,
        "delay_vin": [vrefh * k / (DELAY_POINTS - 1) for k in range(DELAY_POINTS)],
        "delay_s": [0.0] * DELAY_POINTS,
        "noise_comparator": [0.0],
        "noise_sampling": [0.0],
        "clk_sar_delay": [10e-9],
        "seed": [seed],
    }
