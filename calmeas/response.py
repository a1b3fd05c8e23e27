"""Cut-off, quality factor and poles from an AC sweep.

ngspice's .pz fails on this circuit, so the poles come from a
rational fit of the swept response instead, by vector fitting as in
B. Gustavsen and A. Semlyen, "Rational approximation of frequency domain
responses by vector fitting", IEEE Trans. Power Delivery, 1999.
"""

from dataclasses import dataclass

import numpy as np


@dataclass
class PoleFit:
    poles: np.ndarray
    residues: np.ndarray
    constant: float
    rms_error: float

    def evaluate(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        terms = self.residues[None, :] / (s[:, None] - self.poles[None, :])
        return terms.sum(axis=1) + self.constant


@dataclass
class AcFigures:
    f3db: float
    q: float
    zeta_min: float
    poles: np.ndarray


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ValueError("frequency and response must be vectors of equal length")
    if len(frequency) < 2:
        raise ValueError("the sweep has fewer than two points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ValueError("the sweep holds values that are not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the sweep frequencies must be positive and rising")
    return frequency, response


def f3db(frequency, response):
    """First frequency where the gain falls 3.01 dB below its value at the lowest frequency."""
    frequency, response = _check_sweep(frequency, response)
    magnitude = np.abs(response)
    if magnitude[0] == 0:
        raise ValueError("the gain at the lowest frequency is zero")

    gain_db = 20 * np.log10(np.maximum(magnitude / magnitude[0], 1e-300))
    target = -10 * np.log10(2)
    below = np.nonzero(gain_db < target)[0]
    if len(below) == 0:
        raise ValueError(f"the gain never falls 3 dB below its low-frequency value up to "
                         f"{frequency[-1]:.6g} Hz")

    # Log-frequency interpolation
    upper = below[0]
    lower = upper - 1
    fraction = (target - gain_db[lower]) / (gain_db[upper] - gain_db[lower])
    log_f = np.log10(frequency[lower]) + fraction * np.log10(frequency[upper] / frequency[lower])
    return 10 ** log_f


def _starting_poles(order, low, high):
    """Lightly damped pairs spread in log frequency, plus one real pole for an odd order."""
    pairs = order // 2
    poles = []
    for imaginary in np.geomspace(low, high, pairs) if pairs else []:
        poles += [complex(-imaginary / 100, imaginary), complex(-imaginary / 100, -imaginary)]
    if order % 2:
        poles.append(complex(-np.sqrt(low * high), 0))
    return np.array(poles)


def _tidy(poles):
    """Make near-real poles real and put every pair in the order (p, conj p)."""
    real = [complex(p.real, 0) for p in poles if abs(p.imag) <= 1e-9 * abs(p)]
    upper = [p for p in poles if p.imag > 1e-9 * abs(p)]
    tidy = sorted(real, key=lambda p: p.real)
    for p in sorted(upper, key=abs):
        tidy += [p, p.conjugate()]
    if len(tidy) != len(poles):
        raise ValueError("the fitted poles do not come in conjugate pairs")
    return np.array(tidy)


def _basis(s, poles):
    """Real-valued partial-fraction columns: 1/(s-p) for a real pole, and
    1/(s-p) + 1/(s-p*) with j/(s-p) - j/(s-p*) for a pair."""
    columns = np.zeros((len(s), len(poles)), dtype=complex)
    index = 0
    while index < len(poles):
        p = poles[index]
        if p.imag == 0:
            columns[:, index] = 1 / (s - p)
            index += 1
        else:
            columns[:, index] = 1 / (s - p) + 1 / (s - p.conjugate())
            columns[:, index + 1] = 1j / (s - p) - 1j / (s - p.conjugate())
            index += 2
    return columns


def _solve(matrix, target, weight):
    """Weighted least squares on real and imaginary parts, with column scaling."""
    weighted = matrix * weight[:, None]
    stacked = np.vstack([weighted.real, weighted.imag])
    right = np.concatenate([(target * weight).real, (target * weight).imag])
    norms = np.linalg.norm(stacked, axis=0)
    norms[norms == 0] = 1
    solution, *_ = np.linalg.lstsq(stacked / norms, right, rcond=None)
    return solution / norms


def _relocate(s, response, poles, weight):
    """One vector-fitting step: fit sigma and sigma*H, return the zeros of sigma."""
    order = len(poles)
    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((len(s), 1)), -response[:, None] * basis])
    solution = _solve(matrix, response, weight)
    sigma = solution[order + 1:]

    # State-space form of sigma, whose zeros are the next poles
    state = np.zeros((order, order))
    column = np.zeros(order)
    index = 0
    while index < order:
        p = poles[index]
        if p.imag == 0:
            state[index, index] = p.real
            column[index] = 1
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[p.real, p.imag], [-p.imag, p.real]]
            column[index] = 2
            index += 2
    return _tidy(np.linalg.eigvals(state - np.outer(column, sigma)))


def _residues(s, response, poles, weight):
    basis = _basis(s, poles)
    matrix = np.hstack([basis, np.ones((len(s), 1))])
    solution = _solve(matrix, response, weight)
    residues = np.zeros(len(poles), dtype=complex)
    index = 0
    while index < len(poles):
        if poles[index].imag == 0:
            residues[index] = solution[index]
            index += 1
        else:
            residues[index] = complex(solution[index], solution[index + 1])
            residues[index + 1] = residues[index].conjugate()
            index += 2
    return residues, solution[-1]


def fit_poles(frequency, response, order=None, iterations=10, tolerance=1e-3, max_order=12):
    """Fit H(s) = sum r/(s - p) + d to the sweep and return the fit.

    Without an order, orders from 1 up are tried and the first whose relative
    RMS error is within tolerance is returned, or a ValueError is raised when
    none is. A given order is returned whatever its error. Poles are in rad/s.
    """
    frequency, response = _check_sweep(frequency, response)
    orders = [order] if order else range(1, max_order + 1)

    # Frequencies are normalised for the conditioning of the fit
    reference = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / reference
    low, high = frequency[0] * 2 * np.pi / reference, frequency[-1] * 2 * np.pi / reference

    # Relative weighting, so the stop band counts as much as the pass band
    magnitude = np.abs(response)
    weight = 1 / np.maximum(magnitude, magnitude.max() * 1e-12)

    best = None
    for count in orders:
        if 2 * count + 1 > 2 * len(frequency):
            break

        # Starting poles are stable, but the relocated ones are left free so that
        # a right-half-plane pole of the circuit shows up as one.
        poles = _starting_poles(count, low, high)
        for _ in range(iterations):
            poles = _relocate(s, response, poles, weight)
        residues, constant = _residues(s, response, poles, weight)

        model = (residues[None, :] / (s[:, None] - poles[None, :])).sum(axis=1) + constant
        error = np.sqrt(np.mean(np.abs((model - response) * weight) ** 2))
        fit = PoleFit(poles * reference, residues * reference, constant, error)
        if best is None or error < best.rms_error:
            best = fit
        if error <= tolerance:
            return fit

    if order:
        return best
    raise ValueError(f"no rational fit up to order {max_order} is within a relative error of "
                     f"{tolerance:g} (best {best.rms_error:.3g})")


def zeta_min(poles, band_hz=None):
    """Least damping ratio -Re(p)/|p|, negative for a right-half-plane pole.

    With band_hz, only poles whose natural frequency lies inside the swept
    band count: the data does not pin down a pole beyond its last point, and
    the fit puts its leftover error there.
    """
    poles = np.asarray(poles, dtype=complex)
    if band_hz is not None:
        poles = poles[np.abs(poles) <= 2 * np.pi * band_hz]
    if len(poles) == 0:
        raise ValueError("no poles" if band_hz is None else f"no poles below {band_hz:g} Hz")
    return float(np.min(-poles.real / np.abs(poles)))


def dominant_q(poles, f3db_hz):
    """Q of the pole pair whose natural frequency is nearest the cut-off.

    A complex pair gives |p|/(2|Re p|). The two real poles nearest the
    cut-off are taken as one pair with w0^2 = p1*p2 and Q = w0/|p1 + p2|.
    """
    poles = np.asarray(poles, dtype=complex)
    target = 2 * np.pi * f3db_hz
    candidates = []

    for p in poles[poles.imag > 0]:
        candidates.append((abs(p), abs(p) / (2 * abs(p.real))))

    real = np.sort(poles[poles.imag == 0].real)
    if len(real) >= 2:
        nearest = sorted(real, key=lambda p: abs(np.log(abs(p) / target)))[:2]
        natural = np.sqrt(abs(nearest[0] * nearest[1]))
        candidates.append((natural, natural / abs(nearest[0] + nearest[1])))

    if not candidates:
        raise ValueError("the fit has no pole pair")
    natural, q = min(candidates, key=lambda item: abs(np.log(item[0] / target)))
    return q


def ac_figures(frequency, response, **fit_options):
    """Cut-off in Hz, dominant Q, least damping ratio and poles of an AC sweep."""
    cutoff = f3db(frequency, response)
    fit = fit_poles(frequency, response, **fit_options)
    return AcFigures(
        f3db=cutoff,
        q=dominant_q(fit.poles, cutoff),
        zeta_min=zeta_min(fit.poles, band_hz=np.max(frequency)),
        poles=fit.poles,
    )
