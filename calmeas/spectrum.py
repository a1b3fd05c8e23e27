"""Harmonic distortion of a periodic transient record."""

from dataclasses import dataclass

import numpy as np


@dataclass
class Distortion:
    thd_db: float
    fundamental: float
    harmonics: np.ndarray


def resample(time, signal, grid):
    """Interpolate a record on a new time grid with local cubic polynomials.

    Linear interpolation over ngspice's uneven steps reads a clean sine at
    about -55 dB with 25 points a period, too close to the limits we measure,
    so we fit a cubic through the four nearest points instead.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if len(time) < 4:
        raise ValueError(f"a record of {len(time)} points is too short to interpolate")
    if grid.min() < time[0] or grid.max() > time[-1]:
        raise ValueError("the resampling grid reaches outside the record")

    left = np.clip(np.searchsorted(time, grid, side="right") - 1, 1, len(time) - 3)
    stencil = left[:, None] + np.arange(-1, 3)
    nodes = time[stencil]
    values = signal[stencil]

    result = np.zeros(len(grid))
    for j in range(4):
        weight = np.ones(len(grid))
        for m in range(4):
            if m != j:
                weight *= (grid - nodes[:, m]) / (nodes[:, j] - nodes[:, m])
        result += weight * values[:, j]
    return result


def thd(time, signal, frequency, periods=2, harmonics=10, samples_per_period=1024):
    """THD in dB of the last whole periods of a record, and the fundamental's peak amplitude.

    The THD is the RMS sum of harmonics 2 to `harmonics` over the fundamental.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise ValueError("time and signal must be vectors of equal length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise ValueError("the record holds values that are not finite")
    if not frequency > 0:
        raise ValueError(f"the fundamental frequency must be positive, not {frequency}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"the number of periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)
    if not 2 <= harmonics < samples_per_period // 2:
        raise ValueError(f"cannot resolve {harmonics} harmonics with {samples_per_period} samples a period")

    # Time order
    if np.any(np.diff(time) < 0):
        raise ValueError("the time vector is not in order")
    period = 1.0 / frequency
    span = periods * period
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ValueError(f"the record lasts {time[-1] - time[0]:.6g} s, shorter than "
                         f"{periods} periods of {frequency:.6g} Hz")

    # Two points almost on top of each other (ngspice's breakpoints) make the
    # cubic weights blow up, so we keep only the first of them.
    keep = np.concatenate(([True], np.diff(time) > period * 1e-7))
    time = time[keep]
    signal = signal[keep]

    # Coherent window
    count = periods * samples_per_period
    grid = time[-1] - span + np.arange(count) * (span / count)
    grid[0] = max(grid[0], time[0])
    uniform = resample(time, signal, grid)

    spectrum = np.fft.rfft(uniform)
    bins = periods * np.arange(1, harmonics + 1)
    amplitudes = 2 * np.abs(spectrum[bins]) / count

    # Dead output
    fundamental = amplitudes[0]
    alternating = np.mean((uniform - uniform.mean()) ** 2)
    if fundamental <= 1e-12 * np.max(np.abs(uniform)) or fundamental ** 2 / 2 < 0.01 * alternating:
        raise ValueError(f"no tone at {frequency:.6g} Hz, the fundamental holds less than 1 % "
                         f"of the signal's AC power")
    ratio = np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental
    if ratio <= 0:
        raise ValueError("no harmonic content at all, the THD is minus infinity")
    return Distortion(thd_db=20 * np.log10(ratio), fundamental=fundamental, harmonics=amplitudes)
