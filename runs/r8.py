#!/usr/bin/env python3
"""Late-supply wake-up runs of the whole IP (design review R8) at tt and slow; writes runs/r8.md."""

import argparse
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

OUT = Path("build/r8")
CONFIG = OUT / "late_supplies.toml"

CORNERS = {
    "tt": "tt, 3.3 V, 27 C, VDDD 1.2 V",
    "slow": "ss, 3.0 V, -40 C, VDDD 1.08 V, worst-case passives",
}

BENCHES = {
    "late_vdd": "VDDD up, EN rises, VDD ramps a delay after EN",
    "late_vddd": "VDD up, VDDD ramps with EN low, EN rises 1 us after VDDD is up",
}

# The benches are not rows of signoff/calroot.toml, so they join the project's
# configuration in a scratch file of their own.
BENCH_LINES = """
[[bench]]
name = "late_vdd"
deck = "benches/late_vdd.sp"
minutes = 150

[[bench]]
name = "late_vddd"
deck = "benches/late_vddd.sp"
minutes = 150
"""

# (figure, meaning, unit, min, max); a figure without limits is reported only
FIGURES = {
    "late_vdd": [
        ("ready_us", "READY from EN", "us", None, None),
        ("ready_after_vdd_us", "READY from VDD at half its level", "us", None, None),
        ("bgood_after_vdd_us", "BGOOD from VDD at half its level", "us", None, None),
        ("release_after_vdd_us", "clamp release from VDD at half its level", "us", None, None),
        ("settle_after_vdd_us", "VOUT within 3 mV of its final value, from VDD at half", "us", None, None),
        ("ready_error_pct", "VOUT error when READY rises, of 300 mVpp", "%", None, 1.0),
        ("ready_early_pct", "highest READY level before VOUT settled, of VDDD", "%", None, 10.0),
        ("final_pp_mv", "VOUT peak to peak over the last 2 us", "mV", None, None),
    ],
    "late_vddd": [
        ("pd_absent_pct", "lowest PD (VDD domain) while VDDD is absent, of VDD", "%", 90.0, None),
        ("clamp_absent_pct", "lowest CLAMP (VDD domain) while VDDD is absent, of VDD", "%", 90.0, None),
        ("idd_absent_ua", "VDD current over the last 2 us with VDDD absent", "uA", None, None),
        ("pd_ramp_pct", "lowest PD from the VDDD ramp to EN, of VDD", "%", 90.0, None),
        ("clamp_ramp_pct", "lowest CLAMP from the VDDD ramp to EN, of VDD", "%", 90.0, None),
        ("ready_us", "READY from EN (row wakeup_ready)", "us", None, 20.0),
        ("ready_after_vddd_us", "READY from VDDD at half its level", "us", None, None),
        ("settle_us", "VOUT within 3 mV of its final value, from EN (row wakeup_settle)", "us", None, 20.0),
        ("ready_error_pct", "VOUT error when READY rises, of 300 mVpp", "%", None, 1.0),
        ("ready_early_pct", "highest READY level before VOUT settled, of VDDD", "%", None, 10.0),
        ("final_pp_mv", "VOUT peak to peak over the last 2 us", "mV", None, None),
    ],
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ECHOED = re.compile(rf"^([A-Za-z_]\w*) = (\S+)$")


def read_figures(text, names):
    """The figures that a deck echoes as 'name = number', for the names asked.

    A name echoed with anything but a number raises ValueError; a name never
    echoed is left out, and the caller reports it missing.
    """
    figures = {}
    for line in text.splitlines():
        match = ECHOED.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise ValueError(f"{name}: not a number: {value!r}")
        if name in figures:
            raise ValueError(f"{name}: printed twice")
        figures[name] = float(value)
    return figures


def judge(value, low, high):
    """'pass', 'FAIL', 'reported' for a figure without limits, or 'missing'."""
    if value is None:
        return "missing"
    if low is None and high is None:
        return "reported"
    if (low is not None and value < low) or (high is not None and value > high):
        return "FAIL"
    return "pass"


def sequencer_view(deck):
    """Which view of the sequencer a run deck holds."""
    if re.search(r"\bd_cosim\b", deck):
        return "RTL in d_cosim"
    cells = re.search(r"^\.subckt sequencer .*?^\.ends", deck, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if cells and "sg13g2_dfrbpq_1" in cells.group(0):
        return "kit cells (Yosys netlist)"
    return None


def limit_text(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    if high is not None:
        return f"at most {high:g} {unit}"
    return ""


def simulate(bench, corner, delay, reuse=False):
    """One signoff sim run; its CPU time counts signoff and ngspice together.

    With reuse, a finished run already in build/r8 is read again instead, and its
    exit status and CPU time are taken from the time it ran (or left unknown).
    """
    out = OUT / f"{bench}_{corner}"
    log = OUT / f"{bench}_{corner}.log"
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(out)]
    if bench == "late_vdd":
        command += ["--at", f"delay={delay}"]
    if reuse and log.is_file() and list((out / "spec" / bench).rglob("run.log")):
        exit_code, cpu_s = None, None
    else:
        with log.open("w") as handle:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        exit_code = os.waitstatus_to_exitcode(status)
        cpu_s = usage.ru_utime + usage.ru_stime
    result = {"bench": bench, "corner": corner, "command": " ".join(command),
              "exit": exit_code, "cpu_s": cpu_s,
              "summary": log.read_text().strip(), "notes": [], "figures": {}, "view": None}

    runs = list((out / "spec" / bench).rglob("run.log"))
    if len(runs) != 1:
        result["notes"].append(f"found {len(runs)} run logs in {out}")
        return result
    text = runs[0].read_text(errors="replace")
    deck = runs[0].with_name("run.sp")
    result["view"] = sequencer_view(deck.read_text()) if deck.exists() else None
    names = {figure[0] for figure in FIGURES[bench]}
    try:
        result["figures"] = read_figures(text, names)
    except ValueError as error:
        result["notes"].append(f"unreadable figure: {error}")
    result["notes"] += [line.strip() for line in text.splitlines() if line.startswith("missing:")]
    result["notes"] += [line.strip() for line in text.splitlines() if "Error" in line]
    return result


def rows_of(result):
    """Table rows of one run, with a run that failed as a whole judged FAIL."""
    missing = any(figure[0] not in result["figures"] for figure in FIGURES[result["bench"]])
    voided = result["exit"] not in (0, None) or (result["exit"] is None and missing) or result["view"] is None or any(
        "Error" in note for note in result["notes"]) or any(
        note.startswith("unreadable") for note in result["notes"])
    rows = []
    for name, meaning, unit, low, high in FIGURES[result["bench"]]:
        value = result["figures"].get(name)
        verdict = judge(value, low, high)
        if voided and verdict in ("pass", "reported"):
            verdict = "FAIL (run void)"
        shown = "none" if value is None else f"{value:.4g}"
        rows.append((name, meaning, shown, limit_text(low, high, unit), verdict))
    return rows


def cpu_text(seconds):
    return "not measured" if seconds is None else f"{seconds / 60:.1f} min"


def record(results, delay, command):
    lines = [f"Generated by `{command}` (`make r8`); do not edit.", "",
             "# Late supplies", "",
             "Whole-IP transients with one supply late, from `signoff sim` on the build it ran",
             "on: the core extracted from its layout, the other blocks schematics, mid trim code,",
             "VIN at VCM through 2 kOhm, CLK at 10 MHz through 2 kOhm and 2 pF on VOUT.",
             f"In `late_vdd` VDD starts its 1 us ramp {delay * 1e6:g} us after EN rises.",
             "In `late_vddd` VDD is up from 1 us, VDDD ramps from 8 us to 9 us with EN low,",
             "and EN rises at 10 us.", "",
             "| bench | case |", "|---|---|"]
    lines += [f"| `{bench}` | {text} |" for bench, text in BENCHES.items()]
    lines += ["", "## Runs", "",
              "| bench | corner | sequencer | CPU time | signoff sim |",
              "|---|---|---|---|---|"]
    for result in results:
        first = result["summary"].splitlines()[0] if result["summary"] else "no output"
        if len(first) > 100:
            first = first[:100] + " ..."
        if result["exit"] is None:
            status = "read again from an earlier run: " + first.replace("|", "/")
        else:
            status = "exit 0" if result["exit"] == 0 else f"exit {result['exit']}"
            if "Error" in first:
                status += ", " + first.replace("|", "/")
        lines.append(f"| `{result['bench']}` | {result['corner']} ({CORNERS[result['corner']]}) | "
                     f"{result['view'] or 'unknown'} | {cpu_text(result['cpu_s'])} | {status} |")

    failures = []
    for result in results:
        lines += ["", f"## `{result['bench']}` at {result['corner']}", "",
                  "| figure | meaning | value | limit | result |", "|---|---|---|---|---|"]
        for name, meaning, shown, limit, verdict in rows_of(result):
            lines.append(f"| `{name}` | {meaning} | {shown} | {limit} | {verdict} |")
            if verdict not in ("pass", "reported"):
                failures.append(f"`{result['bench']}` at {result['corner']}: `{name}` "
                                f"{shown} ({limit or 'no limit'}), {verdict}")
        if result["notes"]:
            lines += [""] + [f"Note: {note}" for note in result["notes"]]

    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None."]
    return "\n".join(lines) + "\n", failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--delay", type=float, default=20e-6,
                        help="VDD ramp start after EN in late_vdd, in seconds")
    parser.add_argument("--bench", choices=list(BENCHES), action="append",
                        help="run only these benches (default both)")
    parser.add_argument("--corner", choices=list(CORNERS), action="append",
                        help="run only these corners (default tt and slow)")
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--record", type=Path)
    parser.add_argument("--reuse", action="store_true", help="read finished runs in build/r8 again")
    args = parser.parse_args()

    OUT.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text('include = "signoff/calroot.toml"\nname = "late_supplies"\n' + BENCH_LINES)
    jobs = [(bench, corner) for corner in args.corner or CORNERS for bench in args.bench or BENCHES]
    lock = threading.Lock()

    def run(job):
        result = simulate(*job, args.delay, args.reuse)
        with lock:
            print(f"{job[0]} {job[1]}: exit {result['exit']}, {cpu_text(result['cpu_s'])} of CPU, "
                  f"{len(result['figures'])} figures", flush=True)
        return result

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))

    command = "python3 runs/r8.py " + " ".join(sys.argv[1:])
    text, failures = record(results, args.delay, command)
    print(text)
    if args.record:
        args.record.write_text(text)
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
