import numpy as np
import pytest

from calmeas.raw import read_raw
from calmeas.trim import candidates, choose_code, predicted_code
from test_cli import calmeas, failed, figures


def butterworth(f0, frequency):
    s = 1j * frequency / f0
    return 1 / (s * s + np.sqrt(2) * s + 1)


def ideal_cutoffs(f_mid):
    # f goes as 1 / (16 + 6 code), 64 half units at the mid code
    return {code: f_mid * 64 / (16 + 6 * code) for code in range(16)}


def test_prediction_follows_one_over_r():
    assert predicted_code(200e3, 200e3) == 8
    assert predicted_code(165e3, 200e3) == 6     # slow part: (64 * 0.825 - 16) / 6 = 6.13
    assert predicted_code(253e3, 200e3) == 11    # fast part: (64 * 1.265 - 16) / 6 = 10.8
    assert predicted_code(300e3, 200e3) == 13    # 13.3: a factor of 2 in the law would clip it
    assert predicted_code(330e3, 200e3) == 15    # 14.9
    assert predicted_code(40e3, 200e3) == 0      # -0.5, clipped at the bottom


def test_candidates_stay_in_range():
    assert candidates(200e3, 200e3) == [7, 8, 9]
    assert candidates(330e3, 200e3) == [14, 15]
    assert candidates(40e3, 200e3) == [0, 1]


def test_ideal_cutoffs_pick_the_predicted_code():
    cutoffs = ideal_cutoffs(180e3)
    assert choose_code(cutoffs, 200e3) == 7      # (64 * 0.9 - 16) / 6 = 6.93
    assert cutoffs[7] == pytest.approx(200e3, rel=0.03)
    cutoffs = ideal_cutoffs(230e3)
    assert choose_code(cutoffs, 200e3) == 10     # (64 * 1.15 - 16) / 6 = 9.6


def test_neighbour_wins_when_the_law_is_off():
    cutoffs = ideal_cutoffs(180e3)
    cutoffs[6], cutoffs[7], cutoffs[8] = 215e3, 207e3, 199e3
    assert choose_code(cutoffs, 200e3) == 8
    cutoffs[6], cutoffs[7], cutoffs[8] = 199.5e3, 203e3, 185e3
    assert choose_code(cutoffs, 200e3) == 6


def test_missing_points_fail():
    cutoffs = ideal_cutoffs(180e3)
    del cutoffs[6]
    with pytest.raises(ValueError, match="code 6"):
        choose_code(cutoffs, 200e3)
    with pytest.raises(ValueError, match="positive"):
        predicted_code(-180e3, 200e3)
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


def write_sweeps(directory, point, cutoffs, scale=1.0):
    frequency = np.logspace(4, 6.3, 200)
    for code, f0 in cutoffs.items():
        write_ac_raw(directory / f"trim_{point}_{code}.raw", frequency, butterworth(scale * f0, frequency))


def test_cli_reports_the_run_cutoff(tmp_path):
    cutoffs = ideal_cutoffs(180e3)
    write_sweeps(tmp_path, "nominal", {code: cutoffs[code] for code in (6, 7, 8)})
    write_sweeps(tmp_path, "run", {7: cutoffs[7]}, scale=1.1)
    values = figures(calmeas("trim", "--signal", "v(vout)", directory=tmp_path))
    assert values["code"] == 7
    assert values["f3db_nominal_khz"] == pytest.approx(180 * 64 / 58, rel=0.005)
    assert values["f3db_khz"] == pytest.approx(1.1 * 180 * 64 / 58, rel=0.005)
    assert values["f3db_mid_khz"] == pytest.approx(180, rel=0.005)


def test_cli_fails_without_the_run_sweep(tmp_path):
    write_sweeps(tmp_path, "nominal", ideal_cutoffs(180e3))
    failed(calmeas("trim", "--signal", "v(vout)", directory=tmp_path))


def test_cli_fails_on_a_truncated_sweep(tmp_path):
    cutoffs = ideal_cutoffs(180e3)
    write_sweeps(tmp_path, "nominal", {code: cutoffs[code] for code in (6, 7, 8)})
    write_sweeps(tmp_path, "run", {7: cutoffs[7]})
    path = tmp_path / "trim_run_7.raw"
    path.write_text(path.read_text()[:-2000])
    assert "truncated" in failed(calmeas("trim", "--signal", "v(vout)", directory=tmp_path))


def plan(directory, step):
    result = calmeas("trim-plan", "--signal", "v(vout)", "--next", step, directory=directory)
    assert result.returncode == 0, result.stderr
    (plot,) = read_raw(directory / "trim_plan.raw")
    return [int(code) for code in plot.vector("codes")]


def test_plan_checks_the_neighbours_then_picks(tmp_path):
    cutoffs = ideal_cutoffs(180e3)
    write_sweeps(tmp_path, "nominal", {8: cutoffs[8]})
    assert plan(tmp_path, "checks") == [6, 7]
    cutoffs[6], cutoffs[7] = 199e3, 215e3
    write_sweeps(tmp_path, "nominal", {6: cutoffs[6], 7: cutoffs[7]})
    assert plan(tmp_path, "chosen") == [6]


def test_plan_fails_without_the_mid_code(tmp_path):
    cutoffs = ideal_cutoffs(180e3)
    write_sweeps(tmp_path, "nominal", {7: cutoffs[7]})
    (tmp_path / "trim_plan.raw").write_text("left from an earlier step")
    message = failed(calmeas("trim-plan", "--signal", "v(vout)", "--next", "checks", directory=tmp_path))
    assert message.startswith("Error: ") and "mid code" in message
    assert not (tmp_path / "trim_plan.raw").exists()


def test_plan_fails_when_a_checked_code_is_missing(tmp_path):
    cutoffs = ideal_cutoffs(180e3)
    write_sweeps(tmp_path, "nominal", {6: cutoffs[6], 8: cutoffs[8]})
    assert "code 7" in failed(calmeas("trim-plan", "--signal", "v(vout)", "--next", "chosen",
                                      directory=tmp_path))
