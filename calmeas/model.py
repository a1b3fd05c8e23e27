"""Model parameters from the block sweeps: local polynomials, the cell law, path poles and node branches."""

import math

import numpy as np


class FitError(Exception):
    pass


def _vectors(x, y, complex_ok=False):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=complex if complex_ok else float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError("sweep and values must be vectors of equal length")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise FitError("the sweep holds values that are not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError("the sweep must rise")
    return x, y


def local_poly(x, y, center, span):
    """y = value + slope (x - center) + quad (x - center)^2 over |x - center| <= span."""
    x, y = _vectors(x, y)
    window = np.abs(x - center) <= span
    if window.sum() < 5:
        raise FitError(f"fewer than 5 points within {span} of {center}")
    if x[window][0] > center - 0.9 * span or x[window][-1] < center + 0.9 * span:
        raise FitError(f"the sweep does not cover {center} +- {span}")
    quad, slope, value = np.polyfit(x[window] - center, y[window], 2)
    return value, slope, quad


def cell_law(x, current, center, span):
    """VT, gain at VT and theta of an input path, current = k (x - VT)(1 + theta (x - VT)) + constant.

    The constant is the current with the cell cut off, taken at the low end of the
    sweep, and VT is where the parabola fitted around the operating point meets it.
    """
    x, current = _vectors(x, current)
    if x[0] > center - 3 * span:
        raise FitError("the sweep must start well below the operating point, where the cell is off")
    rise = current - current[0]
    value, slope, quad = local_poly(x, rise, center, span)
    if slope == 0:
        raise FitError("the path has no gain")

    # roots of value + slope d + quad d^2, d = x - center
    if abs(quad) < 1e-12 * abs(slope):
        roots = [-value / slope]
    else:
        disc = slope * slope - 4 * quad * value
        if disc < 0:
            raise FitError("the fitted transfer never reaches the cut-off current")
        root = math.sqrt(disc)
        roots = [(-slope + root) / (2 * quad), (-slope - root) / (2 * quad)]
    below = [d for d in roots if d < 0]
    if not below:
        raise FitError("the cut-off lies above the operating point")
    knee = max(below)
    vt = center + knee
    gain = slope + 2 * quad * knee
    theta = quad / gain
    if gain * slope <= 0:
        raise FitError("the path's gain changes sign between VT and the operating point")
    return vt, gain, theta


def path_tau(frequency, response, f_max):
    """Time constant of one pole that gives the path's excess phase up to f_max.

    The phase is taken against the response's sign at the lowest frequency, so an
    inverting path is read the same way, and tan(-phase) = omega tau is fitted.
    """
    frequency, response = _vectors(frequency, response, complex_ok=True)
    if frequency[0] <= 0:
        raise FitError("frequencies must be positive")
    band = frequency <= f_max
    if band.sum() < 3:
        raise FitError(f"fewer than 3 points below {f_max} Hz")
    reference = response[0]
    if reference == 0:
        raise FitError("the path has no gain at the lowest frequency")
    sign = np.sign(reference.real)
    if sign == 0:
        raise FitError("the path's gain at the lowest frequency is neither positive nor negative")
    phase = np.angle(response[band] * sign)
    if np.any(np.abs(phase) >= math.pi / 2):
        raise FitError(f"the excess phase passes 90 degrees below {f_max} Hz")
    omega = 2 * math.pi * frequency[band]
    tangent = np.tan(-phase)
    return float(np.dot(omega, tangent) / np.dot(omega, omega))


def node_branch(frequency, admittance, f_min, f_max, cp_max=5e-12, steps=5001):
    """C, R and Cp of a node whose admittance is jwC/(1 + jwRC) + jwCp, from f_min to f_max.

    Cp is the value that leaves R = Re(1/(Y - jwCp)) flattest over the band, and C
    comes from the imaginary part of the same impedance.
    """
    frequency, admittance = _vectors(frequency, admittance, complex_ok=True)
    band = (frequency >= f_min) & (frequency <= f_max)
    if band.sum() < 5:
        raise FitError(f"fewer than 5 points between {f_min} and {f_max} Hz")
    omega = 2 * math.pi * frequency[band]
    y = admittance[band]
    if np.any(y.imag <= 0):
        raise FitError("the node does not look capacitive over the band")

    best = None
    for cp in np.linspace(0, cp_max, steps):
        impedance = 1 / (y - 1j * omega * cp)
        resistance = impedance.real
        if np.any(resistance <= 0):
            continue
        spread = np.std(resistance) / np.mean(resistance)
        if best is None or spread < best[0]:
            best = (spread, cp, impedance)
    if best is None:
        raise FitError("no node capacitance leaves a positive lead resistance")
    spread, cp, impedance = best
    if cp >= cp_max * (1 - 1 / steps):
        raise FitError("the node capacitance runs into the search limit")
    resistance = float(np.mean(impedance.real))
    capacitance = float(np.mean(-1 / (omega * impedance.imag)))
    return capacitance, resistance, float(cp), float(spread)


def clip_limits(values):
    """Lowest and highest value of a wide sweep."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise FitError("the sweep is empty or not finite")
    return float(values.min()), float(values.max())
