#!/usr/bin/env python3
"""Sequencer testbench and reset test in Icarus, printed as one figure: failures = N."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "benches" / "seq"
RTL = ROOT / "rtl" / "sequencer.sv"

BENCHES = {
    "sequencer_tb": [HERE / "sequencer_tb.sv", HERE / "sequencer_ref.sv", RTL],
    "sequencer_reset_tb": [HERE / "sequencer_reset_tb.sv", RTL],
}

# Each bench stops itself at a limit in simulated time; this only guards against a hung simulator.
WALL_SECONDS = 300

CHECK = re.compile(r"check (pass|fail) [\w.]+: \S.*")
SUMMARY = re.compile(r"summary (\w+) checks=(\d+) failures=(\d+)")
TIMEOUT = re.compile(r"timeout (\w+) at .*")


class BenchError(Exception):
    pass


def read_log(text, top):
    """Failed checks in one bench's output, which must end with its own consistent summary."""
    checks = 0
    failures = 0
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if summary is not None:
            raise BenchError(f"{top}: line {number} follows the summary: {line!r}")
        match = CHECK.fullmatch(line)
        if match:
            checks += 1
            failures += match.group(1) == "fail"
            continue
        match = SUMMARY.fullmatch(line)
        if match:
            if match.group(1) != top:
                raise BenchError(f"{top}: line {number} is the summary of {match.group(1)}")
            summary = int(match.group(2)), int(match.group(3))
            continue
        if TIMEOUT.fullmatch(line):
            raise BenchError(f"{top}: simulated-time limit reached: {line}")
        raise BenchError(f"{top}: line {number} not understood: {line!r}")

    if summary is None:
        raise BenchError(f"{top}: no summary line")
    if summary != (checks, failures):
        raise BenchError(f"{top}: the summary gives {summary[0]} checks and {summary[1]} failures, "
                         f"the lines before it {checks} and {failures}")
    if checks == 0:
        raise BenchError(f"{top}: no checks")
    return failures


def run(command, what):
    try:
        return subprocess.run([str(part) for part in command], capture_output=True, text=True,
                              timeout=WALL_SECONDS)
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end after {WALL_SECONDS} s")


def simulate(top, sources, folder):
    binary = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    binary.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    compiled = run(["iverilog", "-g2012", "-o", binary, "-s", top, *sources], f"{top} compile")
    # "sorry" marks a construct that Icarus leaves out, and the simulation would not be the RTL's
    output = compiled.stdout + compiled.stderr
    if compiled.returncode != 0 or not binary.is_file() or "sorry" in output:
        raise BenchError(f"{top}: iverilog failed\n{output}")

    result = run(["vvp", "-n", binary], top)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top}: vvp exited with {result.returncode}, see {log}")
    if result.stderr.strip():
        raise BenchError(f"{top}: vvp wrote to stderr: {result.stderr.strip()}")
    return result.stdout


def total_failures(logs):
    """Failed checks of every bench, from each one's output keyed by its top module."""
    missing = set(BENCHES) - set(logs)
    if missing:
        raise BenchError(f"no output from {', '.join(sorted(missing))}")
    total = 0
    for top, text in logs.items():
        failures = read_log(text, top)
        print(f"{top}: {failures} failed checks", file=sys.stderr)
        total += failures
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        logs = {top: simulate(top, sources, folder) for top, sources in BENCHES.items()}
        total = total_failures(logs)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
