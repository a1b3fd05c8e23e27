"""benches/seq/seq_bench.py: reading the sequencer benches' output (tests/cases)."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "seq" / "seq_bench.py"

spec = importlib.util.spec_from_file_location("seq_bench", SCRIPT)
seq_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_bench)


def logs():
    return {
        "sequencer_tb": (CASES / "seq_bench_tb.log").read_text(),
        "sequencer_reset_tb": (CASES / "seq_bench_reset.log").read_text(),
    }


def test_five_failed_checks_read_as_five():
    assert seq_bench.read_log(logs()["sequencer_tb"], "sequencer_tb") == 5
    assert seq_bench.read_log(logs()["sequencer_reset_tb"], "sequencer_reset_tb") == 0
    assert seq_bench.total_failures(logs()) == 5


def test_a_missing_summary_fails():
    text = logs()["sequencer_tb"].replace("summary sequencer_tb checks=12 failures=5\n", "")
    with pytest.raises(seq_bench.BenchError, match="no summary"):
        seq_bench.read_log(text, "sequencer_tb")


def test_a_garbled_line_fails():
    text = logs()["sequencer_tb"].replace("check pass wake.ready: 1@130", "check pass wake.ready 1@130")
    with pytest.raises(seq_bench.BenchError, match="line 8 not understood"):
        seq_bench.read_log(text, "sequencer_tb")


def test_a_summary_that_disagrees_with_its_checks_fails():
    text = logs()["sequencer_tb"].replace("failures=5", "failures=4")
    with pytest.raises(seq_bench.BenchError, match="summary gives 12 checks and 4 failures"):
        seq_bench.read_log(text, "sequencer_tb")


def test_a_timeout_fails():
    lines = logs()["sequencer_tb"].splitlines()[:5]
    text = "\n".join(lines + ["timeout sequencer_tb at 4000000.0 ns in wake"])
    with pytest.raises(seq_bench.BenchError, match="simulated-time limit"):
        seq_bench.read_log(text, "sequencer_tb")


def test_another_bench_summary_or_a_missing_bench_fails():
    with pytest.raises(seq_bench.BenchError, match="summary of sequencer_reset_tb"):
        seq_bench.read_log(logs()["sequencer_reset_tb"], "sequencer_tb")
    with pytest.raises(seq_bench.BenchError, match="no output from sequencer_reset_tb"):
        seq_bench.total_failures({"sequencer_tb": logs()["sequencer_tb"]})


def test_a_line_after_the_summary_fails():
    text = logs()["sequencer_reset_tb"] + "check pass reset.late: after the end\n"
    with pytest.raises(seq_bench.BenchError, match="follows the summary"):
        seq_bench.read_log(text, "sequencer_reset_tb")


def test_no_simulator_prints_no_figure(tmp_path):
    environment = {"PATH": str(tmp_path), "HOME": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env=environment, cwd=ROOT, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog not found" in result.stderr
