#!/usr/bin/env python3
"""Held-charge lag of the sampling network, from the samplings that lag.sp writes."""

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import wrdata  # noqa: E402
from wrdata import DataError  # noqa: E402

LEVELS = (0.1, 0.45, 0.75, 0.98, 1.4)
SLOPE = 0.59e6
FIRST_FALL_S = 0.5e-6
PERIOD_S = 0.8e-6
HOLD_READ_S = 0.15e-6
STEP_READ_S = 0.4e-6
MSB_STEP_V = -0.02
MSB_STEP_TOLERANCE_V = 1e-3
SLOPE_SPAN_S = 10e-9
SLOPE_TOLERANCE = 0.02
NAMES = ["v(vin_src)", "v(sample)", "v(boost)", "v(vx)", "v(vxr)", "v(pm)", "v(msb)"]


def falling_edge(time, signal, level, after):
    """First time after 'after' at which signal falls through level."""
    above = signal >= level
    for index in np.nonzero(above[:-1] & ~above[1:])[0]:
        if time[index + 1] > after:
            fraction = (signal[index] - level) / (signal[index] - signal[index + 1])
            return time[index] + fraction * (time[index + 1] - time[index])
    raise DataError(f"no falling edge after {after:.4g} s")


def samplings(table):
    """Each sampling: the input at its instant, its slope's sign, the held vx - vxr, pm's lag, msb, and
    the array's weight from the held charge's step when msb steps in the hold."""
    time = table["time"]
    vdd = float(np.max(table["v(sample)"]))
    held = table["v(vx)"] - table["v(vxr)"]
    rows = []
    for index in range(2 * len(LEVELS)):
        fall = FIRST_FALL_S + index * PERIOD_S
        instant = falling_edge(time, table["v(boost)"], vdd / 2, fall - 20e-9)
        if instant > fall + 20e-9:
            raise DataError(f"boost falls {instant - fall:.3g} s after sample at sampling {index}")
        if fall + STEP_READ_S > time[-1]:
            raise DataError(f"the run ends before sampling {index} is read")
        # the ramp's own slope at the instant, so that a swapped or slower ramp fails
        before, after = (float(np.interp(instant + step, time, table["v(vin_src)"])) for step in (-SLOPE_SPAN_S, SLOPE_SPAN_S))
        slope = (after - before) / (2 * SLOPE_SPAN_S)
        sign = 1 if index % 2 == 0 else -1
        if abs(sign * slope / SLOPE - 1) > SLOPE_TOLERANCE:
            raise DataError(f"vin moves at {slope / 1e6:.3g} V/us at sampling {index}, not {sign * SLOPE / 1e6:.3g}")
        source = float(np.interp(instant, time, table["v(vin_src)"]))
        plate = float(np.interp(instant, time, table["v(pm)"]))
        held_0, held_1, msb_0, msb_1 = (float(np.interp(fall + read, time, trace))
                                        for trace, read in ((held, HOLD_READ_S), (held, STEP_READ_S),
                                                            (table["v(msb)"], HOLD_READ_S), (table["v(msb)"], STEP_READ_S)))
        if abs(msb_1 - msb_0 - MSB_STEP_V) > MSB_STEP_TOLERANCE_V:
            raise DataError(f"msb steps by {(msb_1 - msb_0) * 1e3:.3g} mV in hold {index}, not {MSB_STEP_V * 1e3:.3g}")
        rows.append((source, sign, held_0, sign * (source - plate) / SLOPE, msb_0, (held_1 - held_0) / (msb_1 - msb_0)))
    return rows


def lags(rows, slope=SLOPE):
    """Weight, lag and static error of the sampled value at each level.

    held = offset + weight (vmsb - vin + sign slope lag + error). The weight at a level is the held
    charge's step against msb's step in that level's two holds, which no input switch can bend; it
    moves by a few percent with vx, through the capacitance of the preamp's gate and the switches'
    junctions, so each level keeps its own. A pair's difference leaves the lag, and its mean, less
    weight (vmsb - vin), leaves offset + weight error, with the offset taken as the mean over the levels."""
    rising, falling = rows[0::2], rows[1::2]
    if len(rising) != len(falling) or len(rising) < 2:
        raise DataError("the samplings do not pair into levels")
    if any(row[1] != 1 for row in rising) or any(row[1] != -1 for row in falling):
        raise DataError("the samplings do not alternate rising and falling")
    weights = np.array([(up[5] + down[5]) / 2 for up, down in zip(rising, falling)])
    if not all(0.5 < weight < 1.0 for weight in weights):
        raise DataError(f"weight {weights.min():.4g} to {weights.max():.4g} of the array out of range")
    inputs = np.array([(up[0] + down[0]) / 2 for up, down in zip(rising, falling)])
    ideal = np.array([(up[2] + down[2]) / 2 - weight * ((up[4] + down[4]) / 2 - (up[0] + down[0]) / 2)
                      for up, down, weight in zip(rising, falling, weights)])
    errors = (ideal - np.mean(ideal)) / weights
    result = []
    for up, down, weight in zip(rising, falling, weights):
        difference = (up[2] - down[2]) - weight * ((up[4] - down[4]) - (up[0] - down[0]))
        result.append(difference / (2 * weight * slope))
    return inputs, weights, np.array(result), errors


def plate_lags(rows):
    """pm's own lag behind the source at each level, the mean of its rising and falling samplings."""
    return np.array([(up[3] + down[3]) / 2 for up, down in zip(rows[0::2], rows[1::2])])


def reference():
    """vrefh of the run's corner, which signoff passes to the post script."""
    try:
        return float(os.environ["SIGNOFF_VREFH"])
    except (KeyError, ValueError):
        raise DataError("SIGNOFF_VREFH is not set to a number") from None


def main(directory):
    table = wrdata.read(pathlib.Path(directory) / "lag.txt", NAMES, single_scale=True, min_rows=100)
    rows = samplings(table)
    inputs, weight, lag, errors = lags(rows)
    lsb = reference() / 1024
    for level, value, plate, error in zip(inputs, lag, plate_lags(rows), errors):
        print(f"lag_{round(level * 1000)}mv_ns = {value * 1e9:.4f}")
        print(f"pm_lag_{round(level * 1000)}mv_ns = {plate * 1e9:.4f}")
        print(f"held_error_{round(level * 1000)}mv_lsb = {error / lsb:.4f}")
    print(f"held_weight_min = {np.min(weight):.6f}")
    print(f"held_weight_max = {np.max(weight):.6f}")
    print(f"lag_ns = {np.max(lag) * 1e9:.4f}")
    print(f"lag_spread_ns = {(np.max(lag) - np.min(lag)) * 1e9:.4f}")
    print(f"held_error_lsb = {np.max(np.abs(errors)) / lsb:.4f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except DataError as error:
        print(f"lag.py: {error}", file=sys.stderr)
        sys.exit(1)
