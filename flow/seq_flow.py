#!/usr/bin/env python3
"""Run the sequencer through OpenROAD-flow-scripts and print its sign-off figures."""

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 15
CORNER_MINUTES = 3

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# report parsing

def worst_slack(text, side):
    """The one 'worst slack max|min X' line of an OpenSTA log, in ns."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is not a number: {found[0]}") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {side} is {found[0]}: no path is timed")
    return value


def annotation_faults(text):
    """Drivers whose net has no parasitics (unrouted) or reaches only some loads (open)."""
    total = 0
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one count of {kind} drivers, found {len(found)}")
        total += int(found[0])
    return total


def route_violations(text):
    """Detailed-route DRC violations and antenna nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics give no count for {key}")
        total += value
    return total


def figures(corner_logs, route_metrics):
    """Worst setup and hold slack over the corners' logs, and the violation count."""
    if not corner_logs:
        raise FlowError("no corner was timed")
    setup = min(worst_slack(text, "max") for text in corner_logs.values())
    hold = min(worst_slack(text, "min") for text in corner_logs.values())
    opens = max(annotation_faults(text) for text in corner_logs.values())
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": route_violations(route_metrics) + opens,
    }


# runs

def run(command, deadline, log, env, cwd):
    """Run a command into a log, killing its process group when the deadline passes."""
    left = deadline - time.monotonic()
    if left <= 0:
        raise FlowError("wall-clock guard expired")
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   cwd=cwd, start_new_session=True)
        try:
            code = process.wait(timeout=left)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"wall-clock guard expired in {command[0]} (log {log})") from None
    if code != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {code} (log {log}):\n" + "\n".join(tail))


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def environment():
    """The flow's environment, with the kit's Liberty and OpenROAD checked."""
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    flow_home = Path(env["FLOW_HOME"])
    kit_liberty = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts at {flow_home}")
    for name in LIBERTY.values():
        if not (kit_liberty / name).is_file():
            raise FlowError(f"no Liberty {kit_liberty / name}")
    openroad = flow_home.parent / "tools/install/OpenROAD/bin/openroad"
    if not os.access(openroad, os.X_OK):
        raise FlowError(f"no OpenROAD at {openroad}")
    return env, flow_home, kit_liberty, openroad


def run_flow(work, deadline, env, flow_home):
    """The stock flow up to the final netlist and GDS; returns the results folder."""
    # The flow writes some files into its working folder, so it runs in ours.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    run(["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
         f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=1", "finish"],
        deadline, work / "flow.log", env, work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.v").is_file():
        raise FlowError(f"the flow wrote no {results / '6_final.v'}")
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow",
                        help="run folder, emptied first (default build/flow)")
    parser.add_argument("--minutes", type=float, default=FLOW_MINUTES,
                        help="wall-clock guard for the whole run")
    parser.add_argument("--flow-only", action="store_true",
                        help="stop after the flow's final netlist, without the timing sessions")
    args = parser.parse_args()
    start = time.monotonic()
    deadline = start + 60 * args.minutes

    env, flow_home, kit_liberty, openroad = environment()
    results = run_flow(args.work.resolve(), deadline, env, flow_home)
    work = args.work.resolve()
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    if args.flow_only:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"seq_flow: final netlist {results / '6_final.v'}, {time.monotonic() - start:.0f} s wall,"
              f" {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
        return

    corner_logs = {}
    for corner, name in LIBERTY.items():
        check = work / f"check_setup_{corner}.rpt"
        corner_env = dict(env, SEQ_LIBERTY=str(kit_liberty / name), SEQ_ODB=str(results / "6_final.odb"),
                          SEQ_SDC=str(FLOW_DIR / "sequencer.sdc"), SEQ_SPEF=str(results / "6_final.spef"),
                          SEQ_CHECK=str(check))
        log = work / f"timing_{corner}.log"
        run([str(openroad), "-no_init", "-threads", "1", "-exit", str(FLOW_DIR / "corner.tcl")],
            min(deadline, time.monotonic() + 60 * CORNER_MINUTES), log, corner_env, work)
        if read(check).strip():
            raise FlowError(f"check_setup at {corner} leaves paths untimed ({check})")
        corner_logs[corner] = read(log)
        print(f"seq_flow: {corner} setup {worst_slack(corner_logs[corner], 'max'):.3f} ns,"
              f" hold {worst_slack(corner_logs[corner], 'min'):.3f} ns", file=sys.stderr)

    result = figures(corner_logs, read(logs / "5_2_route.json"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"seq_flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          file=sys.stderr)
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
