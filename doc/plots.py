#!/usr/bin/env python3
"""Datasheet plots: response at the trimmed codes, THD, noise density and the wake-up."""

import argparse
import csv
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from calmeas.raw import read_raw  # noqa: E402

OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
# the code each corner takes at 27 C and 3.3 V (trim bench)
TRIMMED = {"tt": 8, "slow": 5, "fast": 12}
SIZE = (6.0, 3.4)


def simulate(job, reuse=False):
    # signoff sim also judges rows that do not apply here (the typical cut-off at a trimmed
    # code), so its exit status says little; the raw file each plot needs is checked instead
    bench, corner, at = job
    out = OUT / f"{bench}_{corner}"
    if reuse and list(out.rglob(f"{bench}.raw")):
        return out
    command = ["signoff", "sim", "signoff/calroot.toml", bench, "--corner", corner, "--out", str(out)]
    if at:
        command += ["--at", at]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not list(out.rglob(f"{bench}.raw")):
        raise SystemExit(f"{bench} at {corner} wrote no {bench}.raw:\n{result.stdout}{result.stderr}")
    return out


def only_raw(folder, name):
    found = list(folder.rglob(name))
    if len(found) != 1:
        raise SystemExit(f"{folder}: {len(found)} files named {name}")
    return read_raw(found[0])


def response_plot(folders):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, code in TRIMMED.items():
        plot = only_raw(folders[("ac", corner)], "ac.raw")[0]
        gain = 20 * np.log10(np.abs(plot.vector("v(vout)")))
        axis.semilogx(plot.scale, gain, label=f"{corner}, code {code}")
    axis.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(1e3, 3e7)
    axis.set_ylim(-60, 3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VOUT / VIN (dB)")
    axis.set_title("Magnitude response at the trimmed codes (extracted core)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "response.png", dpi=100)


def thd_plot():
    model, transistors = [], []
    with open(ROOT / "runs" / "thd_sweep.csv") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        for row in rows:
            point = (float(row["amplitude_mvpp"]), float(row["thd_db"]))
            if row["kind"] == "model" and float(row["frequency_hz"]) == 20e3:
                model.append(point)
            elif row["kind"] == "transistors":
                transistors.append(point)
    if not model or not transistors:
        raise SystemExit("runs/thd_sweep.csv holds no model line or no transistor points")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(*zip(*sorted(model)), marker=".", label="model")
    axis.plot(*zip(*sorted(transistors)), linestyle="none", marker="o", label="transistors")
    axis.axhline(-40, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("input amplitude (mVpp)")
    axis.set_ylabel("THD at 20 kHz (dB)")
    axis.set_title("THD against amplitude, typical corner")
    axis.grid(True, linewidth=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "thd.png", dpi=100)


def noise_plot(folder):
    plot = only_raw(folder, "noise.raw")[0]
    density = np.abs(plot.vector("onoise_spectrum"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(plot.scale, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/sqrt(Hz))")
    axis.set_title("Output noise density, typical corner (.noise, extracted core)")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(DOC / "noise.png", dpi=100)


def wakeup_plot(folder):
    plot = only_raw(folder, "wakeup.raw")[0]
    time = plot.scale * 1e6
    figure, axis = plt.subplots(figsize=SIZE)
    for name, label in (("v(vout)", "VOUT"), ("v(xdut.u)", "U"), ("v(en)", "EN"), ("v(ready)", "READY")):
        axis.plot(time, plot.vector(name).real, label=label, linewidth=1)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Wake-up from power-down, typical corner, 10 MHz clock")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="right")
    figure.tight_layout()
    figure.savefig(DOC / "wakeup.png", dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse", action="store_true", help="keep simulations already in build/plots")
    args = parser.parse_args()

    jobs = [("ac", corner, f"code={code}") for corner, code in TRIMMED.items()]
    jobs += [("noise", "tt", None), ("wakeup", "tt", None)]
    with ThreadPoolExecutor(args.jobs) as pool:
        folders = dict(zip(((bench, corner) for bench, corner, _ in jobs), pool.map(lambda job: simulate(job, args.reuse), jobs)))

    response_plot(folders)
    thd_plot()
    noise_plot(folders[("noise", "tt")])
    wakeup_plot(folders[("wakeup", "tt")])


if __name__ == "__main__":
    main()
