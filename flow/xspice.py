#!/usr/bin/env python3
"""The flow's final sequencer netlist as XSPICE digital primitives with the kit's Liberty delays."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from liberty import Library, LibertyError, parse_function, variables  # noqa: E402
from netlist import NetlistError, read  # noqa: E402

TINY = 1e-12                 # XSPICE's least delay, s
START_SLEW_NS = 0.1          # first guess of every inner net's slew
INPUT_SLEW_NS = 12.0         # the benches' 20 ns edges, 20 to 80 %
PORT_LOAD_PF = 0.005         # a level shifter's input
RAMP_SHARE = 0.6             # Liberty transitions are 20 to 80 %, the bridge ramps 0 to 100 %

GATES = {"and": "d_and", "or": "d_or", "xor": "d_xor", "nand": "d_nand", "nor": "d_nor",
         "xnor": "d_xnor", "buffer": "d_buffer", "inverter": "d_inverter",
         "pullup": "d_pullup", "pulldown": "d_pulldown"}
COMBINATIONAL = (None, "combinational", "combinational_rise", "combinational_fall")
CLOCKED = ("rising_edge", "falling_edge")


class ConversionError(Exception):
    pass


class Primitive:
    """One XSPICE instance. Gates have inputs [(node, inverted)] and one output node; a flop has
    ports data, clk, set, reset (each (node, inverted) or None), out and nout (node or None).
    Delays map parameter names to one value a corner, in seconds."""

    def __init__(self, kind, inputs=None, output=None, ports=None, delays=None, cell=None):
        self.kind = kind
        self.inputs = inputs or []
        self.output = output
        self.ports = ports or {}
        self.delays = delays or {}
        self.cell = cell


class Design:
    def __init__(self, name, ports, inputs, outputs, primitives, corners, skipped):
        self.name = name
        self.ports = ports
        self.inputs = inputs          # [(port, node)]
        self.outputs = outputs        # [(port, node, t_rise a corner, t_fall a corner)]
        self.primitives = primitives
        self.corners = corners        # [Library], by rising voltage
        self.skipped = skipped


# tree helpers

def simplify(tree):
    kind = tree[0]
    if kind == "not":
        inner = simplify(tree[1])
        if inner[0] == "not":
            return inner[1]
        if inner[0] == "const":
            return ("const", 1 - inner[1])
        return ("not", inner)
    if kind in ("and", "or", "xor"):
        terms = []
        for term in (simplify(term) for term in tree[1]):
            terms.extend(term[1] if term[0] == kind else [term])
        return (kind, terms)
    return tree


def literal(tree):
    if tree[0] == "var":
        return tree[1], False
    if tree[0] == "not" and tree[1][0] == "var":
        return tree[1][1], True
    return None


# cell descriptions

class CellView:
    """What the conversion needs of one Liberty cell."""

    def __init__(self, library, kind):
        try:
            self.group = library.cell(kind)
        except LibertyError:
            raise ConversionError(f"cell {kind} is not in {library.path}") from None
        self.library = library
        self.kind = kind
        for unsupported in ("latch", "statetable", "ff_bank", "latch_bank", "bus", "bundle"):
            if self.group.children(unsupported):
                raise ConversionError(f"cell {kind} has a {unsupported} group, which is not mapped")
        self.pins = {}
        for pin in self.group.children("pin"):
            for name in pin.args:
                self.pins[name] = pin
        self.outputs = {}
        for name, pin in self.pins.items():
            if pin.attribute("direction") != "output":
                continue
            if pin.attribute("three_state") is not None:
                raise ConversionError(f"cell {kind}: output {name} is three-state, which is not mapped")
            function = pin.attribute("function")
            if function is None:
                raise ConversionError(f"cell {kind}: output {name} has no function")
            try:
                self.outputs[name] = simplify(parse_function(function))
            except LibertyError as error:
                raise ConversionError(f"cell {kind}: {error}") from None
        self.flop = None
        flops = self.group.children("ff")
        if len(flops) > 1:
            raise ConversionError(f"cell {kind} has more than one ff group")
        if flops:
            ff = flops[0]
            if len(ff.args) != 2:
                raise ConversionError(f"cell {kind}: ff group needs two state names")
            self.flop = {"state": ff.args[0], "inverse": ff.args[1]}
            for key in ("clocked_on", "next_state", "clear", "preset"):
                text = ff.attribute(key)
                try:
                    self.flop[key] = simplify(parse_function(text)) if text is not None else None
                except LibertyError as error:
                    raise ConversionError(f"cell {kind}: {key}: {error}") from None
            if self.flop["clocked_on"] is None or self.flop["next_state"] is None:
                raise ConversionError(f"cell {kind}: ff group without clocked_on or next_state")
            if self.flop["clear"] is not None and self.flop["preset"] is not None:
                raise ConversionError(f"cell {kind}: clear and preset together are not mapped")
        states = {self.flop["state"], self.flop["inverse"]} if self.flop else set()
        for name, tree in self.outputs.items():
            unknown = variables(tree) - states - self.input_names()
            if unknown:
                raise ConversionError(f"cell {kind}: output {name} depends on unknown {sorted(unknown)}")

    def input_names(self):
        return {name for name, pin in self.pins.items() if pin.attribute("direction") == "input"}

    def capacitance(self, pin):
        try:
            return float(self.pins[pin].attribute("capacitance"))
        except (KeyError, TypeError, ValueError):
            raise ConversionError(f"cell {self.kind}: input {pin} has no capacitance") from None

    def arcs(self, pin, types):
        found = []
        for timing in self.pins[pin].children("timing"):
            if timing.attribute("timing_type") in types:
                found.append(timing)
        return found

    def delay(self, pin, types, table, slew_of, load):
        """Worst value of one table over the arcs of the given types, each at its own input slew."""
        worst = None
        for timing in self.arcs(pin, types):
            groups = timing.children(table)
            if not groups:
                continue
            related = (timing.attribute("related_pin") or "").split()
            slews = [slew_of(name) for name in related if slew_of(name) is not None]
            if not slews:
                continue
            lookup = self.library.table(groups[0], f"{self.kind}/{pin}/{table}")
            value = max(lookup(slew, load) for slew in slews)
            worst = value if worst is None else max(worst, value)
        return worst


# conversion

def node_namer():
    used = set()

    def name(text):
        base = "d_" + re.sub(r"[^A-Za-z0-9_]", "_", text)
        candidate = base
        number = 1
        while candidate.lower() in used:
            number += 1
            candidate = f"{base}_{number}"
        used.add(candidate.lower())
        return candidate

    return name


def convert(netlist, libraries, input_slew=INPUT_SLEW_NS, port_load=PORT_LOAD_PF, min_ramp=0.0):
    """min_ramp (s) is the shortest output ramp; the driver of a port gives up half of the
    floored ramp, down to XSPICE's least delay, so a floor above twice the driver's delay
    leaves that port's crossing late by the difference."""
    corners = sorted(libraries, key=lambda library: library.voltage)
    if len({library.voltage for library in corners}) != len(corners):
        raise ConversionError("two Liberty files have the same voltage")
    namer = node_namer()
    nodes = {}

    def node(net):
        if net not in nodes:
            nodes[net] = namer(net)
        return nodes[net]

    # views, checked to agree between the corners
    views = {}
    for cell in netlist.cells:
        if cell.kind not in views:
            views[cell.kind] = [CellView(library, cell.kind) for library in corners]
            first = views[cell.kind][0]
            for other in views[cell.kind][1:]:
                if other.outputs != first.outputs or other.flop != first.flop:
                    raise ConversionError(f"cell {cell.kind} differs between {first.library.path} and {other.library.path}")

    # drivers and loads
    input_ports = {net: port for port, direction, net in netlist.ports if direction == "input"}
    output_ports = {net: port for port, direction, net in netlist.ports if direction == "output"}
    drivers = {net: ("port", port) for net, port in input_ports.items()}
    loads = [{} for _ in corners]
    skipped = []
    active = []
    for cell in netlist.cells:
        view = views[cell.kind][0]
        used = [pin for pin in view.outputs if cell.pins.get(pin)]
        if not view.outputs or not used:
            skipped.append((cell.name, cell.kind, "no logic" if not view.outputs else "no output connected"))
            continue
        active.append(cell)
        for pin in used:
            net = cell.pins[pin]
            if net in drivers:
                raise ConversionError(f"net {net} has two drivers ({cell.name} and {drivers[net][1]})")
            drivers[net] = ("cell", cell, pin)
        for pin in view.input_names():
            net = cell.pins.get(pin)
            if net is None:
                raise ConversionError(f"input {pin} of {cell.name} ({cell.kind}) is not connected")
            for index, corner_view in enumerate(views[cell.kind]):
                loads[index][net] = loads[index].get(net, 0.0) + corner_view.capacitance(pin)
    for net in output_ports:
        for index in range(len(corners)):
            loads[index][net] = loads[index].get(net, 0.0) + port_load
        if net not in drivers:
            raise ConversionError(f"output {output_ports[net]} has no driver")
    for index in range(len(corners)):
        for net in loads[index]:
            if net not in drivers:
                raise ConversionError(f"net {net} has loads and no driver")

    # slews, to a fixed point through the logic's depth
    slews = []
    for index in range(len(corners)):
        slew = {net: (input_slew if kind[0] == "port" else START_SLEW_NS) for net, kind in drivers.items()}
        for _ in range(len(active) + 2):
            change = 0.0
            for net, driver in drivers.items():
                if driver[0] != "cell":
                    continue
                _, cell, pin = driver
                view = views[cell.kind][index]
                load = loads[index].get(net, 0.0)
                slew_of = pin_slew(cell, slew)
                types = COMBINATIONAL + CLOCKED + ("clear", "preset")
                rise = view.delay(pin, types, "rise_transition", slew_of, load)
                fall = view.delay(pin, types, "fall_transition", slew_of, load)
                known = [value for value in (rise, fall) if value is not None]
                value = sum(known) / len(known) if known else START_SLEW_NS
                change = max(change, abs(value - slew[net]))
                slew[net] = value
            if change < 1e-9:
                break
        slews.append(slew)

    # output bridges: the ramp starts at the event, so the driver's delay gives up half of it
    def ramp(transition_ns):
        return max(min_ramp, transition_ns / RAMP_SHARE * 1e-9)

    outputs = []
    shift = {}
    for port, direction, net in netlist.ports:
        if direction != "output":
            continue
        driver = drivers[net]
        if driver[0] == "cell":
            _, cell, pin = driver
            ramps = []
            for index in range(len(corners)):
                view = views[cell.kind][index]
                slew_of = pin_slew(cell, slews[index])
                types = COMBINATIONAL + CLOCKED + ("clear", "preset")
                rise = view.delay(pin, types, "rise_transition", slew_of, loads[index][net])
                fall = view.delay(pin, types, "fall_transition", slew_of, loads[index][net])
                if rise is None or fall is None:
                    raise ConversionError(f"output {port}: {cell.kind} {pin} has no transition tables")
                ramps.append((ramp(rise), ramp(fall)))
            shift[net] = [(rise / 2, fall / 2) for rise, fall in ramps]
        else:
            ramps = [(ramp(input_slew),) * 2 for _ in corners]
        outputs.append((port, node(net), [rise for rise, _ in ramps], [fall for _, fall in ramps]))

    primitives = []
    for cell in active:
        view = views[cell.kind][0]
        if view.flop:
            primitives.extend(map_flop(cell, views[cell.kind], node, namer, slews, loads, shift))
        else:
            for pin in view.outputs:
                net = cell.pins.get(pin)
                if not net:
                    continue
                rise, fall = [], []
                for index, corner_view in enumerate(views[cell.kind]):
                    slew_of = pin_slew(cell, slews[index])
                    load = loads[index].get(net, 0.0)
                    up = corner_view.delay(pin, COMBINATIONAL, "cell_rise", slew_of, load)
                    down = corner_view.delay(pin, COMBINATIONAL, "cell_fall", slew_of, load)
                    back = shift.get(net, [(0.0, 0.0)] * len(slews))[index]
                    rise.append(max((up or 0.0) * 1e-9 - back[0], TINY))
                    fall.append(max((down or 0.0) * 1e-9 - back[1], TINY))
                    if view.outputs[pin][0] != "const" and (up is None or down is None):
                        raise ConversionError(f"cell {cell.kind}: output {pin} lacks a rise or fall arc")
                inputs = {name: node(cell.pins[name]) for name in view.input_names()}
                primitives.extend(gates(view.outputs[pin], node(net), rise, fall, inputs, namer, cell))

    inputs = [(port, node(net)) for port, direction, net in netlist.ports if direction == "input"]
    return Design(netlist.name, [port for port, _, _ in netlist.ports], inputs, outputs, primitives, corners, skipped)


def pin_slew(cell, slew):
    def slew_of(pin):
        net = cell.pins.get(pin)
        return slew.get(net) if net else None
    return slew_of


def gates(tree, output, rise, fall, inputs, namer, cell):
    """Primitives for a function tree, the last one carrying the cell's delays."""
    made = []
    tiny = [TINY] * len(rise)

    def source(term):
        found = literal(term)
        if found:
            return inputs[found[0]], found[1]
        inner = namer(f"{cell.name}_{len(made)}")
        build(term, inner, tiny, tiny)
        return inner, False

    def build(term, target, up, down):
        found = literal(term)
        if found:
            kind = "inverter" if found[1] else "buffer"
            made.append(Primitive(kind, [(inputs[found[0]], False)], target,
                                  delays={"rise_delay": up, "fall_delay": down}, cell=cell))
            return
        if term[0] == "const":
            made.append(Primitive("pullup" if term[1] else "pulldown", [], target, cell=cell))
            return
        inverted = term[0] == "not"
        inner = term[1] if inverted else term
        if inner[0] not in ("and", "or", "xor"):
            raise ConversionError(f"cell {cell.kind}: cannot map {term}")
        kind = ("n" if inverted else "") + inner[0]
        if kind == "nxor":
            kind = "xnor"
        sources = [source(child) for child in inner[1]]
        made.append(Primitive(kind, sources, target, delays={"rise_delay": up, "fall_delay": down}, cell=cell))

    build(tree, output, rise, fall)
    return made


def map_flop(cell, corner_views, node, namer, slews, loads, shift):
    view = corner_views[0]
    flop = view.flop
    made = []
    inputs = {name: node(cell.pins[name]) for name in view.input_names()}
    tiny = [TINY] * len(corner_views)

    def connect(tree, role):
        if tree is None:
            return None
        found = literal(tree)
        if found:
            if found[0] not in inputs:
                raise ConversionError(f"cell {cell.kind}: {role} uses {found[0]}, which is not an input")
            return inputs[found[0]], found[1]
        if tree[0] == "const":
            raise ConversionError(f"cell {cell.kind}: constant {role} is not mapped")
        inner = namer(f"{cell.name}_{role}")
        made.extend(gates(tree, inner, tiny, tiny, inputs, namer, cell))
        return inner, False

    ports = {"data": connect(flop["next_state"], "data"), "clk": connect(flop["clocked_on"], "clock"),
             "set": connect(flop["preset"], "set"), "reset": connect(flop["clear"], "reset"),
             "out": None, "nout": None}

    # the first connected output that is the state or its inverse carries the delays
    primary = None
    rest = []
    for pin, tree in view.outputs.items():
        net = cell.pins.get(pin)
        if not net:
            continue
        found = literal(tree)
        role = None
        if found and found[0] in (flop["state"], flop["inverse"]):
            role = "out" if (found[0] == flop["state"]) != found[1] else "nout"
        if role and ports[role] is None:
            ports[role] = node(net)
            primary = primary or (pin, role, net)
        else:
            rest.append((pin, tree, net))
    if primary is None:
        raise ConversionError(f"cell {cell.kind}: no output is the flop's state")
    for role in ("out", "nout"):
        if ports[role] is None:
            ports[role] = namer(f"{cell.name}_{role}")
    state_nodes = {flop["state"]: ports["out"], flop["inverse"]: ports["nout"]}
    for pin, tree, net in rest:
        made.extend(gates(tree, node(net), tiny, tiny, dict(inputs, **state_nodes), namer, cell))

    pin, role, net = primary
    delays = {name: [] for name in ("clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay")}
    for index, corner_view in enumerate(corner_views):
        slew_of = pin_slew(cell, slews[index])
        load = loads[index].get(net, 0.0)
        back = shift.get(net, [(0.0, 0.0)] * len(slews))[index]
        rise = corner_view.delay(pin, CLOCKED, "cell_rise", slew_of, load)
        fall = corner_view.delay(pin, CLOCKED, "cell_fall", slew_of, load)
        if rise is None or fall is None:
            raise ConversionError(f"cell {cell.kind}: output {pin} has no clock arc")
        rise, fall = rise * 1e-9 - back[0], fall * 1e-9 - back[1]
        clock = max(min(rise, fall) - TINY, TINY)
        delays["clk_delay"].append(clock)
        delays["rise_delay"].append(max(rise - clock, TINY))
        delays["fall_delay"].append(max(fall - clock, TINY))
        # clear drives the state low: the pin falls if it is the state, rises if the inverse
        for key, port, state_value in (("clear", "reset_delay", 0), ("preset", "set_delay", 1)):
            if flop[key] is None:
                delays[port].append(TINY)
                continue
            pin_rises = (state_value == 1) == (role == "out")
            table = "cell_rise" if pin_rises else "cell_fall"
            value = corner_view.delay(pin, (key,), table, slew_of, load)
            if value is None:
                raise ConversionError(f"cell {cell.kind}: output {pin} has no {key} arc")
            value = value * 1e-9 - (back[0] if pin_rises else back[1])
            edge = delays["rise_delay" if pin_rises else "fall_delay"][-1]
            delays[port].append(max(value - edge, TINY))
    made.append(Primitive("dff", ports=ports, delays=delays, cell=cell))
    return made


# writing

def weights(corners):
    """ngspice expressions of each corner's weight against vddd: linear between neighbouring
    Liberty voltages, the nearest corner alone beyond the ends."""
    volts = [library.voltage for library in corners]
    if len(volts) == 1:
        return ["1"]
    found = []
    for index, volt in enumerate(volts):
        if index == 0:
            found.append(f"max(0, min(1, ({volts[1]:g} - vddd) / {volts[1] - volt:.6g}))")
        elif index == len(volts) - 1:
            found.append(f"max(0, min(1, (vddd - {volts[-2]:g}) / {volt - volts[-2]:.6g}))")
        else:
            found.append(f"max(0, min((vddd - {volts[index - 1]:g}) / {volt - volts[index - 1]:.6g},"
                         f" ({volts[index + 1]:g} - vddd) / {volts[index + 1] - volt:.6g}))")
    return found


def value(numbers):
    if max(numbers) - min(numbers) <= 1e-4 * max(abs(number) for number in numbers):
        return f"{numbers[0]:.4e}"
    return "{" + " + ".join(f"w{index}*{number:.4e}" for index, number in enumerate(numbers)) + "}"


def port(connection):
    if connection is None:
        return "NULL"
    name, inverted = connection if isinstance(connection, tuple) else (connection, False)
    return ("~" if inverted else "") + name


def write(design, source=""):
    lines = [f"* {design.name}: XSPICE digital primitives{' of ' + source if source else ''}"]
    lines.append("* delays from " + ", ".join(f"{library.name} (w{index})" for index, library in enumerate(design.corners)))
    for name, kind, why in design.skipped:
        lines.append(f"* {name} ({kind}) left out: {why}")
    lines.append(f".subckt {design.name} {' '.join(design.ports)} VDDD VSS")
    for index, expression in enumerate(weights(design.corners)):
        lines.append(f".param w{index}={{{expression}}}")

    lines.append("")
    lines.append(f"AIN [{' '.join(port for port, _ in design.inputs)}] [{' '.join(node for _, node in design.inputs)}] input_bridge")
    lines.append(".model input_bridge adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd}"
                 f" rise_delay={TINY:.0e} fall_delay={TINY:.0e})")

    current = None
    for number, primitive in enumerate(design.primitives, 1):
        if primitive.cell is not current:
            current = primitive.cell
            lines.append(f"* {current.name} {current.kind}")
        model = f"m{number}"
        if primitive.kind == "dff":
            connections = " ".join(port(primitive.ports[name]) for name in ("data", "clk", "set", "reset", "out", "nout"))
            lines.append(f"A{number} {connections} {model}")
            kind = "d_dff"
        elif primitive.kind in ("pullup", "pulldown"):
            lines.append(f"A{number} {primitive.output} {model}")
            kind = GATES[primitive.kind]
        elif primitive.kind in ("buffer", "inverter"):
            lines.append(f"A{number} {port(primitive.inputs[0])} {primitive.output} {model}")
            kind = GATES[primitive.kind]
        else:
            lines.append(f"A{number} [{' '.join(port(source) for source in primitive.inputs)}] {primitive.output} {model}")
            kind = GATES[primitive.kind]
        parameters = " ".join(f"{name}={value(numbers)}" for name, numbers in primitive.delays.items())
        lines.append(f".model {model} {kind}({parameters})")

    lines.append("")
    # Each output leaves through 1 kOhm, about a small kit cell's on-resistance.
    lines.append("* outputs follow the VDDD pin")
    for name, node, rise, fall in design.outputs:
        lines.append(f"AOUT{name} [{node}] [{name.lower()}_level] output_{name.lower()}")
        lines.append(f".model output_{name.lower()} dac_bridge(out_low=0 out_high=1 t_rise={value(rise)} t_fall={value(fall)})")
        lines.append(f"B{name} {name.lower()}_drive VSS V=v({name.lower()}_level)*v(VDDD,VSS)")
        lines.append(f"R{name} {name.lower()}_drive {name} 1k")
    lines.append(f".ends {design.name}")
    return "\n".join(lines) + "\n"


# evaluation, for checks

def settle(design, values, states=None):
    """Logic values of every node for given input nodes, with flops held at states (node: 0/1)."""
    values = dict(values)
    values.update(states or {})
    for _ in range(len(design.primitives) + 2):
        changed = False
        for primitive in design.primitives:
            if primitive.kind == "dff":
                continue
            result = gate_value(primitive, values)
            if result is not None and values.get(primitive.output) != result:
                values[primitive.output] = result
                changed = True
        if not changed:
            return values
    raise ConversionError("the logic does not settle")


def gate_value(primitive, values):
    if primitive.kind == "pullup":
        return 1
    if primitive.kind == "pulldown":
        return 0
    bits = []
    for node, inverted in primitive.inputs:
        if node not in values:
            return None
        bits.append(values[node] ^ int(inverted))
    kind = primitive.kind
    base = {"and": all, "or": any, "nand": all, "nor": any}
    if kind in base:
        result = int(base[kind](bits))
    elif kind in ("xor", "xnor"):
        result = sum(bits) % 2
    else:
        result = bits[0]
    return 1 - result if kind in ("nand", "nor", "xnor", "inverter") else result


def flop_next(primitive, values, old):
    """A flop's state after its inputs settle at values, from state old, on a clock edge if any."""
    def bit(name):
        connection = primitive.ports[name]
        if connection is None:
            return 0
        return values[connection[0]] ^ int(connection[1])
    if bit("reset"):
        return 0
    if bit("set"):
        return 1
    return bit("data")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="the flow's final netlist (6_final.v)")
    parser.add_argument("--library", type=Path, required=True, help="the kit's standard-cell SPICE, for the cells' pins")
    parser.add_argument("--liberty", type=Path, action="append", required=True,
                        help="a Liberty file of one supply corner; give each corner")
    parser.add_argument("--order", type=Path, help="Verilog whose module header gives the port order")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--input-slew", type=float, default=INPUT_SLEW_NS, help="slew at the input ports, ns")
    parser.add_argument("--port-load", type=float, default=PORT_LOAD_PF, help="load on each output port, pF")
    parser.add_argument("--min-ramp", type=float, default=0.0,
                        help="shortest output ramp, s; the IP's benches stalled on 0.3 ns ramps at fast")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    netlist, _ = read(args.verilog, args.library, args.top, args.order)
    libraries = []
    for path in args.liberty:
        try:
            libraries.append(Library(path))
        except LibertyError as error:
            raise ConversionError(str(error)) from None
    design = convert(netlist, libraries, args.input_slew, args.port_load, args.min_ramp)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(write(design, args.verilog.name))
    print(f"xspice: {len(netlist.cells) - len(design.skipped)} cells as {len(design.primitives)} primitives,"
          f" {len(design.skipped)} left out; delays of {', '.join(f'{lib.voltage:g} V' for lib in design.corners)}",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ConversionError, NetlistError, LibertyError) as error:
        print(f"xspice: {error}", file=sys.stderr)
        sys.exit(1)
