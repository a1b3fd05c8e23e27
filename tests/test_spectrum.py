from pathlib import Path

import numpy as np
import pytest

from calmeas.raw import read_raw
from calmeas.spectrum import thd

CASES = Path(__file__).parent / "cases"
FREQUENCY = 20e3
SECOND_2PCT_DB = 20 * np.log10(0.02)


def distorted(time, phase=0.3):
    angle = 2 * np.pi * FREQUENCY * time + phase
    return 1.65 + 0.15 * np.sin(angle) + 0.003 * np.sin(2 * angle + 1.1)


def uneven_grid(periods, points_per_period, seed):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, periods * points_per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time * (periods / FREQUENCY) / time[-1]


def test_second_harmonic_uniform_grid():
    time = np.linspace(0, 3 / FREQUENCY, 3001)
    result = thd(time, distorted(time), FREQUENCY, periods=2)
    assert SECOND_2PCT_DB == pytest.approx(-33.98, abs=0.005)
    assert result.thd_db == pytest.approx(SECOND_2PCT_DB, abs=0.1)
    assert result.fundamental == pytest.approx(0.15, rel=1e-3)


def test_second_harmonic_uneven_grid():
    time = uneven_grid(periods=3, points_per_period=60, seed=7)
    steps = np.diff(time)
    assert steps.max() / steps.min() > 4
    result = thd(time, distorted(time), FREQUENCY, periods=2)
    assert result.thd_db == pytest.approx(SECOND_2PCT_DB, abs=0.1)
    assert result.fundamental == pytest.approx(0.15, rel=1e-3)


def test_takes_the_last_periods():
    time = np.linspace(0, 3 / FREQUENCY, 3001)
    signal = distorted(time)
    start = time < 0.9 / FREQUENCY
    signal[start] = 1.65 + 0.15 * np.sign(np.sin(2 * np.pi * FREQUENCY * time[start]))
    result = thd(time, signal, FREQUENCY, periods=2)
    assert result.thd_db == pytest.approx(SECOND_2PCT_DB, abs=0.1)


def test_harmonics_land_in_their_own_bins():
    time = np.linspace(0, 4 / FREQUENCY, 4001)
    angle = 2 * np.pi * FREQUENCY * time
    signal = np.sin(angle) + 0.01 * np.sin(3 * angle) + 0.01 * np.sin(5 * angle)
    result = thd(time, signal, FREQUENCY, periods=3, harmonics=4)
    assert result.thd_db == pytest.approx(-40.0, abs=0.05)
    result = thd(time, signal, FREQUENCY, periods=3, harmonics=5)
    assert result.thd_db == pytest.approx(20 * np.log10(np.sqrt(2) * 0.01), abs=0.05)


def test_ngspice_time_grid():
    plot = read_raw(CASES / "sine_tran.raw")[0]
    steps = np.diff(plot.scale)
    assert steps.max() / np.median(steps) > 1.2 and steps.min() < 0.1 * np.median(steps)

    result = thd(plot.scale, plot.vector("v(out)"), FREQUENCY, periods=2)
    assert result.thd_db == pytest.approx(SECOND_2PCT_DB, abs=0.1)
    assert result.fundamental == pytest.approx(0.15, rel=1e-3)
    assert thd(plot.scale, plot.vector("v(in)"), FREQUENCY, periods=2).thd_db < -80


def test_refuses_short_record():
    time = np.linspace(0, 1.5 / FREQUENCY, 1501)
    with pytest.raises(ValueError, match="shorter than 2 periods"):
        thd(time, distorted(time), FREQUENCY, periods=2)


def test_refuses_bad_input():
    time = np.linspace(0, 3 / FREQUENCY, 301)
    with pytest.raises(ValueError):
        thd(time, distorted(time), FREQUENCY, periods=1.5)
    with pytest.raises(ValueError, match="not in order"):
        thd(time[::-1], distorted(time), FREQUENCY)


def test_refuses_missing_tone():
    time = np.linspace(0, 3 / FREQUENCY, 3001)
    noise = 1.65 + 1e-3 * np.random.default_rng(3).standard_normal(len(time))
    with pytest.raises(ValueError, match="no tone"):
        thd(time, noise, FREQUENCY, periods=2)
    with pytest.raises(ValueError, match="no tone"):
        thd(time, np.full_like(time, 1.65), FREQUENCY, periods=2)
