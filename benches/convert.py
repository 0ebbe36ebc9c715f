"""Figures of one transistor-level conversion, read from the deck's wrdata file."""

import math
import os
import sys

import numpy as np

import wrdata
from wrdata import DataError

CONVERSION_S = 4e-6
DATA_DELAY_S = 50e-9
STROBE_LEAD_S = 1e-9
BITS = [f"v(data{i})" for i in range(9, -1, -1)]
COLUMNS = ["time", "v(clk)", "v(done)", *BITS, "v(xdut.vx)", "v(xdut.vxr)",
           "v(vin_src)", "v(vrefh_src)", "i(vvdd)", "i(vvrefh)"]


def read_table(path):
    return wrdata.read(path, COLUMNS, single_scale=True, min_rows=10)


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise DataError(f"no sample at {when:.4g} s")
    return float(np.interp(when, time, signal))


def mean_over(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise DataError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    return float(np.trapezoid(y, t) / (stop - start))


def analyse(table):
    time = table["time"]
    vdd = float(np.max(table["v(clk)"]))
    half = vdd / 2

    done = rising_edges(time, table["v(done)"], half)
    if len(done) == 0:
        raise DataError("done never rose")
    done_time = done[0]

    read_time = done_time + DATA_DELAY_S
    code = 0
    for name in BITS:
        level = value_at(time, table[name], read_time)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise DataError(f"{name} at {level:.3f} V is no logic level")
        code = 2 * code + (level > half)

    vin = float(table["v(vin_src)"][0])
    vrefh = float(table["v(vrefh_src)"][0])
    lsb = vrefh / 1024
    ideal = math.floor(vin / lsb)

    current = -(table["i(vvdd)"] + table["i(vvrefh)"])
    supply = mean_over(time, current, done_time - CONVERSION_S, done_time)

    # bit 0 is decided at the clk edge before the one that raises done
    clock = rising_edges(time, table["v(clk)"], half)
    before = clock[clock < done_time]
    if len(before) < 2:
        raise DataError("fewer than two clock edges before done")
    strobe = before[-2] - STROBE_LEAD_S
    margin = value_at(time, table["v(xdut.vxr)"], strobe) - value_at(time, table["v(xdut.vx)"], strobe)

    return {
        "code": code,
        "ideal_code": ideal,
        "code_error_lsb": code - ideal,
        "supply_current_ua": supply * 1e6,
        "vx_min_v": float(np.min(table["v(xdut.vx)"])),
        "vx_max_v": float(np.max(table["v(xdut.vx)"])),
        "bit0_margin_mv": margin * 1e3,
        "done_time_us": done_time * 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("convert: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = analyse(read_table(os.path.join(folder, "convert.dat")))
    except DataError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
