from pathlib import Path

import numpy as np
import pytest

from calmeas.raw import read_raw
from calmeas.response import ac_figures, dominant_q, f3db, fit_poles, zeta_min

CASES = Path(__file__).parent / "cases"
SWEEP = np.logspace(3, 8, 101)


def second_order(frequency, f0, q):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    return w0 * w0 / (s * s + s * w0 / q + w0 * w0)


def test_butterworth():
    figures = ac_figures(SWEEP, second_order(SWEEP, 200e3, 0.7071))
    assert figures.f3db == pytest.approx(200e3, rel=0.005)
    assert figures.q == pytest.approx(0.7071, rel=0.01)
    assert len(figures.poles) == 2


def test_q_of_one():
    # |H|^2 = 1/2 at x^4 - x^2 - 1 = 0 for Q = 1
    figures = ac_figures(SWEEP, second_order(SWEEP, 200e3, 1.0))
    assert figures.f3db == pytest.approx(200e3 * np.sqrt((1 + np.sqrt(5)) / 2), rel=0.005)
    assert figures.q == pytest.approx(1.0, rel=0.01)
    assert figures.zeta_min == pytest.approx(0.5, rel=0.01)


def test_gain_and_sign_do_not_matter():
    response = -3.0 * second_order(SWEEP, 200e3, 0.7071)
    assert f3db(SWEEP, response) == pytest.approx(200e3, rel=0.005)


def test_first_downward_crossing():
    notch = 1 - 0.9 * second_order(SWEEP, 50e3, 2.0) * (2j * np.pi * SWEEP) / (2 * np.pi * 50e3) / 2.0
    response = notch * second_order(SWEEP, 200e3, 0.7071)
    assert np.abs(response[SWEEP > 70e3][0]) > 0.8
    assert f3db(SWEEP, response) < 50e3


def test_never_crossing_is_refused():
    flat = second_order(SWEEP, 1e9, 0.7071)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        f3db(SWEEP, flat)


def test_four_poles_with_a_lightly_damped_pair():
    response = second_order(SWEEP, 200e3, 0.7071) * second_order(SWEEP, 1e6, 1 / (2 * 0.3))
    figures = ac_figures(SWEEP, response)
    assert len(figures.poles) == 4
    assert figures.zeta_min == pytest.approx(0.3, rel=0.02)
    assert figures.q == pytest.approx(0.7071, rel=0.01)


def test_right_half_plane_pair():
    response = second_order(SWEEP, 200e3, 0.7071) * second_order(SWEEP, 500e3, -1 / (2 * 0.1))
    poles = fit_poles(SWEEP, response).poles
    assert np.sum(poles.real > 0) == 2
    assert zeta_min(poles) == pytest.approx(-0.1, rel=0.02)


def test_parasitic_poles_are_found():
    s = 2j * np.pi * SWEEP
    response = second_order(SWEEP, 200e3, 0.7071) / (1 + s / (2 * np.pi * 3e6)) / (1 + s / (2 * np.pi * 8e6))
    fit = fit_poles(SWEEP, response)
    np.testing.assert_allclose(fit.evaluate(SWEEP), response, rtol=1e-3, atol=1e-9)
    poles = np.sort(fit.poles.real / (2 * np.pi))
    np.testing.assert_allclose(poles[:2], [-8e6, -3e6], rtol=1e-3)


def test_q_of_two_real_poles():
    s = 2j * np.pi * SWEEP
    response = 1 / (1 + s / (2 * np.pi * 100e3)) / (1 + s / (2 * np.pi * 400e3))
    figures = ac_figures(SWEEP, response)
    assert figures.q == pytest.approx(np.sqrt(100 * 400) / 500, rel=0.01)
    assert figures.zeta_min == pytest.approx(1.0, rel=1e-6)


def test_dominant_pair_is_nearest_the_cutoff():
    poles = 2 * np.pi * np.array([-100e3 + 173.2e3j, -100e3 - 173.2e3j, -0.3e6 + 0.954e6j, -0.3e6 - 0.954e6j])
    assert dominant_q(poles, 250e3) == pytest.approx(1.0, rel=0.01)
    assert dominant_q(poles, 900e3) == pytest.approx(1 / 0.6, rel=0.01)


def test_single_pole_has_no_q():
    s = 2j * np.pi * SWEEP
    with pytest.raises(ValueError, match="no pole pair"):
        ac_figures(SWEEP, 1 / (1 + s / (2 * np.pi * 200e3)))


def test_ngspice_rlc_sweep():
    plot = read_raw(CASES / "rlc_ac.raw")[0]
    figures = ac_figures(plot.scale, plot.vector("v(lc)"))
    assert figures.f3db == pytest.approx(200e3, rel=0.005)
    assert figures.q == pytest.approx(0.7071, rel=0.01)


def test_bad_sweeps_are_refused():
    response = second_order(SWEEP, 200e3, 0.7071)
    with pytest.raises(ValueError):
        f3db(SWEEP[::-1], response)
    with pytest.raises(ValueError):
        f3db(SWEEP[:50], response)
    broken = response.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError):
        ac_figures(SWEEP, broken)


def test_zeta_min_ignores_poles_beyond_the_sweep():
    from calmeas.response import zeta_min
    w = 2 * np.pi
    inside = [w * 200e3 * complex(-0.7071, 0.7071), w * 200e3 * complex(-0.7071, -0.7071)]
    beyond = [w * 150e6 * complex(-0.15, 0.9887), w * 150e6 * complex(-0.15, -0.9887)]
    assert zeta_min(inside + beyond) == pytest.approx(0.15, rel=0.01)
    assert zeta_min(inside + beyond, band_hz=100e6) == pytest.approx(0.7071, rel=0.01)
    assert zeta_min(beyond + inside, band_hz=100e6) == pytest.approx(0.7071, rel=0.01)
    with pytest.raises(ValueError, match="no poles below"):
        zeta_min(beyond, band_hz=100e6)
