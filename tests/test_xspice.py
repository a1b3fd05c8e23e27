import itertools
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import liberty  # noqa: E402
import netlist  # noqa: E402
import xspice  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = CASES / "xspice_cells.spice"
TYPICAL = CASES / "xspice_tiny.lib"
INPUT_SLEW = 0.6
PORT_LOAD = 0.005

# Expected figures from the case's linear tables (a + b*slew + c*load, ns and pF), with
# the ports' slew of 0.6 ns and 5 fF on every output port:
#   u1 inverter, load u2.A 3 fF: rise 0.05 + 0.06 + 0.006, fall 0.03 + 0.03 + 0.003
#   u2 NAND, load u3.A1 4 fF, worst arc from B at 0.6 ns: rise 0.06 + 0.06 + 0.01, fall 0.08 + 0.06 + 0.012
#   u3 AOI on port Y, worst arcs at 0.6 ns: rise from B1 0.20 + 0.06 + 0.02, fall from A 0.05 + 0.06 + 0.01;
#     ramps: rise transition (0.08 + 0.012 + 0.025)/0.6, fall (0.04 + 0.012 + 0.015)/0.6
#   u5 NAND with inverted A_N on port Z: rise 0.09 + 0.06 + 0.0125, fall 0.07 + 0.06 + 0.015;
#     ramps (0.05 + 0.012 + 0.015)/0.6 and (0.06 + 0.012 + 0.02)/0.6
#   flop on port Q: clock to Q rise 0.30 + 0.06 + 0.015, fall 0.35 + 0.06 + 0.015, reset to Q fall
#     0.25 + 0.06 + 0.015; ramps (0.05 + 0.012 + 0.015)/0.6 and (0.04 + 0.012 + 0.01)/0.6
U1 = (0.116, 0.063)
U2 = (0.130, 0.152)
Y_RAMPS = (0.117 / 0.6, 0.067 / 0.6)
Y_DELAYS = (0.280, 0.120)
Z_RAMPS = (0.077 / 0.6, 0.092 / 0.6)
Z_DELAYS = (0.1625, 0.145)
Q_RAMPS = (0.077 / 0.6, 0.062 / 0.6)
Q_CLOCK = (0.375, 0.425)
Q_RESET = 0.325


def design(path=CASES / "xspice_tiny.v", libraries=(TYPICAL,)):
    tiny, _ = netlist.read(path, CELLS, "tiny", CASES / "xspice_tiny_order.v")
    return xspice.convert(tiny, [liberty.Library(library) for library in libraries], INPUT_SLEW, PORT_LOAD)


def driver(converted, node):
    found = [primitive for primitive in converted.primitives
             if primitive.output == node or node in (primitive.ports.get("out"), primitive.ports.get("nout"))]
    assert len(found) == 1, node
    return found[0]


def ns(primitive, name):
    return primitive.delays[name][0] * 1e9


def test_truth_tables_of_the_gates():
    converted = design()
    for a, b, c in itertools.product((0, 1), repeat=3):
        values = xspice.settle(converted, {"d_a": a, "d_b": b, "d_c": c, "d_clk": 0, "d_rst_n": 1, "d_q": 0})
        nd = 1 - ((1 - a) & b)
        assert values["d_na"] == 1 - a
        assert values["d_nd"] == nd
        assert values["d_y"] == 1 - ((nd & c) | b), (a, b, c)
        assert values["d_oai"] == 1 - ((a | b) & c), (a, b, c)
        assert values["d_z"] == 1 - ((1 - a) & c), (a, b, c)


def test_reset_flop_ports_and_function():
    converted = design()
    flop = driver(converted, "d_q")
    assert flop.kind == "dff"
    assert flop.ports["data"] == ("d_oai", False)
    assert flop.ports["clk"] == ("d_clk", False)
    assert flop.ports["reset"] == ("d_rst_n", True)
    assert flop.ports["set"] is None
    assert flop.ports["out"] == "d_q"
    assert xspice.flop_next(flop, {"d_oai": 1, "d_clk": 1, "d_rst_n": 0}, 1) == 0
    assert xspice.flop_next(flop, {"d_oai": 1, "d_clk": 1, "d_rst_n": 1}, 0) == 1


def test_inner_gate_delays_from_the_tables():
    converted = design()
    inverter = driver(converted, "d_na")
    assert inverter.kind == "inverter"
    assert ns(inverter, "rise_delay") == pytest.approx(U1[0], rel=1e-3)
    assert ns(inverter, "fall_delay") == pytest.approx(U1[1], rel=1e-3)
    nand = driver(converted, "d_nd")
    assert nand.kind == "nand"
    assert ns(nand, "rise_delay") == pytest.approx(U2[0], rel=1e-3)
    assert ns(nand, "fall_delay") == pytest.approx(U2[1], rel=1e-3)


def test_port_drivers_give_up_half_of_the_bridge_ramp():
    converted = design()
    outputs = {name: (rise[0] * 1e9, fall[0] * 1e9) for name, _, rise, fall in converted.outputs}
    for name, ramps, delays in (("Y", Y_RAMPS, Y_DELAYS), ("Z", Z_RAMPS, Z_DELAYS)):
        assert outputs[name] == pytest.approx(ramps, rel=1e-3)
        gate = driver(converted, f"d_{name.lower()}")
        assert ns(gate, "rise_delay") == pytest.approx(delays[0] - ramps[0] / 2, rel=1e-3)
        assert ns(gate, "fall_delay") == pytest.approx(delays[1] - ramps[1] / 2, rel=1e-3)
    aoi = driver(converted, "d_y")
    assert aoi.kind == "nor" and aoi.inputs[1] == ("d_b", False)
    assert [kind for kind in (driver(converted, node).kind for node, _ in aoi.inputs[:1])] == ["and"]
    assert driver(converted, "d_z").inputs == [("d_a", True), ("d_c", False)]


def test_flop_delays_add_up_to_the_arcs():
    converted = design()
    flop = driver(converted, "d_q")
    rise, fall = Q_CLOCK[0] - Q_RAMPS[0] / 2, Q_CLOCK[1] - Q_RAMPS[1] / 2
    assert ns(flop, "clk_delay") + ns(flop, "rise_delay") == pytest.approx(rise, rel=1e-3)
    assert ns(flop, "clk_delay") + ns(flop, "fall_delay") == pytest.approx(fall, rel=1e-3)
    assert ns(flop, "reset_delay") + ns(flop, "fall_delay") == pytest.approx(Q_RESET - Q_RAMPS[1] / 2, rel=1e-3)


def corner(tmp_path, name, volts, scale):
    text = TYPICAL.read_text().replace("nom_voltage : 1.2;", f"nom_voltage : {volts};")

    def scaled(match):
        return '"' + ", ".join(f"{float(value) * scale:.6g}" for value in match.group(1).split(",")) + '"'
    text = re.sub(r'"([0-9., ]+)"(?=,? \\\n)', scaled, text)
    path = tmp_path / f"{name}.lib"
    path.write_text(text)
    return path


def weight(expression, vddd):
    return eval(expression, {"max": max, "min": min, "vddd": vddd})


def test_corner_delays_follow_vddd(tmp_path):
    slow = corner(tmp_path, "slow", 1.08, 2.0)
    fast = corner(tmp_path, "fast", 1.32, 0.5)
    converted = design(libraries=(fast, TYPICAL, slow))
    assert [library.voltage for library in converted.corners] == [1.08, 1.2, 1.32]
    inverter = driver(converted, "d_na")
    assert [value * 1e9 for value in inverter.delays["rise_delay"]] == pytest.approx(
        [2 * U1[0], U1[0], U1[0] / 2], rel=1e-3)
    expressions = xspice.weights(converted.corners)
    rise = inverter.delays["rise_delay"]

    def at(vddd):
        return sum(weight(expression, vddd) * value for expression, value in zip(expressions, rise)) * 1e9
    assert at(1.08) == pytest.approx(2 * U1[0], rel=1e-3)
    assert at(1.2) == pytest.approx(U1[0], rel=1e-3)
    assert at(1.32) == pytest.approx(U1[0] / 2, rel=1e-3)
    assert at(1.14) == pytest.approx(1.5 * U1[0], rel=1e-3)
    assert at(0.9) == pytest.approx(2 * U1[0], rel=1e-3)
    assert at(1.5) == pytest.approx(U1[0] / 2, rel=1e-3)
    text = xspice.write(converted)
    assert ".param w0={max(0, min(1, (1.2 - vddd) / 0.12))}" in text
    assert "rise_delay={w0*2.3200e-10 + w1*1.1600e-10 + w2*5.8000e-11}" in text


def test_unknown_cell_fails():
    with pytest.raises(xspice.ConversionError, match="sg13g2_nand2b_9"):
        design(CASES / "xspice_unknown.v")


def test_garbled_verilog_fails():
    with pytest.raises(netlist.NetlistError, match="syntax error"):
        design(CASES / "xspice_garbled.v")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read Liberty"):
        liberty.Library(tmp_path / "absent.lib")
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "xspice.py"), str(CASES / "xspice_tiny.v"),
                             "--library", str(CELLS), "--top", "tiny", "--liberty", str(tmp_path / "absent.lib"),
                             "--out", str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read Liberty" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_garbled_liberty_fails(tmp_path):
    text = TYPICAL.read_text().replace('function : "!(A*B)";', 'function : "!(A*B)"')
    (tmp_path / "garbled.lib").write_text(text)
    with pytest.raises(liberty.LibertyError):
        liberty.Library(tmp_path / "garbled.lib")


def test_function_precedence():
    assert liberty.parse_function("A B + C'") == (
        "or", [("and", [("var", "A"), ("var", "B")]), ("not", ("var", "C"))])
    tree = liberty.parse_function("A*B^C")
    assert tree == ("and", [("var", "A"), ("xor", [("var", "B"), ("var", "C")])])
    assert liberty.evaluate(liberty.parse_function("!((A1*A2)+(B1*B2)+C1)"),
                            {"A1": 1, "A2": 1, "B1": 0, "B2": 0, "C1": 0}) == 0
    with pytest.raises(liberty.LibertyError):
        liberty.parse_function("(A*B")


DECK = """tiny case in ngspice
.param vddd=1.2
.include {netlist}
VDDD vddd 0 1.2
VCLK clk 0 pwl(0 0 15n 0 15.1n 1.2)
VRST rst_n 0 pwl(0 0 5n 0 5.1n 1.2 50n 1.2 50.1n 0)
VA a 0 pwl(0 0 30n 0 30.1n 1.2)
VB b 0 pwl(0 1.2 10n 1.2 10.1n 0)
VC c 0 pwl(0 0 20n 0 20.1n 1.2)
X1 clk rst_n a b c y z q vddd 0 tiny
.control
tran 1p 60n
meas tran by when v(b)=0.6 fall=1
meas tran yr when v(y)=0.6 rise=1
meas tran az when v(a)=0.6 rise=1
meas tran zr when v(z)=0.6 rise=1
meas tran cq when v(clk)=0.6 rise=1
meas tran qr when v(q)=0.6 rise=1
meas tran rq when v(rst_n)=0.6 fall=1
meas tran qf when v(q)=0.6 fall=1
let y_ns = (yr - by)*1e9
let z_ns = (zr - az)*1e9
let q_rise_ns = (qr - cq)*1e9
let q_reset_ns = (qf - rq)*1e9
echo "y_ns = $&y_ns"
echo "z_ns = $&z_ns"
echo "q_rise_ns = $&q_rise_ns"
echo "q_reset_ns = $&q_reset_ns"
.endc
.end
"""


def test_ngspice_edges_match_the_liberty(tmp_path):
    converted = design()
    (tmp_path / "tiny.spice").write_text(xspice.write(converted))
    (tmp_path / "tiny.sp").write_text(DECK.format(netlist=tmp_path / "tiny.spice"))
    result = subprocess.run(["ngspice", "-b", "tiny.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+_ns) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(figures) == {"y_ns", "z_ns", "q_rise_ns", "q_reset_ns"}, result.stdout + result.stderr
    # B falling with C low raises Y through the AOI's B1 arc; A rising with C high raises Z
    assert float(figures["y_ns"]) == pytest.approx(Y_DELAYS[0], abs=0.003)
    assert float(figures["z_ns"]) == pytest.approx(Z_DELAYS[0], abs=0.003)
    assert float(figures["q_rise_ns"]) == pytest.approx(Q_CLOCK[0], abs=0.003)
    assert float(figures["q_reset_ns"]) == pytest.approx(Q_RESET, abs=0.003)


def test_a_ramp_floor_sets_each_output_ramp_and_its_drivers_share():
    # a floor of 0.15 ns lifts Y's fall ramp (0.112 ns) and Z's rise ramp (0.128 ns) only
    tiny, _ = netlist.read(CASES / "xspice_tiny.v", CELLS, "tiny", CASES / "xspice_tiny_order.v")
    converted = xspice.convert(tiny, [liberty.Library(TYPICAL)], INPUT_SLEW, PORT_LOAD, min_ramp=0.15e-9)
    outputs = {name: (rise[0] * 1e9, fall[0] * 1e9) for name, _, rise, fall in converted.outputs}
    for name, ramps, delays in (("Y", Y_RAMPS, Y_DELAYS), ("Z", Z_RAMPS, Z_DELAYS)):
        floored = tuple(max(0.15, value) for value in ramps)
        assert outputs[name] == pytest.approx(floored, rel=1e-3)
        gate = driver(converted, f"d_{name.lower()}")
        assert ns(gate, "rise_delay") == pytest.approx(delays[0] - floored[0] / 2, rel=1e-3)
        assert ns(gate, "fall_delay") == pytest.approx(delays[1] - floored[1] / 2, rel=1e-3)
    assert outputs["Y"][0] == pytest.approx(Y_RAMPS[0], rel=1e-3)
    assert outputs["Y"][1] == pytest.approx(0.15, rel=1e-3)
    assert outputs["Z"][0] == pytest.approx(0.15, rel=1e-3)
    # a floor above twice a driver's delay leaves it at XSPICE's least delay
    converted = xspice.convert(tiny, [liberty.Library(TYPICAL)], INPUT_SLEW, PORT_LOAD, min_ramp=2e-9)
    gate = driver(converted, "d_y")
    assert gate.delays["rise_delay"][0] == xspice.TINY and gate.delays["fall_delay"][0] == xspice.TINY
