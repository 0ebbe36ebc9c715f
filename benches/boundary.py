#!/usr/bin/env python3
"""Boundary step of the DAC from the tap voltages and plate weights that boundary.sp writes."""

import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from wrdata import DataError, read  # noqa: E402

SEGMENTS = 32
CODES = 1024

# settled points of the transfer: before the pm step, between the steps, after the pl step
BEFORE_MSB_STEP = 9e-9
BETWEEN_STEPS = 24e-9
AFTER_LSB_STEP = 40e-9


def plate_weights(time, vdiff, pm, pl):
    """Weights of pm and pl on the comparator's input, vx - vxr, from the two steps of the transfer."""
    if time[0] > BEFORE_MSB_STEP or time[-1] < AFTER_LSB_STEP * (1 - 1e-6):
        raise DataError("transfer does not cover both steps")

    def at(signal, instant):
        return float(np.interp(instant, time, signal))

    pm_step = at(pm, BETWEEN_STEPS) - at(pm, BEFORE_MSB_STEP)
    pl_step = at(pl, AFTER_LSB_STEP) - at(pl, BETWEEN_STEPS)
    if abs(pm_step) < 0.1 or abs(pl_step) < 0.1:
        raise DataError("plate steps missing from the transfer")
    weight_msb = (at(vdiff, BETWEEN_STEPS) - at(vdiff, BEFORE_MSB_STEP)) / pm_step
    weight_lsb = (at(vdiff, AFTER_LSB_STEP) - at(vdiff, BETWEEN_STEPS)) / pl_step
    return weight_msb, weight_lsb


def check_weights(weight_msb, weight_lsb):
    if not 0.5 < weight_msb < 1 or not 0 < weight_lsb < weight_msb:
        raise DataError(f"weights {weight_msb} and {weight_lsb} out of range")


def transfer_weights(path, names=()):
    """The transfer file's vectors, and the weights of pm and pl on vx - vxr."""
    transfer = read(path, ["v(vx)", "v(vxr)", "v(pm)", "v(pl)", *names])
    weight_msb, weight_lsb = plate_weights(
        transfer["scale"], transfer["v(vx)"] - transfer["v(vxr)"], transfer["v(pm)"], transfer["v(pl)"]
    )
    check_weights(weight_msb, weight_lsb)
    return transfer, (weight_msb, weight_lsb)


def step_errors(msb, lsb, ratio, vrefh):
    """Error of each MSB step (m = 1 .. 31) against the LSB span, in LSB."""
    msb = np.asarray(msb, dtype=float)
    lsb = np.asarray(lsb, dtype=float)
    if msb.shape != (SEGMENTS + 1,) or lsb.shape != (SEGMENTS + 1,):
        raise DataError("each string needs 33 taps")
    lsb_span = lsb[SEGMENTS] - lsb[0]
    steps = np.diff(msb)[: SEGMENTS - 1]
    return (steps - ratio * lsb_span) / (vrefh / CODES)


def worst(errors):
    """Signed error of largest magnitude."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def main(directory):
    directory = pathlib.Path(directory)
    taps = read(directory / "boundary_taps.txt", ["msb", "lsb"])
    transfer, (weight_msb, weight_lsb) = transfer_weights(directory / "boundary_transfer.txt", ["v(refh)"])
    ratio = weight_lsb / weight_msb
    vrefh = float(transfer["v(refh)"][-1])
    if not math.isfinite(vrefh) or vrefh <= 0:
        raise DataError(f"reference {vrefh}")

    errors = step_errors(taps["msb"], taps["lsb"], ratio, vrefh)
    print(f"weight_msb = {weight_msb:.9f}")
    print(f"weight_lsb = {weight_lsb:.9f}")
    print(f"weight_ratio = {ratio:.9f}")
    print(f"step_error_lsb = {worst(errors):.6f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except DataError as error:
        print(f"boundary.py: {error}", file=sys.stderr)
        sys.exit(1)
