import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import netlist  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = CASES / "xspice_cells.spice"
ORDER = CASES / "xspice_tiny_order.v"


def read(name="xspice_tiny.v", order=ORDER):
    return netlist.read(CASES / name, CELLS, "tiny", order)


def instances(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_ports_follow_the_order_file_upper_case():
    design, _ = read()
    assert [(name, direction) for name, direction, _ in design.ports] == [
        ("CLK", "input"), ("RST_N", "input"), ("A", "input"), ("B", "input"), ("C", "input"),
        ("Y", "output"), ("Z", "output"), ("Q", "output")]


def test_without_order_file_the_netlist_order_stands():
    design, _ = read(order=None)
    assert [name for name, _, _ in design.ports] == ["A", "B", "C", "CLK", "Q", "RST_N", "Y", "Z"]


def test_every_cell_on_vddd_and_vss_in_its_own_pin_order():
    design, cells = read()
    text = netlist.kit_subcircuit(design, cells, "tiny")
    assert text.splitlines()[0] == ".SUBCKT tiny CLK RST_N A B C Y Z Q VDDD VSS"
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 6
    for words in lines:
        pins = cells[words[-1]]["pins"]
        connected = dict(zip(pins, words[1:-1]))
        assert connected["VDD"] == "VDDD" and connected["VSS"] == "VSS"
        assert not any(net.startswith("_NC") for net in words[1:-1])
    # the AOI's supplies come first in its subcircuit
    aoi = next(words for words in lines if words[-1] == "sg13g2_a21oi_1")
    assert aoi[1:-1] == ["VSS", "VDDD", "nd", "C", "B", "Y"]
    flop = next(words for words in lines if words[-1] == "sg13g2_dfrbpq_1")
    assert flop[1:-1] == ["Q", "CLK", "oai", "RST_N", "VDDD", "VSS"]


def test_layout_cells_kept_with_devices_and_dropped_without():
    design, cells = read()
    extra = netlist.physical_cells(CASES / "xspice_tiny.def", design)
    assert extra == {"sg13g2_fill_1": 2, "sg13g2_decap_4": 1}
    text = netlist.kit_subcircuit(design, cells, "sequencer_cells", extra)
    assert "* 2 sg13g2_fill_1 left out: no devices" in text
    assert "XP_sg13g2_decap_4_0 VDDD VSS sg13g2_decap_4" in text
    assert "sg13g2_fill_1" not in "".join(line for line in text.splitlines() if line.startswith("X"))
    assert text.splitlines()[0].startswith(".SUBCKT sequencer_cells CLK ")


def test_layout_short_of_the_netlist_fails(tmp_path):
    design, _ = read()
    text = (CASES / "xspice_tiny.def").read_text()
    short = text.replace("COMPONENTS 9 ;", "COMPONENTS 8 ;").replace(
        "    - u1 sg13g2_inv_1 + PLACED ( 2880 0 ) N ;\n", "")
    (tmp_path / "short.def").write_text(short)
    with pytest.raises(netlist.NetlistError, match="places 0 sg13g2_inv_1"):
        netlist.physical_cells(tmp_path / "short.def", design)


def test_garbled_verilog_fails():
    with pytest.raises(netlist.NetlistError, match="syntax error"):
        read("xspice_garbled.v")


def test_cell_outside_the_library_fails(tmp_path):
    text = (CASES / "xspice_tiny.v").read_text().replace("sg13g2_inv_1 u1", "sg13g2_inv_7 u1")
    (tmp_path / "other.v").write_text(text)
    with pytest.raises(netlist.NetlistError, match="sg13g2_inv_7"):
        netlist.read(tmp_path / "other.v", CELLS, "tiny")


def test_constant_on_a_pin_fails(tmp_path):
    text = (CASES / "xspice_tiny.v").read_text().replace(".D(oai)", ".D(1'b1)")
    (tmp_path / "constant.v").write_text(text)
    with pytest.raises(netlist.NetlistError, match="constant"):
        netlist.read(tmp_path / "constant.v", CELLS, "tiny")


def test_missing_netlist_and_library_fail(tmp_path):
    with pytest.raises(netlist.NetlistError, match="no netlist"):
        netlist.read(tmp_path / "absent.v", CELLS, "tiny")
    with pytest.raises(netlist.NetlistError, match="cannot read cell library"):
        netlist.read(CASES / "xspice_tiny.v", tmp_path / "absent.spice", "tiny")


def test_order_file_with_other_ports_fails(tmp_path):
    (tmp_path / "order.v").write_text("module tiny(clk, a, b, c, y, z, q, extra);\n"
                                      "input clk, a, b, c; output y, z, q, extra;\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match="differ"):
        read(order=tmp_path / "order.v")
