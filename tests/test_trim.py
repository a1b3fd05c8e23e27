import numpy as np
import pytest

from calmeas.trim import choose_code, predicted_code
from test_cli import calmeas, failed, figures


def butterworth(f0, frequency):
    s = 1j * frequency / f0
    return 1 / (s * s + np.sqrt(2) * s + 1)


def ideal_cutoffs(f_mid):
    # f goes as 1 / (24 + code), 32 units at the mid code
    return {code: f_mid * 32 / (24 + code) for code in range(16)}


def test_prediction_follows_one_over_r():
    assert predicted_code(200e3, 200e3) == 8
    assert predicted_code(165e3, 200e3) == 2     # slow part: 32 * 0.825 - 24 = 2.4
    assert predicted_code(247e3, 200e3) == 15    # fast part: 15.5, clipped to the top code
    assert predicted_code(100e3, 200e3) == 0     # clipped at the bottom


def test_ideal_cutoffs_pick_the_predicted_code():
    cutoffs = ideal_cutoffs(180e3)
    assert choose_code(cutoffs, 200e3) == 5      # 32 * 0.9 - 24 = 4.8
    assert cutoffs[5] == pytest.approx(200e3, rel=0.02)


def test_neighbour_wins_when_the_law_is_off():
    cutoffs = ideal_cutoffs(180e3)
    cutoffs[4], cutoffs[5], cutoffs[6] = 207e3, 203e3, 199e3
    assert choose_code(cutoffs, 200e3) == 6
    cutoffs[4], cutoffs[5], cutoffs[6] = 199.5e3, 203e3, 196e3
    assert choose_code(cutoffs, 200e3) == 4


def test_missing_points_fail():
    cutoffs = ideal_cutoffs(180e3)
    del cutoffs[6]
    with pytest.raises(ValueError, match="code 6"):
        choose_code(cutoffs, 200e3)
    with pytest.raises(ValueError, match="mid-code"):
        choose_code({5: 200e3}, 200e3)


def write_ac_raw(path, frequency, response):
    # ASCII raw file in ngspice's layout, one complex vector
    lines = ["Title: trim case", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 2", f"No. Points: {len(frequency)}", "Variables:",
             "\t0\tfrequency\tfrequency", "\t1\tv(vout)\tvoltage", "Values:"]
    for index, (f, h) in enumerate(zip(frequency, response)):
        lines.append(f" {index}\t{f:.15e},0.000000000000000e+00")
        lines.append(f"\t{h.real:.15e},{h.imag:.15e}")
    path.write_text("\n".join(lines) + "\n")


def test_cli_reports_the_run_cutoff(tmp_path):
    frequency = np.logspace(4, 6.3, 200)
    for code, f0 in ideal_cutoffs(180e3).items():
        write_ac_raw(tmp_path / f"trim_nominal_{code}.raw", frequency, butterworth(f0, frequency))
        write_ac_raw(tmp_path / f"trim_run_{code}.raw", frequency, butterworth(1.1 * f0, frequency))
    values = figures(calmeas("trim", "--signal", "v(vout)", directory=tmp_path))
    assert values["code"] == 5
    assert values["f3db_nominal_khz"] == pytest.approx(180 * 32 / 29, rel=0.005)
    assert values["f3db_khz"] == pytest.approx(1.1 * 180 * 32 / 29, rel=0.005)
    assert values["f3db_mid_khz"] == pytest.approx(180, rel=0.005)


def test_cli_fails_without_the_run_sweep(tmp_path):
    frequency = np.logspace(4, 6.3, 200)
    for code, f0 in ideal_cutoffs(180e3).items():
        write_ac_raw(tmp_path / f"trim_nominal_{code}.raw", frequency, butterworth(f0, frequency))
    failed(calmeas("trim", "--signal", "v(vout)", directory=tmp_path))
