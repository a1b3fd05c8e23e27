"""The late-supply run script (runs/r8.py) on hand-written run logs (tests/cases)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("r8", ROOT / "runs" / "r8.py")
r8 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r8)


def names(bench):
    return {figure[0] for figure in r8.FIGURES[bench]}


def result(bench, text, view="kit cells (Yosys netlist)", exit_code=0):
    return {"bench": bench, "corner": "tt", "exit": exit_code, "cpu_s": 60.0, "summary": "",
            "notes": [], "view": view, "figures": r8.read_figures(text, names(bench))}


def test_known_run_reads_every_figure_and_passes():
    text = (CASES / "late_vddd_run.log").read_text()
    figures = r8.read_figures(text, names("late_vddd"))
    assert figures["ready_us"] == pytest.approx(17.2565)
    assert figures["clamp_absent_pct"] == pytest.approx(99.98)
    assert set(figures) == names("late_vddd")
    verdicts = {row[0]: row[4] for row in r8.rows_of(result("late_vddd", text))}
    assert verdicts["ready_error_pct"] == "pass"
    assert verdicts["idd_absent_ua"] == "reported"
    assert set(verdicts.values()) == {"pass", "reported"}


def test_measure_lines_are_not_figures():
    figures = r8.read_figures("vdd_level           =  3.300000e+00 from=  3.4e-05 to=  3.6e-05\n",
                              {"vdd_level"})
    assert figures == {}


def test_missing_figures_fail():
    text = (CASES / "late_vdd_missing.log").read_text()
    run = result("late_vdd", text)
    verdicts = {row[0]: row[4] for row in r8.rows_of(run)}
    assert verdicts["ready_us"] == "missing"
    assert verdicts["ready_error_pct"] == "missing"
    assert verdicts["ready_early_pct"] == "pass"
    _, failures = r8.record([run], 20e-6, "python3 runs/r8.py")
    assert any("ready_error_pct" in failure for failure in failures)


def test_garbled_or_repeated_figure_raises():
    with pytest.raises(ValueError, match="not a number"):
        r8.read_figures("ready_us = 17.2x\n", {"ready_us"})
    with pytest.raises(ValueError, match="not a number"):
        r8.read_figures("ready_error_pct = nan\n", {"ready_error_pct"})
    with pytest.raises(ValueError, match="twice"):
        r8.read_figures("ready_us = 1\nready_us = 2\n", {"ready_us"})


def test_limits():
    assert r8.judge(1.0, None, 1.0) == "pass"
    assert r8.judge(4.5, None, 1.0) == "FAIL"
    assert r8.judge(89.9, 90.0, None) == "FAIL"
    assert r8.judge(None, 90.0, None) == "missing"
    assert r8.judge(3.0, None, None) == "reported"


def test_a_run_without_a_known_sequencer_view_fails_whole():
    text = (CASES / "late_vddd_run.log").read_text()
    verdicts = {row[4] for row in r8.rows_of(result("late_vddd", text, view=None))}
    assert verdicts == {"FAIL (run void)"}
    verdicts = {row[4] for row in r8.rows_of(result("late_vddd", text, exit_code=1))}
    assert verdicts == {"FAIL (run void)"}


def test_sequencer_view_from_the_run_deck():
    cells = ".SUBCKT sequencer CLK EN BGOOD PD CLAMP READY VDDD VSS\nX20 a b c VDDD VSS sg13g2_dfrbpq_1\n.ENDS sequencer\n"
    cosim = ".subckt sequencer CLK EN\nAMODEL [a] [b] logic\n.model logic d_cosim simulation=\"ivlng\"\n.ends sequencer\n"
    assert r8.sequencer_view(cells) == "kit cells (Yosys netlist)"
    assert r8.sequencer_view(cosim) == "RTL in d_cosim"
    assert r8.sequencer_view("* no sequencer here\n") is None
