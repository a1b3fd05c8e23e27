import math
import sys
from pathlib import Path

import numpy as np
import pytest

from calmeas.model import FitError, cell_law, clip_limits, local_poly, node_branch, path_tau

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def cell_current(x, vt, gain, theta, floor):
    overdrive = np.maximum(x - vt, 0)
    return gain * overdrive * (1 + theta * overdrive) + floor


# local polynomial

def test_local_poly_known_parabola():
    x = np.linspace(0, 2, 401)
    value, slope, quad = local_poly(x, 2 + 3 * (x - 1) + 0.5 * (x - 1) ** 2, 1.0, 0.15)
    assert value == pytest.approx(2, abs=1e-9)
    assert slope == pytest.approx(3, rel=1e-6)
    assert quad == pytest.approx(0.5, rel=1e-6)


def test_local_poly_falling_slope_keeps_its_sign():
    x = np.linspace(0, 2, 401)
    _, slope, _ = local_poly(x, -8e-6 * x, 1.0, 0.15)
    assert slope == pytest.approx(-8e-6, rel=1e-6)


def test_local_poly_window_outside_sweep_fails():
    x = np.linspace(0, 1, 201)
    with pytest.raises(FitError):
        local_poly(x, x, 0.95, 0.15)


def test_local_poly_not_finite_fails():
    x = np.linspace(0, 2, 401)
    y = x.copy()
    y[200] = np.nan
    with pytest.raises(FitError):
        local_poly(x, y, 1.0, 0.15)


# cell law

def test_cell_law_recovers_vt_gain_and_theta():
    x = np.arange(0, 1.3, 0.005)
    vt, gain, theta = cell_law(x, cell_current(x, 0.55, 8e-6, 0.17, -2.7e-6), 0.86, 0.15)
    assert vt == pytest.approx(0.55, abs=1e-3)
    assert gain == pytest.approx(8e-6, rel=1e-3)
    assert theta == pytest.approx(0.17, rel=1e-2)


def test_cell_law_gain_scales_with_current():
    x = np.arange(0, 1.3, 0.005)
    _, gain_one, _ = cell_law(x, cell_current(x, 0.55, 8e-6, 0.0, 0.0), 0.86, 0.15)
    _, gain_two, _ = cell_law(x, cell_current(x, 0.55, 16e-6, 0.0, 0.0), 0.86, 0.15)
    assert gain_two / gain_one == pytest.approx(2, rel=1e-6)


def test_cell_law_needs_the_cut_off_region():
    x = np.arange(0.6, 1.3, 0.005)
    with pytest.raises(FitError):
        cell_law(x, cell_current(x, 0.55, 8e-6, 0.17, 0.0), 0.86, 0.15)


# path poles

FREQUENCY = np.logspace(3, 7.5, 91)


def test_path_tau_of_one_pole():
    tau = 130e-9
    response = 8.9e-6 / (1 + 2j * math.pi * FREQUENCY * tau)
    assert path_tau(FREQUENCY, response, 400e3) == pytest.approx(tau, rel=1e-3)


def test_path_tau_inverting_path_reads_the_same():
    tau = 150e-9
    response = -8.9e-6 / (1 + 2j * math.pi * FREQUENCY * tau)
    assert path_tau(FREQUENCY, response, 400e3) == pytest.approx(tau, rel=1e-3)


def test_path_tau_leading_phase_is_negative():
    tau = 20e-9
    response = 1 + 2j * math.pi * FREQUENCY * tau
    assert path_tau(FREQUENCY, response, 400e3) == pytest.approx(-tau, rel=1e-2)


def test_path_tau_past_ninety_degrees_fails():
    response = 1 / (1 + 2j * math.pi * FREQUENCY * 1e-6) ** 3
    with pytest.raises(FitError):
        path_tau(FREQUENCY, response, 1e6)


# node branch

def test_node_branch_recovers_c_r_and_cp():
    omega = 2 * math.pi * FREQUENCY
    c, r, cp = 10.05e-12, 15.4e3, 0.45e-12
    admittance = 1j * omega * c / (1 + 1j * omega * r * c) + 1j * omega * cp
    fitted_c, fitted_r, fitted_cp, spread = node_branch(FREQUENCY, admittance, 50e3, 3e6)
    assert fitted_c == pytest.approx(c, rel=1e-3)
    assert fitted_r == pytest.approx(r, rel=1e-3)
    assert fitted_cp == pytest.approx(cp, abs=2e-15)
    assert spread < 1e-3


def test_node_branch_resistive_node_fails():
    with pytest.raises(FitError):
        node_branch(FREQUENCY, np.full(FREQUENCY.shape, 1e-5 + 0j), 50e3, 3e6)


# clip limits

def test_clip_limits_in_both_orders():
    rising = np.linspace(0.2, 2.1, 50)
    assert clip_limits(rising) == (pytest.approx(0.2), pytest.approx(2.1))
    assert clip_limits(rising[::-1]) == (pytest.approx(0.2), pytest.approx(2.1))


def test_clip_limits_empty_fails():
    with pytest.raises(FitError):
        clip_limits([])


# the bench's operating-point files

def test_op_values_reads_every_second_column(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text((CASES / "model_op.txt").read_text())
    assert bench.op_values(path, 3) == pytest.approx([3.918e-06, 5.9e-10, -1.57e-09])


def test_op_values_missing_file_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.op_values(tmp_path / "absent.txt", 3)


def test_op_values_garbled_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 3.3  3.918e-06  3.3  nonsense  3.3  1e-9\n")
    with pytest.raises(bench.BenchError):
        bench.op_values(path, 3)


def test_op_values_wrong_count_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(" 3.3  3.918e-06  3.3  5.9e-10\n")
    with pytest.raises(bench.BenchError):
        bench.op_values(path, 3)
