"""The design-review run scripts in runs/ on hand-written cases (tests/cases)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "runs" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


offset_groups = load("offset_groups")
headroom = load("headroom")
CASE = (ROOT / "tests" / "cases" / "mismatch_groups.spice").read_text()


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if line.endswith(" mm_ok=0")}


def test_mismatch_stays_on_only_inside_the_group():
    group = offset_groups.GROUPS["mirrors, nMOS copies and diodes"]
    assert switched_off(offset_groups.keep_only(CASE, group)) == {"XPUD", "XNH", "XM1A", "XCF1", "XRZ1"}


def test_a_group_by_instance_name_inside_one_cell():
    group = offset_groups.GROUPS["cells, subtractor mirror (NH, NHC)"]
    off = switched_off(offset_groups.keep_only(CASE, group))
    assert "XNH" not in off
    assert {"XM1A", "XNUA", "XCF1"} <= off


def test_lines_that_are_not_kit_devices_stay_as_they_are():
    text = offset_groups.keep_only(CASE, [])
    assert "R1 a b 1k\n" in text
    assert ".subckt gm_cell VX IB IOUT VDD VSS\n" in text
    assert len(switched_off(text)) == 6


def test_saturation_margin_for_both_channel_types():
    assert headroom.margin(0.5, 0.2) == pytest.approx(0.3)
    assert headroom.margin(-0.5, -0.2) == pytest.approx(0.3)
    assert headroom.margin(-0.1, -0.25) == pytest.approx(-0.15)


def test_no_samples_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["offset_groups.py", str(tmp_path), str(tmp_path / "out")])
    with pytest.raises(SystemExit, match="no mismatch samples"):
        offset_groups.main()


crossings = load("crossings")


def test_crossing_rows_keep_their_verdicts_and_leave_out_one_corner_rows():
    text = "\n".join([
        "ac slow: f3db_khz=211.6, q=0.66",
        "row cutoff_typical, missed on the schematic: 211.616 kHz (at least 190, at most 210) at slow code=5.0",
        "row q_factor, met on the schematic: 0.664738 (at least 0.64, at most 0.78) at slow code=5.0",
        "row thd_headroom, met on the schematic: -56.6 dB (at most -40) at slow code=5.0 temp=125",
        "row overload_clip_low, missed on the schematic: -0.05 V/V (at least 0.25) at slow code=5.0",
    ])
    rows = crossings.verdicts(text)
    assert [row.split(",")[0] for row in rows] == ["q_factor", "overload_clip_low"]
    assert "missed" in rows[1]
    assert crossings.verdicts("ac slow: no rows here") == []
