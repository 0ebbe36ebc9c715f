"""Block runs of the converter at one corner and sample, and the real-number model's records on them."""

import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import boundary  # noqa: E402
import lag  # noqa: E402
import linearity  # noqa: E402
import model_params  # noqa: E402
import model_sim  # noqa: E402
import noise  # noqa: E402
import wrdata  # noqa: E402
from wrdata import DataError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
DECK_MINUTES = 10
BLOCK_WORKERS = 3
BOLTZMANN = 1.380649e-23
CODES = 1024
PERIOD_S = 250e-9

# offset staircase: 16 levels decided at 0.5 us + n * 250 ns, read 100 ns later
OFFSET_LEVELS = 16
OFFSET_FIRST_DECISION_S = 0.5e-6
OFFSET_READ_S = 100e-9
OFFSET_LEVEL_READ_S = 5e-9
COARSE_BASE_LSB = -16
COARSE_STEP_LSB = 2
FINE_LEVELS_PER_STEP = 16

# taps and weights: vx and vxr at the operating point, against vcom
DAC_OP_LIMIT_V = 10e-3

# settling: decisions of bits 9 to 0 at 0.5 us + n * 250 ns, and each path's input and codes (m, l) at each
# the inputs sit at the centres of codes 661 and 727, so that Vx stays near vcom while both plates pass
# the trees' slowest taps near 1 V at ss_cold, into 20 and 21 from above and into 22 and 23 from below
SETTLE_FIRST_DECISION_S = 0.5e-6
SETTLE_CODE_LAG_S = 16e-9
SETTLE_PATHS = {
    "a": (661.5 * 1.5 / 1024,
          [(16, 0), (24, 0), (20, 0), (22, 0), (21, 0), (20, 16), (20, 24), (20, 20), (20, 22), (20, 21)]),
    "b": (727.5 * 1.5 / 1024,
          [(16, 0), (24, 0), (20, 0), (22, 0), (23, 0), (22, 16), (22, 24), (22, 20), (22, 22), (22, 23)]),
}

# records
RAMP_MARGIN_LSB = 4
RAMP_HITS_PER_LSB = 18
RAMP_INPUT_STEP_NS = 250
SINE_POINTS = 1024
SINE_CYCLES = 511
SINE_BACKOFF = 0.98


class BlockError(Exception):
    pass


def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "vrefh": float(os.environ["SIGNOFF_VREFH"]),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
        }
    except (KeyError, ValueError) as error:
        raise BlockError(f"no usable run environment ({error})") from None


def run_deck(name, folder, header, netlist, overrides=None, stimulus=(), template=None):
    """Write the deck with the run's models and cells, and run it in ngspice inside folder."""
    if shutil.which("ngspice") is None:
        raise BlockError("ngspice is not on PATH")
    template = Path(template or BENCHES / f"model_{name}.sp")
    lines = template.read_text().splitlines()
    for parameter, value in (overrides or {}).items():
        matches = [k for k, line in enumerate(lines) if line.startswith(f".param {parameter}=")]
        if len(matches) != 1:
            raise BlockError(f"{template.name} has no single .param {parameter}")
        lines[matches[0]] = f".param {parameter}={value:.12g}"
    body = lines[1:]
    if stimulus:
        body = [*body, *stimulus]
    deck = [lines[0], f".include {header}", f".include {netlist}", *body]
    if not any(line.strip().lower() == ".end" for line in deck):
        deck.append(".end")
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                timeout=DECK_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name}: ngspice ran past {DECK_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE):
        raise BlockError(f"{name}: ngspice failed, see {folder / (name + '.log')}")


def level(value, vdd, what):
    if 0.2 * vdd < value < 0.8 * vdd:
        raise BlockError(f"{what} at {value:.3f} V is no logic level")
    return value > vdd / 2


# taps and weights

def read_taps(path):
    """Taps and weights of the dac run, which must hold vx and vxr at vcom for the weights to count."""
    taps = wrdata.read(path, ["msb", "lsb", "weights", "levels"])
    weight_msb, weight_lsb = (float(value) for value in taps["weights"][:2])
    boundary.check_weights(weight_msb, weight_lsb)
    msb, lsb = taps["msb"], taps["lsb"]
    if len(msb) != 33 or np.any(np.diff(msb) <= 0) or np.any(np.diff(lsb) <= 0):
        raise BlockError("string taps do not rise over 33 points")
    vx, vxr, vcom = (float(value) for value in taps["levels"][:3])
    for name, value in (("vx", vx), ("vxr", vxr)):
        if abs(value - vcom) > DAC_OP_LIMIT_V:
            raise BlockError(f"{name} sits at {value:.4f} V in the dac run, {(value - vcom) * 1e3:+.1f} mV from vcom, "
                             f"so the preamp's input and the weights are not those of a decision")
    return {"tap_msb": list(msb), "tap_lsb": list(lsb), "weight_msb": weight_msb, "weight_lsb": weight_lsb,
            "vx": vx, "vxr": vxr}


def dac(folder, header, netlist):
    run_deck("dac", folder, header, netlist)
    return read_taps(Path(folder) / "model_taps.txt")


# comparator offset

def staircase(folder, header, netlist, vdd, base, step):
    run_deck("offset", folder, header, netlist, {"base": base, "step": step})
    table = wrdata.read(Path(folder) / "model_offset.txt", ["v(comp)", "v(msb)"], min_rows=10)
    time = table["scale"]
    pairs = []
    for n in range(OFFSET_LEVELS):
        decided = OFFSET_FIRST_DECISION_S + n * PERIOD_S
        if decided + OFFSET_READ_S > time[-1]:
            raise BlockError("offset run ends before its last decision")
        msb = float(np.interp(decided + OFFSET_LEVEL_READ_S, time, table["v(msb)"]))
        comp = level(float(np.interp(decided + OFFSET_READ_S, time, table["v(comp)"])), vdd, f"comp at level {n}")
        pairs.append((msb, comp))
    return pairs


def threshold(pairs):
    """msb level where the decisions turn from 1 (vin above) to 0, midway between the nearest levels."""
    highs = [msb for msb, comp in pairs if comp]
    lows = [msb for msb, comp in pairs if not comp]
    if not highs or not lows:
        raise BlockError("the staircase does not cross the comparator's threshold")
    if max(highs) >= min(lows):
        raise BlockError("the decisions are not monotonic in the msb level")
    return (max(highs) + min(lows)) / 2, max(highs), min(lows)


def offset(folder, header, netlist, vdd, vrefh, weight_msb):
    lsb = vrefh / CODES
    v0 = vrefh / 2
    coarse = staircase(folder, header, netlist, vdd, COARSE_BASE_LSB * lsb, COARSE_STEP_LSB * lsb)
    _, below, _ = threshold(coarse)
    fine = staircase(folder, header, netlist, vdd, below - v0, COARSE_STEP_LSB * lsb / FINE_LEVELS_PER_STEP)
    level_at_flip, _, _ = threshold(coarse + fine)
    return -weight_msb * (level_at_flip - v0)


# plate settling

def path_lines(name):
    """The path's input source and its converter dac."""
    vin, _ = SETTLE_PATHS[name]
    bits = " ".join(f"{name}{bit}" for bit in range(9, -1, -1))
    return [f"vin_{name} in_{name} 0 {vin:.12g}",
            f"x{name} {bits} in_{name} refh rst rst_b boost boost_b smp smp_b cnv cnv_b com vdd pm{name} pl{name} dac_path"]


def code_sources(name, vdd):
    """PWL sources of a path's code bits: the sampling code, then each trial after its decision."""
    _, codes = SETTLE_PATHS[name]
    words = [32 * msb + lsb for msb, lsb in codes]
    lines = []
    for bit in range(10):
        values = [vdd if word >> bit & 1 else 0.0 for word in words]
        points = [f"0 {values[0]}"]
        for n in range(1, len(words)):
            change = SETTLE_FIRST_DECISION_S + (n - 1) * PERIOD_S + SETTLE_CODE_LAG_S
            points += [f"{change - 1e-9:.6g} {values[n - 1]}", f"{change:.6g} {values[n]}"]
        lines.append(f"v{name}{bit} {name}{bit} 0 pwl({' '.join(points)})")
    return lines


def tap_node(name, plate, k):
    if plate == "msb":
        return f"x{name}.rlm" if k == 0 else f"x{name}.m{k}"
    return f"x{name}.rll" if k == 0 else f"x{name}.l{k}"


def settle_steps(name):
    """For each decision n, each plate's last step as (start, tap): start is the input or a tap."""
    vin, codes = SETTLE_PATHS[name]
    steps = {"msb": [], "lsb": []}
    last = {"msb": (("vin", vin), codes[0][0]), "lsb": (None, codes[0][1])}
    for code in codes:
        for plate, value in zip(("msb", "lsb"), code):
            start, now = last[plate]
            if value != now:
                last[plate] = (("tap", now), value)
            steps[plate].append(last[plate])
    return steps


def settle_nodes():
    """Nodes that the settling run saves: both plates, Vx, and every tap that a plate steps from or to."""
    nodes = set()
    for name in SETTLE_PATHS:
        nodes |= {f"pm{name}", f"pl{name}", f"x{name}.vx"}
        for plate, steps in settle_steps(name).items():
            for start, now in steps:
                nodes.add(tap_node(name, plate, now))
                if start and start[0] == "tap":
                    nodes.add(tap_node(name, plate, start[1]))
    return sorted(nodes)


def settle(folder, header, netlist, vdd):
    """The settling run through both paths' trial steps, and its figures (see settle_figures)."""
    stimulus = [line for name in SETTLE_PATHS for line in (*path_lines(name), *code_sources(name, vdd))]
    nodes = settle_nodes()
    columns = [f"v({node})" for node in nodes]
    stop = SETTLE_FIRST_DECISION_S + 9 * PERIOD_S + 20e-9
    stimulus += [
        ".control",
        "set num_threads=1",
        f"save {' '.join(nodes)}",
        f"tran 2n {stop:.6g}",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata model_settle.txt {' '.join(columns)}",
        ".endc",
    ]
    run_deck("settle", folder, header, netlist, stimulus=stimulus)
    table = wrdata.read(Path(folder) / "model_settle.txt", columns, min_rows=10)
    return settle_figures(table, vdd)


def settle_figures(table, vdd):
    """Largest fraction of each plate's last step left at the decision of each bit over the paths, the largest
    residue of pm against its tap at each decision in volts, and Vx's range."""
    missing = [node for node in settle_nodes() if f"v({node})" not in table]
    if "scale" not in table or missing:
        raise BlockError(f"the settling run's table lacks {', '.join(missing) or 'its scale'}")

    def at(node, when):
        return float(np.interp(when, table["scale"], table[f"v({node})"]))

    worst = {"msb": [0.0] * 10, "lsb": [0.0] * 10}
    residue_msb = [0.0] * 10
    for name in SETTLE_PATHS:
        for plate, steps in settle_steps(name).items():
            for n, (start, now) in enumerate(steps):
                if start is None:
                    continue
                decided = SETTLE_FIRST_DECISION_S + n * PERIOD_S
                origin = start[1] if start[0] == "vin" else at(tap_node(name, plate, start[1]), decided)
                target = at(tap_node(name, plate, now), decided)
                left = at(f"p{plate[0]}{name}", decided) - target
                fraction = left / (origin - target)
                if abs(fraction) > abs(worst[plate][9 - n]):
                    worst[plate][9 - n] = fraction
                if plate == "msb" and abs(left) > abs(residue_msb[9 - n]):
                    residue_msb[9 - n] = left

    # above vdd or below vss the reset switch's junctions conduct and the run is no conversion
    vx = np.concatenate([table[f"v(x{name}.vx)"] for name in SETTLE_PATHS])
    vx_range = (float(vx.min()), float(vx.max()))
    if vx_range[0] < 0 or vx_range[1] > vdd:
        raise BlockError(f"Vx runs from {vx_range[0]:.3f} V to {vx_range[1]:.3f} V in the settling run, "
                         f"outside 0 V and vdd {vdd:.2f} V")
    return worst["msb"], worst["lsb"], vx_range, residue_msb


# sampling delay, the held-charge lag against vin

def delay(folder, header, netlist):
    run_deck("lag", folder, header, netlist, template=BENCHES / "lag.sp")
    table = wrdata.read(Path(folder) / "lag.txt", lag.NAMES, single_scale=True, min_rows=100)
    vin, _, lags, _ = lag.lags(lag.samplings(table))
    if any(value < 0 or value > PERIOD_S for value in lags):
        raise BlockError(f"sampling delay {max(lags) * 1e9:.3g} ns out of range")
    return list(vin), list(lags)


# comparator and sampling noise

def noise_sources(folder, header, netlist, vrefh, temp):
    run_deck("noise", folder, header, netlist, template=BENCHES / "noise.sp")
    figures = noise.estimate(folder, vrefh, temp)
    vx_cap = noise.ALL_UNITS * noise.UNIT_CAP + figures["parasitic_ff"] * 1e-15
    sampling = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / vx_cap)
    return figures["vx_noise_uv"] * 1e-6, sampling


def block_workers():
    """Threads for a sample's independent block runs, one ngspice each: several when the machine has
    cores to spare, as when signoff reruns a fault's samples one at a time, and one when it is busy,
    where overlapping runs cost CPU time and save no time. The runs' results do not depend on it."""
    # the cores that this process may use, which a pinned ci run narrows below the machine's count
    spare = len(os.sched_getaffinity(0)) - os.getloadavg()[0]
    return BLOCK_WORKERS if spare > BLOCK_WORKERS else 1


def block_runs(folder, header, netlist, run, with_noise=True):
    """Every parameter of the model from block runs at this corner and sample, and the runs' own figures."""
    folder = Path(folder)
    taps = dac(folder, header, netlist)
    with ThreadPoolExecutor(max_workers=block_workers()) as pool:
        settling = pool.submit(settle, folder, header, netlist, run["vdd"])
        delaying = pool.submit(delay, folder, header, netlist)
        offsetting = pool.submit(offset, folder, header, netlist, run["vdd"], run["vrefh"], taps["weight_msb"])
        noises = pool.submit(noise_sources, folder, header, netlist, run["vrefh"], run["temp"]) if with_noise else None
        settle_msb, settle_lsb, vx_range, _ = settling.result()
        delay_vin, delay_s = delaying.result()
        comparator_offset = offsetting.result()
        comparator, sampling = noises.result() if noises else (0, 0)
    params = {
        "vrefh": [run["vrefh"]],
        "vrefl": [0.0],
        "tap_msb": taps["tap_msb"],
        "tap_lsb": taps["tap_lsb"],
        "weight_msb": [taps["weight_msb"]],
        "weight_lsb": [taps["weight_lsb"]],
        "offset": [comparator_offset],
        "settle_msb": settle_msb,
        "settle_lsb": settle_lsb,
        "delay_vin": delay_vin,
        "delay_s": delay_s,
        "noise_comparator": [comparator],
        "noise_sampling": [sampling],
        "clk_sar_delay": [SETTLE_CODE_LAG_S],
        "seed": [run["seed"]],
    }
    figures = {
        "dac_vx_op_v": taps["vx"],
        "dac_vxr_op_v": taps["vxr"],
        "settle_vx_min_v": vx_range[0],
        "settle_vx_max_v": vx_range[1],
    }
    return params, figures


def parameters(folder, header, netlist, run, with_noise=True):
    """Every parameter of the model from block runs at this corner and sample."""
    return block_runs(folder, header, netlist, run, with_noise)[0]


# static transfer of the model, for the ramp's ends

def transition(params, code):
    """Input at which the model's output turns to code, settling, delay and noise aside."""
    msb, lsb = divmod(code, 32)
    weight_msb, weight_lsb = params["weight_msb"][0], params["weight_lsb"][0]
    return (params["tap_msb"][msb] + weight_lsb / weight_msb * (params["tap_lsb"][lsb] - params["vrefl"][0])
            + params["offset"][0] / weight_msb)


def ramp_range(params, margin_lsb=RAMP_MARGIN_LSB):
    """Ramp ends beyond this sample's own first and last transitions by a fixed margin."""
    lsb = params["vrefh"][0] / CODES
    return transition(params, 1) - margin_lsb * lsb, transition(params, CODES - 1) + margin_lsb * lsb


def records(folder, params):
    """The model's ramp and sine at this corner and sample, and their figures."""
    folder = Path(folder)
    lsb = params["vrefh"][0] / CODES
    image = model_sim.build(folder)
    path = folder / "model_params.txt"
    model_params.write(path, params)
    references = {"vrefh": params["vrefh"][0], "vrefl": params["vrefl"][0]}

    start, stop = ramp_range(params)
    conversions = math.ceil((stop - start) / lsb * RAMP_HITS_PER_LSB)
    # the model's slope estimate is exact on a ramp at any input step, so the ramp steps once a clock
    ramp = model_sim.run(image, path, folder / "codes_ramp.txt", "ramp", conversions,
                         start=start, stop=stop, vin_step_ns=RAMP_INPUT_STEP_NS, **references)
    density = linearity.code_density(ramp)
    step = (stop - start) / conversions
    first = start + np.count_nonzero(ramp < 1) * step
    last = start + np.count_nonzero(ramp < CODES - 1) * step

    centre = (transition(params, 1) + transition(params, CODES - 1)) / 2
    amplitude = SINE_BACKOFF * (transition(params, CODES - 1) - transition(params, 1)) / 2
    frequency = SINE_CYCLES / (SINE_POINTS * 16 * PERIOD_S)
    sine = {"offset": centre, "amplitude": amplitude, "frequency": frequency, **references}
    with_delay = linearity.spectrum(
        model_sim.run(image, path, folder / "codes_sine.txt", "sine", SINE_POINTS, **sine), SINE_CYCLES)
    undelayed = dict(params, delay_s=[0.0] * model_params.DELAY_POINTS)
    undelayed_path = folder / "model_params_no_delay.txt"
    model_params.write(undelayed_path, undelayed)
    without_delay = linearity.spectrum(
        model_sim.run(image, undelayed_path, folder / "codes_sine_no_delay.txt", "sine", SINE_POINTS, **sine),
        SINE_CYCLES)

    return {
        "missing_codes": density["missing_codes"],
        "dnl_lsb": density["dnl_lsb"],
        "inl_lsb": density["inl_lsb"],
        "hits_mean": density["hits_mean"],
        "sndr_db": with_delay["sndr_db"],
        "enob": with_delay["enob"],
        "sfdr_db": with_delay["sfdr_db"],
        "sndr_no_delay_db": without_delay["sndr_db"],
        "offset_error_lsb": first / lsb - 1,
        "gain_error_lsb": (last - first) / lsb - (CODES - 2),
    }


def summary(params):
    lsb = params["vrefh"][0] / CODES
    weight = params["weight_msb"][0]
    settle_msb = max(params["settle_msb"], key=abs)
    return {
        "weight_msb": weight,
        "weight_ratio": params["weight_lsb"][0] / weight,
        "comparator_offset_lsb": params["offset"][0] / weight / lsb,
        "offset_static_lsb": transition(params, 1) / lsb - 1,
        "settle_msb_worst": settle_msb,
        "settle_msb_bit9": params["settle_msb"][9],
        "settle_msb_bit8": params["settle_msb"][8],
        "settle_lsb_worst": max(params["settle_lsb"], key=abs),
        "sampling_delay_max_ns": max(params["delay_s"]) * 1e9,
        "sampling_delay_min_ns": min(params["delay_s"]) * 1e9,
        "comparator_noise_lsb": params["noise_comparator"][0] / weight / lsb,
        "sampling_noise_lsb": params["noise_sampling"][0] / weight / lsb,
    }


def main():
    try:
        run = corner()
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 2
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    try:
        params, checks = block_runs(folder, header, netlist, run)
        figures = {**summary(params), **checks, **records(folder, params)}
    except (BlockError, DataError, model_params.ParamError, model_sim.ModelSimError, linearity.LinearityError,
            OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
