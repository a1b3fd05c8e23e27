#!/usr/bin/env python3
"""calroot model bench: block sweeps on transistors, the Verilog-A model fitted to them, and both compared."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from calmeas.model import FitError, cell_law, clip_limits, local_poly, node_branch, path_tau  # noqa: E402
from calmeas.raw import RawFileError, read_raw  # noqa: E402
from calmeas.response import f3db  # noqa: E402
from calmeas.spectrum import thd  # noqa: E402

BLOCKS = ROOT / "model" / "blocks"
OSDI = ROOT / "build" / "model" / "calroot.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# half width of the signal range around an operating point, and the sweeps' reach
SPAN = 0.15
REACH = 0.45
# the paths' excess phase is fitted up to a little above the cut-off
TAU_BAND_HZ = 400e3
NODE2_BAND_HZ = (20e3, 300e3)
# 300 mVpp at 20 kHz, settled over four periods, judged over the last two
SINE_AMPLITUDE = 0.15
SINE_HZ = 20e3


class BenchError(Exception):
    pass


def spiceinit(folder, extra=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    for name in KIT_OSDI:
        if not (kit / name).is_file():
            raise BenchError(f"missing kit model library {kit / name}")
        lines.append(f"osdi '{kit / name}'")
    lines += [f"osdi '{path}'" for path in extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(folder, name, text, timeout=900):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s")
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed: {bad[:3] or result.returncode}")
    return log


def block_deck(name, header, netlist, values):
    body = (BLOCKS / f"{name}.sp").read_text()
    fixture = (BLOCKS / "fixture.inc").read_text()
    for key, value in values.items():
        body = body.replace(f"@{key}@", f"{value:.6g}")
    unset = re.findall(r"@[A-Z0-9]+@", body)
    if unset:
        raise BenchError(f"{name}: placeholders left unset: {unset}")
    title, _, rest = body.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}",
                      ".option method=gear reltol=1e-4", fixture, rest])


def op_values(path, count):
    """Values written by wrdata at an operating point: every second column."""
    if not path.is_file():
        raise BenchError(f"{path.name} was not written: the block found no working operating point")
    numbers = path.read_text().split()
    try:
        values = [float(text) for text in numbers[1::2]]
    except ValueError:
        raise BenchError(f"{path.name}: not a list of numbers")
    if len(values) != count or not all(map(math.isfinite, values)):
        raise BenchError(f"{path.name}: expected {count} values, read {numbers}")
    return values


def vector(folder, raw, name):
    plots = read_raw(folder / raw)
    for plot in plots:
        found = plot.find(name)
        if found is not None:
            return plot.scale, found.data
    raise BenchError(f"{raw} holds no {name}")


def measure_blocks(folder, header, netlist, vdd):
    """Transistor sweeps of the signal path and of each block, at the run's corner."""
    run_deck(folder, "path", block_deck("path", header, netlist, {}))
    vcm, vin, u, v1, v2, vout = op_values(folder / "path_op.txt", 6)
    vop = u

    sweep = {"VOP": vop, "VUMAX": vop + REACH, "VLO": vop - REACH, "VHI": vop + REACH}
    run_deck(folder, "core", block_deck("core", header, netlist, sweep))
    run_deck(folder, "lshift", block_deck("lshift", header, netlist, {"VOP": vop}))
    run_deck(folder, "outbuf", block_deck("outbuf", header, netlist,
                                          {"VOP": vop, "OLO": 0.0, "OHI": vdd - 0.3}))
    return vcm, vop


def fit_parameters(folder, vcm, vop):
    params = {}
    i0, i_v1, i_v2 = op_values(folder / "core_op.txt", 3)

    # cell law from the input path, cut off at the low end of its sweep
    x, current = vector(folder, "core_dc_u.raw", "i(vv1)")
    vt, gain_u, theta = cell_law(x, np.real(current), vop, SPAN)
    overdrive = vop - vt
    if overdrive <= 0:
        raise BenchError(f"the cells' VT ({vt:.3f} V) lies above the operating point ({vop:.3f} V)")
    stretch = 1 + 2 * theta * overdrive

    # Each cell carries I0 at the operating point, sqrt(I0 Ix) = I0, which splits a g into a and g.
    g = i0 / (overdrive * (1 + theta * overdrive))
    slopes = {}
    for key, raw, name, sign in (("a_u", "core_dc_u.raw", "i(vv1)", 1), ("a_2", "core_dc_2.raw", "i(vv1)", -1),
                                 ("b_1", "core_dc_1.raw", "i(vv2)", 1), ("b_2", "core_dc_2.raw", "i(vv2)", -1)):
        x, current = vector(folder, raw, name)
        _, slope, _ = local_poly(x, np.real(current), vop, SPAN)
        slopes[key] = sign * slope
        params[key] = sign * slope / stretch / g
    for key in ("a_u", "a_2", "b_1", "b_2"):
        if params[key] <= 0:
            raise BenchError(f"mirror gain {key} came out as {params[key]:.4g}")

    params.update(i0=i0, beta=g * g / i0, vt=vt, theta=theta)
    params["offset1"] = i_v1 - (params["a_u"] - params["a_2"]) * i0
    params["offset2"] = i_v2 - (params["b_1"] - params["b_2"]) * i0

    # path poles; the self path of V2 is not separable from its node and takes the other b path's
    frequency, response = vector(folder, "core_ac_u.raw", "i(vv1)")
    params["tau_u"] = path_tau(frequency, response, TAU_BAND_HZ)
    frequency, response = vector(folder, "core_ac_2.raw", "i(vv1)")
    params["tau_2a"] = path_tau(frequency, response, TAU_BAND_HZ)
    frequency, response = vector(folder, "core_ac_1.raw", "i(vv2)")
    params["tau_1b"] = path_tau(frequency, response, TAU_BAND_HZ)
    params["tau_2b"] = params["tau_1b"]

    # state nodes
    frequency, current = vector(folder, "core_ac_1.raw", "i(vv1)")
    params["c_1"], params["r_1"], params["cp_1"], _ = node_branch(frequency, -current, 50e3, 3e6)

    # V2's own cell answers at the same port, and its path is not one clean pole above the
    # cut-off, so the branch of node 1 (the same devices) stands for node 2's, and node 2's own
    # capacitance is what is left of its admittance near the cut-off.
    frequency, current = vector(folder, "core_ac_2.raw", "i(vv2)")
    omega = 2 * math.pi * frequency
    params["c_2"], params["r_2"] = params["c_1"], params["r_1"]
    rest = (-current - slopes["b_2"] / (1 + 1j * omega * params["tau_2b"])
            - 1j * omega * params["c_2"] / (1 + 1j * omega * params["r_2"] * params["c_2"]))
    band = (frequency >= NODE2_BAND_HZ[0]) & (frequency <= NODE2_BAND_HZ[1])
    if band.sum() < 5:
        raise BenchError("too few points in node 2's band")
    params["cp_2"] = float(np.mean(rest.imag[band] / omega[band]))
    if params["cp_2"] < 0:
        raise BenchError(f"node 2's own capacitance came out negative ({params['cp_2']:.3g} F)")

    # level shifter
    lshift_vcm, lshift_vin, lshift_u = op_values(folder / "lshift_op.txt", 3)
    _, vin = vector(folder, "lshift_dc.raw", "v(vin)")
    _, u = vector(folder, "lshift_dc.raw", "v(u)")
    params["vcm0"] = lshift_vin
    params["u0"], params["lshift_gain"], params["lshift_quad"] = local_poly(np.real(vin), np.real(u), lshift_vin, SPAN)
    params["u_low"], params["u_high"] = clip_limits(np.real(u))
    frequency, vin_ac = vector(folder, "lshift_ac.raw", "v(vin)")
    _, u_ac = vector(folder, "lshift_ac.raw", "v(u)")
    params["lshift_tau"] = path_tau(frequency, u_ac / vin_ac, TAU_BAND_HZ)

    # output follower
    x, vout = vector(folder, "outbuf_dc.raw", "v(vout)")
    params["v2_0"] = vop
    params["out0"], params["outbuf_gain"], params["outbuf_quad"] = local_poly(x, np.real(vout), vop, SPAN)
    params["out_low"], params["out_high"] = clip_limits(np.real(vout))
    frequency, vout_ac = vector(folder, "outbuf_ac.raw", "v(vout)")
    params["outbuf_tau"] = path_tau(frequency, vout_ac, TAU_BAND_HZ)
    frequency, current = vector(folder, "outbuf_ac.raw", "i(vv2)")
    low = np.argmin(np.abs(frequency - 1e3))
    params["outbuf_cin"] = max(0.0, -current[low].imag / (2 * math.pi * frequency[low]))

    for key, value in params.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {key} came out as {value}")
    return params


def model_deck(params, analysis):
    card = " ".join(f"{key}={value:.9g}" for key, value in params.items())
    if analysis == "ac":
        source = "VSIG vins vcmb DC 0 AC 1"
        control = ["op", "ac dec 40 1k 30meg", "write model_ac.raw v(vout)"]
    else:
        amplitude, frequency, periods = analysis
        source = f"VSIG vins vcmb DC 0 SIN(0 {amplitude:.6g} {frequency:.6g})"
        step = 1 / (frequency * 400)
        control = [f"tran {step:.6g} {periods / frequency:.6g} 0 {step:.6g}", "write model_tran.raw v(vout)"]
    return "\n".join([
        "* calroot model",
        f"VCM vcmb 0 DC {params['vcm0']:.9g}",
        source,
        "RIN vins vin 2k",
        "NMODEL vin vout 0 calroot_model",
        "CLOAD vout 0 2p",
        f".model calroot_model calroot {card}",
        ".control", *control, ".endc", ".end", ""])


def model_f3db(folder, params):
    spiceinit(folder, [OSDI])
    run_deck(folder, "model_ac", model_deck(params, "ac"))
    frequency, response = vector(folder, "model_ac.raw", "v(vout)")
    return f3db(frequency, response)


def model_thd(folder, params, amplitude=SINE_AMPLITUDE, frequency=SINE_HZ, name="model_tran"):
    spiceinit(folder, [OSDI])
    run_deck(folder, name, model_deck(params, (amplitude, frequency, 6)).replace("model_tran.raw", f"{name}.raw"))
    time, vout = vector(folder, f"{name}.raw", "v(vout)")
    return thd(time, np.real(vout), frequency, periods=2).thd_db


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--header", type=Path, help="models of the corner (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", type=Path, help="the blocks' netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--vdd", type=float, help="supply (default: $SIGNOFF_VDD)")
    options = parser.parse_args(arguments)

    try:
        folder = options.out or Path(os.environ["SIGNOFF_DIR"])
        header = (options.header or Path(os.environ["SIGNOFF_HEADER"])).resolve()
        netlist = (options.netlist or Path(os.environ["SIGNOFF_NETLIST"])).resolve()
        vdd = options.vdd if options.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model: {missing} is not set and no option gives it", file=sys.stderr)
        return 2

    try:
        for path in (header, netlist, OSDI):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        vcm, vop = measure_blocks(folder, header, netlist, vdd)
        params = fit_parameters(folder, vcm, vop)
        (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

        frequency, response = vector(folder, "path_ac.raw", "v(vout)")
        transistors = f3db(frequency, response)
        model = model_f3db(folder, params)
        distortion = model_thd(folder, params)
    except (BenchError, FitError, RawFileError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = {
        "f3db_err_pct": abs(model / transistors - 1) * 100,
        "thd_db": distortion,
        "f3db_model_khz": model / 1e3,
        "f3db_transistors_khz": transistors / 1e3,
        "i0_ua": params["i0"] * 1e6,
        "beta_ua_per_v2": params["beta"] * 1e6,
        "vt_v": params["vt"],
        "a": params["a_u"],
        "b": params["b_1"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
