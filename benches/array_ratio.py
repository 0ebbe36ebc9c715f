#!/usr/bin/env python3
"""LSB weight of the capacitor array against 1/32 of its MSB weight, from the transfer that array_ratio.sp writes."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from boundary import check_weights, transfer_weights  # noqa: E402
from wrdata import DataError  # noqa: E402

RATIO = 32


def ratio_error_lsb(weight_msb, weight_lsb):
    """Error of the LSB span against one MSB step, 32 LSB x (32 wl/wm - 1)."""
    check_weights(weight_msb, weight_lsb)
    return RATIO * (RATIO * weight_lsb / weight_msb - 1)


def main(directory):
    _, (weight_msb, weight_lsb) = transfer_weights(pathlib.Path(directory) / "array_transfer.txt")
    error = ratio_error_lsb(weight_msb, weight_lsb)
    print(f"weight_msb = {weight_msb:.9f}")
    print(f"weight_lsb = {weight_lsb:.9f}")
    print(f"lsb_weight_ratio = {error:.6f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except DataError as error:
        print(f"array_ratio.py: {error}", file=sys.stderr)
        sys.exit(1)
