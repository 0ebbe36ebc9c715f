#!/usr/bin/env python3
"""Code of every conversion in a convert run, each against the input at its own sampling instant."""

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import convert  # noqa: E402
from wrdata import DataError  # noqa: E402

LIMIT_LSB = 1


def conversions(table, count):
    time = table["time"]
    vdd = float(np.max(table["v(clk)"]))
    lsb = float(table["v(vrefh_src)"][0]) / 1024
    done = convert.rising_edges(time, table["v(done)"], vdd / 2)
    if len(done) != count:
        raise DataError(f"done rose {len(done)} times, not {count}")
    instants = convert.rising_edges(time, -table["v(sample)"], -vdd / 2)
    states, _ = convert.edges(table)
    edges = [index for index, state in enumerate(states, 1) if state[2]]
    if len(edges) != count:
        raise DataError(f"done was high at {len(edges)} clk_sar edges, not {count}")

    rows = []
    for when, edge in zip(done, edges):
        before = instants[instants < when]
        if len(before) == 0:
            raise DataError(f"no sampling before the done at {when * 1e6:.3f} us")
        vin = convert.value_at(time, table["v(vin_src)"], before[-1])
        code = convert.word(table, convert.BITS, when + convert.DATA_DELAY_S, vdd)
        rows.append({"code": code, "ideal_code": math.floor(vin / lsb), "code_error_lsb": code - math.floor(vin / lsb),
                     "sampled_vin_v": vin, "done_clock_edges": edge, "done_time_us": when * 1e6})
    return rows


def main(directory, count):
    table = convert.read_table(pathlib.Path(directory) / "convert.dat")
    rows = conversions(table, count)
    for number, row in enumerate(rows, 1):
        for name, value in row.items():
            print(f"{name}_{number} = {value:.7g}")
    time, vx = table["time"], table["v(xdut.vx)"]
    print(f"vx_min_v = {np.min(vx):.4f}")
    print(f"vx_min_us = {time[np.argmin(vx)] * 1e6:.4f}")
    print(f"vx_max_v = {np.max(vx):.4f}")
    print(f"vx_max_us = {time[np.argmax(vx)] * 1e6:.4f}")
    wrong = [number for number, row in enumerate(rows, 1) if abs(row["code_error_lsb"]) > LIMIT_LSB]
    if wrong:
        raise DataError(f"conversion {' and '.join(map(str, wrong))} more than {LIMIT_LSB} LSB from floor(vin/LSB)")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."), int(sys.argv[1]) if len(sys.argv) > 1 else 1)
    except DataError as error:
        print(f"conversions.py: {error}", file=sys.stderr)
        sys.exit(1)
