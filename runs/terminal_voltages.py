#!/usr/bin/env python3
"""Largest voltage across each terminal pair of the bootstrapped switches, and their gates' droop."""

import itertools
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wrdata  # noqa: E402
from wrdata import DataError  # noqa: E402

LIMIT_V = 1.95
SAMPLINGS = 3
FIRST_RISE_S = 0.2e-6
PERIOD_S = 4e-6
SAMPLING_S = 1.25e-6
SETTLED_S = 100e-9
BEFORE_FALL_S = 5e-9

# each driver's ports as the switches cell connects them, and the bench's names for them
DRIVERS = {
    "xbin": {"in": "vin", "gate": "xsw.gin", "bottom": "xsw.bin", "on": "smp", "on_b": "smp_b"},
    "xbrst": {"in": "vcom", "gate": "xsw.grst", "bottom": "xsw.brst", "on": "boost", "on_b": "boost_b"},
}
SWITCHES = {
    "xnin": ("vin", "xsw.gin", "pm", "xsw.bin"),
    "xnbrx": ("vcom", "xsw.grst", "vx", "xsw.brst"),
    "xnbrr": ("vcom", "xsw.grst", "vxr", "xsw.brst"),
}
# the boosted n-well against the substrate may exceed the limit
EXCEPTIONS = {"ctop"}


def driver_devices(netlist):
    """Devices of imasar_bootstrap as (name, terminals), transistors with four and capacitors with two."""
    if not pathlib.Path(netlist).is_file():
        raise DataError(f"{netlist}: no such file")
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt imasar_bootstrap (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DataError(f"{netlist}: no imasar_bootstrap")
    devices = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        model = [field for field in fields if "=" not in field][-1]
        instance = fields[0].startswith("x")
        if fields[0].startswith("c") or (instance and model.startswith("sky130_fd_pr__cap_mim")):
            devices.append((fields[0], fields[1:3]))
        elif instance and re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            devices.append((fields[0], fields[1:5]))
        elif instance and model.startswith("sky130_fd_sc_hd__"):
            # the delay inverters run between vss and vdd from on_b, and their inner nodes are not saved
            continue
        else:
            raise DataError(f"{netlist}: unread line in imasar_bootstrap: {line.strip()}")
    if not any(len(nodes) == 4 for _, nodes in devices):
        raise DataError(f"{netlist}: no transistor read in imasar_bootstrap")
    return devices


def node_name(driver, node):
    if node in ("vdd",):
        return "vdd"
    if node in ("vss", "0"):
        return "0"
    if node in DRIVERS[driver]:
        return DRIVERS[driver][node]
    return f"xsw.{driver}.{node}"


def largest_pairs(table, devices):
    """For each device, its largest |v(a) - v(b)| over the run and the pair that reached it."""
    time = table["time"]
    result = []
    for name, nodes in devices:
        waves = []
        for node in nodes:
            if node == "0":
                waves.append(np.zeros_like(time))
            elif f"v({node})" in table:
                waves.append(table[f"v({node})"])
            else:
                raise DataError(f"no saved voltage of {node}")
        worst, pair = 0.0, (nodes[0], nodes[1])
        for (first, a), (second, b) in itertools.combinations(zip(nodes, waves), 2):
            value = float(np.max(np.abs(a - b)))
            if value > worst:
                worst, pair = value, (first, second)
        result.append((name, worst, pair))
    return result


def droop(table):
    """Largest fall of each gate against its input over a sampling phase, in volts."""
    time = table["time"]
    result = {}
    for driver, ports in DRIVERS.items():
        boost = table[f"v({ports['gate']})"] - table[f"v({ports['in']})"]
        worst = 0.0
        for index in range(SAMPLINGS):
            start = FIRST_RISE_S + index * PERIOD_S
            early = float(np.interp(start + SETTLED_S, time, boost))
            late = float(np.interp(start + SAMPLING_S - BEFORE_FALL_S, time, boost))
            worst = max(worst, early - late)
        result[driver] = worst
    return result


def main(directory):
    table = wrdata.read(pathlib.Path(directory) / "stress.txt", single_scale=True, min_rows=100)
    # the cells that this run simulated, which a fault's patch may have changed
    devices = [(f"{driver}.{name}", [node_name(driver, node) for node in nodes])
               for driver in DRIVERS for name, nodes in driver_devices(pathlib.Path(directory) / "cells.spice")]
    devices += [(name, list(nodes)) for name, nodes in SWITCHES.items()]
    pairs = largest_pairs(table, devices)
    checked = [(name, value, pair) for name, value, pair in pairs if name.split(".")[-1] not in EXCEPTIONS]
    for name, value, pair in pairs:
        print(f"{name}: {value:.3f} V between {pair[0]} and {pair[1]}", file=sys.stderr)
    name, value, pair = max(checked, key=lambda row: row[1])
    print(f"largest_pair_v = {value:.4f}")
    print(f"largest_pair_over_limit = {sum(row[1] > LIMIT_V for row in checked)}")
    print(f"well_to_substrate_v = {max(row[1] for row in pairs if row[0].split('.')[-1] in EXCEPTIONS):.4f}")
    for driver, value in droop(table).items():
        print(f"gate_droop_{driver[1:]}_mv = {value * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except DataError as error:
        print(f"terminal_voltages.py: {error}", file=sys.stderr)
        sys.exit(1)
