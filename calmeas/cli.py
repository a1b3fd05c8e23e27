"""Bench post scripts: read a raw file and print figures as "name = number"."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .raw import RawFileError, read_raw, write_real
from .response import ac_figures, f3db, fit_poles, zeta_min
from .spectrum import thd
from .trim import CODES, MID_CODE, candidates, choose_code


class CommandError(Exception):
    pass


def raw_path(name):
    """A relative name is taken in $SIGNOFF_DIR, where the deck ran, when that is set."""
    path = Path(name)
    directory = os.environ.get("SIGNOFF_DIR")
    if not path.is_absolute() and directory:
        path = Path(directory) / path
    return path


def pick_plot(path, signal, scale, index):
    plots = read_raw(path)
    if index is not None:
        if not 1 <= index <= len(plots):
            raise CommandError(f"{path}: has {len(plots)} plots, no plot {index}")
        chosen = [plots[index - 1]]
    else:
        chosen = plots

    matches = [plot for plot in chosen
               if plot.variables[0].name.lower() == scale and plot.find(signal) is not None]
    if not matches:
        raise CommandError(f"{path}: no plot over {scale} holds {signal}")
    if len(matches) > 1:
        raise CommandError(f"{path}: {len(matches)} plots over {scale} hold {signal}, choose one with --plot")
    return matches[0]


def figure_lines(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise CommandError(f"{name} came out as {value}")
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def run_thd(options):
    path = raw_path(options.rawfile)
    plot = pick_plot(path, options.signal, "time", options.plot)
    result = thd(plot.scale, plot.vector(options.signal), options.freq,
                 periods=options.periods, harmonics=options.harmonics)
    return {options.name: result.thd_db}


def sweep(options):
    return sweep_of(raw_path(options.rawfile), options.signal, options.plot)


def sweep_of(path, signal, index=None):
    plot = pick_plot(path, signal, "frequency", index)
    if not plot.is_complex:
        raise CommandError(f"{path}: the plot over frequency is not complex, so it is no AC sweep")
    return plot.scale, plot.vector(signal)


def run_ac(options):
    frequency, response = sweep(options)
    figures = ac_figures(frequency, response, tolerance=options.tolerance, max_order=options.max_order)
    return {"f3db_khz": figures.f3db / 1e3, "q": figures.q}


def run_poles(options):
    frequency, response = sweep(options)
    poles = fit_poles(frequency, response, tolerance=options.tolerance, max_order=options.max_order).poles
    if options.list:
        for pole in poles:
            print(f"pole {pole.real / (2 * np.pi):.6g} {pole.imag / (2 * np.pi):+.6g}j Hz, "
                  f"zeta {-pole.real / abs(pole):.4f}", file=sys.stderr)
    return {"zeta_min": zeta_min(poles, band_hz=np.max(frequency))}


def nominal_cutoffs(signal):
    """Cut-offs of the trim_nominal_CODE.raw sweeps (27 C, 3.3 V) that exist."""
    cutoffs = {}
    for code in CODES:
        path = raw_path(f"trim_nominal_{code}.raw")
        if path.exists():
            frequency, response = sweep_of(path, signal)
            cutoffs[code] = f3db(frequency, response)
    return cutoffs


def run_trim(options):
    nominal = nominal_cutoffs(options.signal)
    code = choose_code(nominal, options.target)
    frequency, response = sweep_of(raw_path(f"trim_run_{code}.raw"), options.signal)
    return {"f3db_khz": f3db(frequency, response) / 1e3, "code": code,
            "f3db_nominal_khz": nominal[code] / 1e3, "f3db_mid_khz": nominal[MID_CODE] / 1e3}


def run_trim_plan(options):
    out = raw_path(options.out)
    out.unlink(missing_ok=True)
    nominal = nominal_cutoffs(options.signal)
    if MID_CODE not in nominal:
        raise CommandError(f"no sweep of the mid code {MID_CODE} (trim_nominal_{MID_CODE}.raw)")
    if options.next == "checks":
        codes = [code for code in candidates(nominal[MID_CODE], options.target) if code not in nominal]
    else:
        codes = [choose_code(nominal, options.target)]
    write_real(out, "codes", codes, "trim plan")
    return {}


def parser():
    main = argparse.ArgumentParser(prog="python3 -m calmeas", description=__doc__)
    commands = main.add_subparsers(dest="command", required=True)

    def command(name, run, text):
        sub = commands.add_parser(name, help=text, description=text)
        sub.add_argument("rawfile", help="ngspice raw file, relative to $SIGNOFF_DIR when that is set")
        sub.add_argument("--signal", required=True, help="vector name, for example v(vout)")
        sub.add_argument("--plot", type=int, help="plot number in the file, from 1, when several match")
        sub.set_defaults(run=run)
        return sub

    sub = command("thd", run_thd, "THD in dB of the last whole periods of a transient")
    sub.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    sub.add_argument("--periods", type=int, default=2)
    sub.add_argument("--harmonics", type=int, default=10, help="highest harmonic counted")
    sub.add_argument("--name", default="thd_db", help="figure name to print")

    for name, run, text in (("ac", run_ac, "-3 dB frequency in kHz and Q of an AC sweep"),
                            ("poles", run_poles, "least damping ratio of the fitted poles")):
        sub = command(name, run, text)
        sub.add_argument("--tolerance", type=float, default=1e-3, help="relative RMS error of the fit")
        sub.add_argument("--max-order", type=int, default=12)
        if name == "poles":
            sub.add_argument("--list", action="store_true", help="list the poles on stderr")
    sub = commands.add_parser("trim", help="trim code and trimmed cut-off from a trim deck's sweeps",
                              description="reads trim_nominal_CODE.raw (27 C, 3.3 V) and trim_run_CODE.raw "
                                          "(the run's conditions) in $SIGNOFF_DIR")
    sub.add_argument("--signal", required=True, help="vector name, for example v(vout)")
    sub.add_argument("--target", type=float, default=200e3, help="cut-off aimed at, in Hz")
    sub.set_defaults(run=run_trim)
    sub = commands.add_parser("trim-plan", help="codes that a trim deck sweeps next, as a raw file for ngspice's load",
                              description="reads the trim_nominal_CODE.raw sweeps that exist; 'checks' gives the "
                                          "predicted code and its neighbours not yet swept, 'chosen' the trim code")
    sub.add_argument("--signal", required=True, help="vector name, for example v(vout)")
    sub.add_argument("--target", type=float, default=200e3, help="cut-off aimed at, in Hz")
    sub.add_argument("--next", required=True, choices=["checks", "chosen"])
    sub.add_argument("--out", default="trim_plan.raw", help="raw file written, with one vector 'codes'")
    # runs inside ngspice, whose log is searched for lines that start with "Error:"
    sub.set_defaults(run=run_trim_plan, error_prefix="Error: ")
    return main


def main(arguments=None):
    options = parser().parse_args(arguments)
    try:
        lines = figure_lines(options.run(options))
    except (CommandError, RawFileError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        message = error.args[0] if isinstance(error, KeyError) and error.args else error
        print(f"{getattr(options, 'error_prefix', '')}calmeas {options.command}: {message}", file=sys.stderr)
        return 1
    if lines:
        print("\n".join(lines))
    return 0
