"""flow/seq_flow.py on hand-written timing logs and route metrics (tests/cases)."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLOW = (CASES / "seq_timing_slow.log").read_text()
FAST = (CASES / "seq_timing_fast.log").read_text()
ROUTE = (CASES / "seq_route.json").read_text()

spec = importlib.util.spec_from_file_location("seq_flow", ROOT / "flow" / "seq_flow.py")
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)


def test_negative_slack_reads_negative():
    assert seq_flow.worst_slack(SLOW, "max") == pytest.approx(-0.215)
    assert seq_flow.worst_slack(SLOW, "min") == pytest.approx(0.376)
    assert seq_flow.worst_slack(FAST, "min") == pytest.approx(-0.042)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(order):
    logs = {"slow": SLOW, "fast": FAST}
    result = seq_flow.figures({corner: logs[corner] for corner in order}, ROUTE)
    # setup from slow, hold from fast
    assert result["setup_slack_ns"] == pytest.approx(-0.215)
    assert result["hold_slack_ns"] == pytest.approx(-0.042)


def test_violations_add_drc_antenna_and_open_nets():
    assert seq_flow.route_violations(ROUTE) == 4
    assert seq_flow.annotation_faults(FAST) == 2
    assert seq_flow.figures({"slow": SLOW, "fast": FAST}, ROUTE)["violations"] == 6


@pytest.mark.parametrize("text", [
    SLOW.replace("worst slack min 0.3760\n", ""),
    SLOW.replace("-0.2150", "-0.21.50"),
    SLOW.replace("-0.2150", "INF"),
    SLOW + "worst slack max 1.0000\n",
    SLOW.replace("Found 0 partially unannotated drivers.\n", ""),
    "",
])
def test_missing_or_garbled_timing_log_fails(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.figures({"slow": text, "fast": FAST}, ROUTE)


@pytest.mark.parametrize("text", [
    ROUTE.replace('"detailedroute__route__drc_errors": 3,', ""),
    ROUTE.replace('"detailedroute__antenna__violating__nets": 1', '"detailedroute__antenna__violating__nets": "1"'),
    ROUTE.replace(": 3,", ": -3,"),
    ROUTE[:40],
    "",
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(text)


def test_no_flow_exits_without_figures(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "seq_flow.py"), "--work", str(tmp_path / "run")],
                          capture_output=True, text=True, env=env, timeout=60)
    assert done.returncode != 0
    assert "=" not in done.stdout
    assert "OpenROAD-flow-scripts" in done.stderr
