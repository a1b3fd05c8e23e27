import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+) = (-?\d+(\.\d+)?([eE][+-]?\d+)?)$")


def calmeas(*arguments, directory=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if directory:
        environment["SIGNOFF_DIR"] = str(directory)
    return subprocess.run([sys.executable, "-m", "calmeas", *map(str, arguments)],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


def test_thd_in_signoff_dir():
    result = calmeas("thd", "sine_tran.raw", "--signal", "v(out)", "--freq", "20e3",
                     "--periods", "2", "--name", "thd_db", directory=CASES)
    values = figures(result)
    assert list(values) == ["thd_db"]
    assert values["thd_db"] == pytest.approx(-33.98, abs=0.1)


def test_ac_figures():
    values = figures(calmeas("ac", CASES / "plots.raw", "--signal", "v(lc)"))
    assert list(values) == ["f3db_khz", "q"]
    assert values["f3db_khz"] == pytest.approx(200, rel=0.005)
    assert values["q"] == pytest.approx(0.7071, rel=0.01)


def test_poles_figure():
    values = figures(calmeas("poles", CASES / "rlc_ac.raw", "--signal", "lc"))
    assert list(values) == ["zeta_min"]
    assert values["zeta_min"] == pytest.approx(0.7071, rel=0.01)


def test_truncated_file_fails():
    message = failed(calmeas("thd", "sine_tran_cut.raw", "--signal", "v(out)", "--freq", "20e3",
                             directory=CASES))
    assert "sine_tran_cut.raw" in message and "fewer points" in message


def test_missing_file_fails(tmp_path):
    failed(calmeas("ac", "absent.raw", "--signal", "v(vout)", directory=tmp_path))


def test_garbled_header_fails(tmp_path):
    text = (CASES / "rlc_ac.raw").read_text().replace("No. Points: 81", "No. Points: 8l")
    (tmp_path / "garbled.raw").write_text(text)
    assert "bad header" in failed(calmeas("poles", tmp_path / "garbled.raw", "--signal", "v(lc)"))


def test_missing_signal_fails():
    assert "v(vout)" in failed(calmeas("ac", CASES / "plots.raw", "--signal", "v(vout)"))


def test_wrong_analysis_fails():
    failed(calmeas("thd", CASES / "plots.raw", "--signal", "v(lc)", "--freq", "20e3"))
    failed(calmeas("ac", CASES / "sine_tran.raw", "--signal", "v(out)"))


def test_short_record_fails():
    message = failed(calmeas("thd", CASES / "sine_tran.raw", "--signal", "v(out)",
                             "--freq", "20e3", "--periods", "4"))
    assert "shorter" in message


def test_several_matching_plots_need_a_choice(tmp_path):
    text = (CASES / "rlc_ac.raw").read_text()
    (tmp_path / "twice.raw").write_text(text + text)
    assert "--plot" in failed(calmeas("ac", tmp_path / "twice.raw", "--signal", "v(lc)"))
    values = figures(calmeas("ac", tmp_path / "twice.raw", "--signal", "v(lc)", "--plot", "2"))
    assert values["f3db_khz"] == pytest.approx(200, rel=0.005)


def test_usage_error_fails():
    assert calmeas("thd", CASES / "sine_tran.raw", "--signal", "v(out)").returncode != 0
