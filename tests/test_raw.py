from pathlib import Path

import numpy as np
import pytest

from calmeas.raw import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"


def header_count(path, key):
    for line in path.read_bytes().split(b"\n"):
        if line.startswith(key.encode()):
            return int(line.split(b":")[1])
    raise AssertionError(f"{path} has no {key} line")


def rlc_response(frequency):
    s = 2j * np.pi * frequency
    return 1 / (1 + s * 1125.395 * 1e-9 + s * s * 633.257e-6 * 1e-9)


def test_binary_transient():
    path = CASES / "sine_tran.raw"
    plots = read_raw(path)
    assert len(plots) == 1
    plot = plots[0]
    assert plot.name == "Transient Analysis"
    assert plot.names == ["time", "v(in)", "v(out)"]
    assert not plot.is_complex
    assert len(plot.scale) == header_count(path, "No. Points")

    time = plot.scale
    assert time[0] == 0 and np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(150e-6)
    expected = 2.0 + 0.15 * np.sin(2 * np.pi * 20e3 * time)
    assert np.max(np.abs(plot.vector("v(in)") - expected)) < 1e-9


def test_ascii_complex_matches_binary_and_theory():
    ascii_plot = read_raw(CASES / "rlc_ac.raw")[0]
    binary_plot = read_raw(CASES / "plots.raw")[0]
    assert ascii_plot.is_complex and binary_plot.is_complex
    assert len(ascii_plot.scale) == 81

    frequency = ascii_plot.scale
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(10e6)
    np.testing.assert_allclose(binary_plot.scale, frequency, rtol=1e-12)

    response = ascii_plot.vector("v(lc)")
    np.testing.assert_allclose(binary_plot.vector("v(lc)"), response, rtol=1e-12, atol=1e-15)
    np.testing.assert_allclose(response, rlc_response(frequency), rtol=1e-5)


def test_several_plots_in_one_file():
    plots = read_raw(CASES / "plots.raw")
    assert [plot.name for plot in plots] == ["AC Analysis", "Noise Spectral Density Curves"]
    assert [len(plot.scale) for plot in plots] == [81, 41]
    assert plots[1].names == ["frequency", "onoise_spectrum"]
    assert not plots[1].is_complex
    assert np.all(plots[1].vector("onoise_spectrum") > 0)


def test_node_name_lookup():
    plot = read_raw(CASES / "sine_tran.raw")[0]
    assert plot.vector("OUT") is plot.vector("v(out)")
    with pytest.raises(KeyError):
        plot.vector("v(vout)")


def test_truncated_binary_fails():
    path = CASES / "sine_tran_cut.raw"
    with pytest.raises(RawFileError, match="fewer points than its header says") as caught:
        read_raw(path)
    assert str(path) in str(caught.value)


def test_truncated_ascii_fails(tmp_path):
    lines = (CASES / "rlc_ac.raw").read_text().splitlines(keepends=True)
    path = tmp_path / "cut.raw"
    path.write_text("".join(lines[:len(lines) * 2 // 3]))
    with pytest.raises(RawFileError, match="fewer points than its header says"):
        read_raw(path)


def test_ascii_cut_inside_a_number_fails(tmp_path):
    text = (CASES / "rlc_ac.raw").read_text().rstrip("\n")
    path = tmp_path / "cut.raw"
    path.write_text(text[:-6])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


GARBLED = [
    ("No. Variables: 2", "No. Variables: two", "not an integer"),
    ("Flags: complex", "Flags: complex wobbly", "unknown flags"),
    ("Flags: complex", "Flags: real complex", "unknown flags"),
    ("Plotname: AC Analysis\n", "", "no 'plotname' line"),
    ("Variables:\n", "Varables:\n", "unknown key"),
    ("\t1\tv(lc)\tvoltage", "\t7\tv(lc)\tvoltage", "index 1"),
    ("Values:\n 0\t", "Values:\n 0\tjunk ", "not a number"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_ascii_fails(tmp_path, old, new, message):
    text = (CASES / "rlc_ac.raw").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_garbled_binary_header_fails(tmp_path):
    content = (CASES / "sine_tran.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(content.replace(b"No. Points:", b"No Points:", 1))
    with pytest.raises(RawFileError, match="bad header"):
        read_raw(path)


def test_trailing_bytes_fail(tmp_path):
    path = tmp_path / "long.raw"
    path.write_bytes((CASES / "sine_tran.raw").read_bytes() + b"\x00\x01\x02\x03\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_and_empty_files_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(empty)
