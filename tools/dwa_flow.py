#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow" / "dwa"
SLOW_LIB = "sky130_fd_sc_hd__ss_n40C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_100C_1v95.lib"
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(Exception):
    pass


# REPORT PARSING

def read_timing(text):
    """Worst setup and hold slack over both corners, and the longest slow-corner delay."""
    slack = {}
    delay = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "slack":
            slack[(fields[1], fields[2])] = _number(fields[3], line)
        elif len(fields) == 3 and fields[0] == "delay":
            delay[fields[1]] = _number(fields[2], line)

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slack:
                raise FlowError(f"no {check} slack for the {corner} corner in the timing report")
            if abs(slack[(corner, check)]) > 1e6:
                raise FlowError(f"{check} slack at the {corner} corner is unconstrained")
    for name in ("therm_sel", "p1e_output"):
        if name not in delay:
            raise FlowError(f"no {name} delay in the timing report")

    return {
        "setup_slack_ns": min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slack[(corner, "hold")] for corner in CORNERS),
        "slow_delay_ns": max(delay.values()),
    }


def read_route_violations(metrics_path, route_log_path):
    """Detailed-route DRC violations plus the last antenna check's net and pin violations."""
    try:
        metrics = json.loads(Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read route metrics {metrics_path}: {error}") from None
    drc = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(drc, int):
        raise FlowError(f"no detailed-route DRC count in {metrics_path}")

    # The antenna report file stays empty on a clean block, so the counts come from the log.
    try:
        route_log = Path(route_log_path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read route log {route_log_path}: {error}") from None
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise FlowError(f"no antenna counts in {route_log_path}")

    return drc + int(nets[-1]) + int(pins[-1])


def _number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"cannot read a number in '{line}'") from None
    if value != value:
        raise FlowError(f"not a number in '{line}'")
    return value


# FLOW

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    lib_dir = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

    # The work folder is this script's own, and a stale one would let make skip steps.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text().splitlines()[-20:]
        raise FlowError("the flow failed, see " + str(work / "flow.log") + "\n" + "\n".join(tail))

    results = work / "results" / "sky130hd" / "dwa" / "base"
    environment = dict(
        os.environ,
        RESULTS=str(results),
        SDC=str(FLOW_DIR / "constraint.sdc"),
        SLOW_LIB=str(lib_dir / SLOW_LIB),
        FAST_LIB=str(lib_dir / FAST_LIB),
    )
    timing = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS),
         str(FLOW_DIR / "figures.tcl")],
        env=environment, capture_output=True, text=True)
    (work / "figures.log").write_text(timing.stdout + timing.stderr)
    if timing.returncode != 0:
        raise FlowError("the timing run failed, see " + str(work / "figures.log"))

    figures = read_timing(timing.stdout)
    logs = work / "logs" / "sky130hd" / "dwa" / "base"
    figures["route_violations"] = read_route_violations(
        logs / "5_2_route.json", logs / "5_2_route.log")
    return figures, timing.stdout


def main():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "flow" if signoff_dir else ROOT / "build" / "flow" / "dwa"
    try:
        figures, timing = run_flow(work.resolve())
    except FlowError as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        return 1

    for line in timing.splitlines():
        if line.startswith(("slack ", "delay ")):
            print("#", line)
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"slow_delay_ns = {figures['slow_delay_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
