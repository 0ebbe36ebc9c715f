"""Figures of one conversion, the analog on transistors and the logic co-simulated, read from the deck's wrdata file."""

import math
import os
import subprocess
import sys

import numpy as np

import model
import model_params
import model_sim
import wrdata
from wrdata import DataError

CONVERSION_S = 4e-6
DATA_DELAY_S = 50e-9
STROBE_LEAD_S = 1e-9
BITS = [f"v(data{i})" for i in range(9, -1, -1)]
CODES = [f"v(code{i})" for i in range(9, -1, -1)]
LOGIC_INPUTS = {"clk_sar": "v(clk_sar)", "rst_n": "v(rst_n)", "pd": "v(pd)", "start": "v(start)", "range": "v(range)",
                "comp": "v(comp)"}
COLUMNS = ["time", "v(clk)", "v(done)", *BITS, "v(xdut.vx)", "v(xdut.vxr)", "v(xdut.lclk)",
           *LOGIC_INPUTS.values(), "v(sample)", *CODES, "v(vin_src)", "v(vrefh_src)", "i(vvdd)", "i(vvrefh)"]
FULL_SCALE_RANGES = {0: "v(vrefh_src)", 1: "v(clk)"}
SETTLED_S = 20e-9
MIN_RAMP_S = 20e-12
MAX_RAMP_S = 5e-9
LOGIC_MINUTES = 20
LOGIC_TAIL_S = 10e-9
LOGIC_CORNERS = ["tt"]
AGREEMENT_CORNERS = ["tt"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SAR_NETLIST = os.path.join(ROOT, "build", "spice", "imasar_sar.spice")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")


def read_table(path):
    return wrdata.read(path, COLUMNS, single_scale=True, min_rows=10)


def rising_edges(time, signal, level):
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def crossings(time, signal, level):
    above = signal > level
    return time[1:][above[:-1] != above[1:]]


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


def level(table, name, when, vdd):
    value = value_at(table["time"], table[name], when)
    if 0.2 * vdd < value < 0.8 * vdd:
        raise DataError(f"{name} at {value:.3f} V is no logic level at {when * 1e9:.1f} ns")
    return int(value > vdd / 2)


def word(table, names, when, vdd):
    value = 0
    for name in names:
        value = 2 * value + level(table, name, when, vdd)
    return value


def edges(table):
    """Logic state after each clk_sar edge from reset, and each latch decision, for comparing runs."""
    time = table["time"]
    vdd = float(np.max(table["v(clk)"]))
    half = vdd / 2
    release = rising_edges(time, table["v(rst_n)"], half)
    if len(release) == 0:
        raise DataError("rst_n never rose")
    clock = rising_edges(time, table["v(clk_sar)"], half)
    clock = clock[clock > release[0]]
    states = []
    for edge in clock:
        when = edge + SETTLED_S
        if when > time[-1]:
            break
        states.append((word(table, CODES, when, vdd), level(table, "v(sample)", when, vdd), level(table, "v(done)", when, vdd)))

    # the set-reset latch holds through the low phase, so comp moves at most once a cycle
    latch = rising_edges(time, table["v(xdut.lclk)"], half)
    moves = crossings(time, table["v(comp)"], half)
    decisions = []
    for start, stop in zip(latch, [*latch[1:], time[-1]]):
        count = int(np.sum((moves > start) & (moves <= stop)))
        if count > 1:
            raise DataError(f"comp changed {count} times in the latch cycle from {start * 1e9:.1f} ns")
        if start + SETTLED_S <= time[-1]:
            decisions.append(level(table, "v(comp)", start + SETTLED_S, vdd))
    return states, decisions


def input_range(table, vdd):
    """The range that the run held, which must be a logic level for the whole run."""
    level_range = table["v(range)"]
    high, low = np.all(level_range > 0.8 * vdd), np.all(level_range < 0.2 * vdd)
    if not (high or low):
        raise DataError("range is no steady logic level")
    return 1 if high else 0


def full_scale(table, selected):
    """vrefh in range 0, the supply (the clock's high level) in range 1."""
    column = table[FULL_SCALE_RANGES[selected]]
    return float(np.max(column)) if selected else float(column[0])


def analyse(table):
    time = table["time"]
    vdd = float(np.max(table["v(clk)"]))
    half = vdd / 2

    done = rising_edges(time, table["v(done)"], half)
    if len(done) == 0:
        raise DataError("done never rose")
    done_time = done[0]

    read_time = done_time + DATA_DELAY_S
    code = word(table, BITS, read_time, vdd)

    vin = float(table["v(vin_src)"][0])
    selected = input_range(table, vdd)
    lsb = full_scale(table, selected) / 1024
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

    # the co-simulated logic starts from 0 and takes its reset state about 1 ns in, so vx is
    # taken over the conversion alone
    window = (time >= done_time - CONVERSION_S) & (time <= done_time)
    vx = table["v(xdut.vx)"][window]

    states, decisions = edges(table)
    done_edge = next((index for index, state in enumerate(states, 1) if state[2]), 0)

    return {
        "range": selected,
        "code": code,
        "ideal_code": ideal,
        "code_error_lsb": code - ideal,
        "core_supply_current_ua": supply * 1e6,
        "vx_min_v": float(np.min(vx)),
        "vx_max_v": float(np.max(vx)),
        "vx_headroom_v": float(min(np.min(vx), vdd - np.max(vx))),
        "bit0_margin_mv": margin * 1e3,
        "done_time_us": done_time * 1e6,
        "done_clock_edges": done_edge,
        "comp_decisions": len(decisions),
    }


def ramps(time, signal, vdd):
    """A logic waveform as ramps between 0 and vdd, each centred on a crossing of vdd/2 and as steep as it."""
    above = signal > vdd / 2
    points = [(float(time[0]), vdd if above[0] else 0.0)]
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        step = signal[index + 1] - signal[index]
        span = time[index + 1] - time[index]
        middle = time[index] + (vdd / 2 - signal[index]) / step * span
        width = min(max(vdd * span / abs(step), MIN_RAMP_S), MAX_RAMP_S)
        if middle - width / 2 <= points[-1][0]:
            raise DataError(f"edges {points[-1][0] * 1e9:.3f} ns and {middle * 1e9:.3f} ns overlap")
        points += [(middle - width / 2, points[-1][1]), (middle + width / 2, vdd if above[index + 1] else 0.0)]
    if points[-1][0] < time[-1]:
        points.append((float(time[-1]), points[-1][1]))
    return points


def logic_deck(table, stop, header, netlist):
    """The gate netlist on transistors under the clk_sar, rst_n, start and comp of one conversion."""
    lines = ["imasar_sar gate netlist under the inputs of one conversion",
             f'.include "{header}"', f'.include "{netlist}"',
             ".options num_threads=1 klu",
             "vlogic vdd_logic 0 {vdd}"]
    vdd = float(np.max(table["v(clk)"]))
    for node, column in LOGIC_INPUTS.items():
        points = ramps(table["time"], table[column], vdd)
        lines.append(f"v{node} {node} 0 pwl(")
        lines += [f"+ {time:.6e} {value:.4f}" for time, value in points]
        lines.append("+ )")
    outputs = " ".join(["sample", "track", *(f"code{i}" for i in range(9, -1, -1)), *(f"data{i}" for i in range(9, -1, -1)), "done"])
    lines += [f"xsar clk_sar rst_n pd start range comp {outputs} vdd_logic 0 imasar_sar",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 2n {stop:.6e}", "wrdata logic.dat i(vlogic)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def deck_header(folder):
    """The models, temperature and parameters of this run, as they head its deck."""
    header = os.environ.get("SIGNOFF_HEADER", "")
    if header and os.path.isfile(header):
        return header
    # signoff writes no header file for a deck bench's post, so take the lines that head run.sp
    deck = os.path.join(folder, "run.sp")
    if not os.path.isfile(deck):
        raise DataError(f"{deck}: no such file, so the logic run has no models")
    with open(deck) as handle:
        lines = handle.read().splitlines()
    if ".include cells.spice" not in lines:
        raise DataError(f"{deck}: no cells line after the header")
    path = os.path.join(folder, "logic_header.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines[1:lines.index(".include cells.spice")]) + "\n")
    return path


def subcircuits(text):
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            name, lines = words[1], []
        if name:
            lines.append(line)
            if words[:1] and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


def logic_netlist(folder):
    """The gate netlist of the logic and the kit cells that it uses, in one file."""
    if not os.path.isfile(SAR_NETLIST):
        raise DataError(f"{SAR_NETLIST}: no such file (make sar)")
    if not os.path.isfile(KIT_CELLS):
        raise DataError(f"{KIT_CELLS}: no such file")
    with open(SAR_NETLIST) as handle:
        sar = handle.read()
    if "imasar_sar" not in subcircuits(sar):
        raise DataError(f"{SAR_NETLIST} defines no imasar_sar")
    with open(KIT_CELLS) as handle:
        kit = subcircuits(handle.read())
    used = sorted({words[-1] for words in map(str.split, sar.splitlines()) if words and words[0].lower().startswith("x")})
    unknown = [name for name in used if name not in kit]
    if unknown:
        raise DataError(f"{SAR_NETLIST} uses cells that the kit lacks: {' '.join(unknown)}")
    path = os.path.join(folder, "logic_cells.spice")
    with open(path, "w") as handle:
        handle.write("\n".join([*(kit[name] for name in used), sar]) + "\n")
    return path


def logic_current(table, folder, start, stop, end):
    deck = os.path.join(folder, "logic.sp")
    with open(deck, "w") as handle:
        handle.write(logic_deck(table, end, deck_header(folder), logic_netlist(folder)))
    result = subprocess.run(["ngspice", "-b", "logic.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=LOGIC_MINUTES * 60)
    with open(os.path.join(folder, "logic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise DataError(f"the logic run failed, see {folder}/logic.log")
    logic = wrdata.read(os.path.join(folder, "logic.dat"), ["i(vlogic)"], single_scale=True, min_rows=10)
    return -mean_over(logic["time"], logic["i(vlogic)"], start, stop)


def model_code(folder, vin):
    """The model's code for this input, from block runs at this corner with nominal devices and no noise."""
    run = model.corner()
    header = os.path.abspath(deck_header(folder))
    netlist = os.path.abspath(os.path.join(folder, "cells.spice"))
    blocks = os.path.join(folder, "model")
    os.makedirs(blocks, exist_ok=True)
    params = model.parameters(blocks, header, netlist, run, with_noise=False)
    path = os.path.join(blocks, "model_params.txt")
    model_params.write(path, params)
    image = model_sim.build(blocks)
    codes = model_sim.run(image, path, os.path.join(blocks, "codes_dc.txt"), "dc", 1, vin=vin,
                          vrefh=params["vrefh"][0], vrefl=params["vrefl"][0])
    return int(codes[0])


def compare(first, second):
    """Print two runs' logic states edge by edge; the count of differing edges and decisions."""
    states = [edges(table) for table in (first, second)]
    differences = 0
    print(f"{'edge':>4} {'code':>5} {'sample':>6} {'done':>4}   {'code':>5} {'sample':>6} {'done':>4}")
    for index in range(max(len(states[0][0]), len(states[1][0]))):
        pair = [run[0][index] if index < len(run[0]) else None for run in states]
        mark = "" if pair[0] == pair[1] else "  differs"
        differences += bool(mark)
        cells = [f"{state[0]:>5} {state[1]:>6} {state[2]:>4}" if state else f"{'-':>17}" for state in pair]
        print(f"{index + 1:>4} {cells[0]}   {cells[1]}{mark}")
    decisions = [run[1] for run in states]
    count = min(len(decisions[0]), len(decisions[1]))
    unequal = [index + 1 for index in range(count) if decisions[0][index] != decisions[1][index]]
    unequal += list(range(count + 1, max(len(decisions[0]), len(decisions[1])) + 1))
    print("comp " + "".join(map(str, decisions[0])))
    print("comp " + "".join(map(str, decisions[1])))
    if unequal:
        print(f"comp differs in latch cycles {' '.join(map(str, unequal))}")
    return differences + len(unequal)


def main(arguments):
    if arguments[:1] == ["compare"]:
        if len(arguments) != 3:
            print("usage: convert.py compare FIRST_DIR SECOND_DIR", file=sys.stderr)
            return 2
        try:
            return 1 if compare(*(read_table(os.path.join(folder, "convert.dat")) for folder in arguments[1:])) else 0
        except DataError as error:
            print(f"convert: {error}", file=sys.stderr)
            return 1

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("convert: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        table = read_table(os.path.join(folder, "convert.dat"))
        figures = analyse(table)
        if os.environ.get("SIGNOFF_CORNER") in LOGIC_CORNERS:
            stop = figures["done_time_us"] * 1e-6
            logic = logic_current(table, folder, stop - CONVERSION_S, stop, stop + LOGIC_TAIL_S)
            figures["logic_supply_current_ua"] = logic * 1e6
            figures["supply_current_ua"] = figures["core_supply_current_ua"] + logic * 1e6
        # the agreement row is the specification's, in range 0 alone
        if os.environ.get("SIGNOFF_CORNER") in AGREEMENT_CORNERS and figures["range"] == 0:
            figures["model_code"] = model_code(folder, float(table["v(vin_src)"][0]))
            figures["model_difference_lsb"] = figures["model_code"] - figures["code"]
    except (DataError, OSError, subprocess.SubprocessError, model.BlockError, model_params.ParamError, model_sim.ModelSimError) as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
