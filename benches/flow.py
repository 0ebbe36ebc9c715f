#!/usr/bin/env python3
"""Run the stock OpenROAD flow on imasar_sar and print its route violations and worst slack."""

import json
import math
import os
import signal
import subprocess
import sys
from pathlib import Path

RUN_SCRIPT = Path(__file__).resolve().parents[1] / "flow" / "run.sh"
STAGE = Path("sky130hd/imasar_sar/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TIMEOUT_S = 1200

# the corner report carries four decimals, the metrics more
AGREEMENT_NS = 0.001


class BenchError(Exception):
    pass


def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError as error:
        raise BenchError(f"{path} is missing") from error
    except json.JSONDecodeError as error:
        raise BenchError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict):
        raise BenchError(f"{path} holds no metrics")
    return data


def metric(data, key):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"metric {key} is missing or not a number")
    return value


def count(data, key):
    value = metric(data, key)
    if value != int(value) or value < 0:
        raise BenchError(f"metric {key} is {value}, not a count")
    return int(value)


def route_violations(route_metrics):
    drc = count(route_metrics, "detailedroute__route__drc_errors")
    antenna = count(route_metrics, "detailedroute__antenna__violating__nets")
    return drc + antenna


def corner_slack(text):
    """Read the corner report into {(corner, check): (slack_ns, startpoint, endpoint)}."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise BenchError(f"corner report line {number} cannot be read: {line.strip()}")
        key = (fields[0], fields[1])
        if key in found:
            raise BenchError(f"corner report has {fields[0]} {fields[1]} twice")
        try:
            slack = float(fields[2])
        except ValueError as error:
            raise BenchError(f"corner report line {number} has no slack: {fields[2]}") from error
        if not math.isfinite(slack):
            raise BenchError(f"corner report line {number} has slack {fields[2]}")
        found[key] = (slack, fields[3], fields[4])

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise BenchError(f"corner report lacks {', '.join(missing)}")
    return found


def worst(found, check):
    """Worst path of one check over the corners, as (slack_ns, corner, startpoint, endpoint)."""
    return min((found[(corner, check)][0], corner, *found[(corner, check)][1:]) for corner in CORNERS)


def agree(found, finish_metrics):
    # the flow's own worst slack covers every corner, so it must equal the worst of the report
    for check in CHECKS:
        own = worst(found, check)[0]
        flow = metric(finish_metrics, f"finish__timing__{check}__ws")
        if abs(own - flow) > AGREEMENT_NS:
            raise BenchError(f"worst {check} slack {own} ns of the corner report against {flow} ns in the metrics")


def figures(work_dir):
    logs = Path(work_dir) / "logs" / STAGE
    reports = Path(work_dir) / "reports" / STAGE

    route_metrics = read_json(logs / "5_2_route.json")
    finish_metrics = read_json(logs / "6_report.json")
    report = reports / "6_corner_slack.rpt"
    if not report.is_file():
        raise BenchError(f"{report} is missing")
    found = corner_slack(report.read_text())
    agree(found, finish_metrics)

    return {
        "route_violations": route_violations(route_metrics),
        "setup": worst(found, "setup"),
        "hold": worst(found, "hold"),
        "cells": count(finish_metrics, "finish__design__instance__count__stdcell"),
    }


def run_flow(work_dir):
    work_dir.mkdir(parents=True, exist_ok=True)
    log = work_dir / "flow.log"
    with open(log, "w") as output:
        process = subprocess.Popen(
            ["sh", RUN_SCRIPT, str(work_dir)],
            stdout=output, stderr=subprocess.STDOUT, start_new_session=True,
        )
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise BenchError(f"the flow took over {TIMEOUT_S} s, see {log}") from error
    if status != 0:
        raise BenchError(f"the flow exited with {status}, see {log}")


def main():
    work_dir = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    try:
        run_flow(work_dir)
        found = figures(work_dir)
    except (BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {found['cells']} standard cells placed, tap cells included and fill left out", file=sys.stderr)
    for check in CHECKS:
        slack, corner, start, end = found[check]
        print(f"flow: worst {check} {slack:.4f} ns at {corner}, {start} to {end}", file=sys.stderr)
    print(f"route_violations = {found['route_violations']}")
    print(f"setup_slack_ns = {found['setup'][0]:.4f}")
    print(f"hold_slack_ns = {found['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
