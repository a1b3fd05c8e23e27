#!/usr/bin/env python3
"""The flow's final sequencer netlist as a kit-cell SPICE subcircuit on VDDD and VSS."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from collections import Counter
from pathlib import Path

SUPPLY_PINS = ("VDD", "VSS")
SUPPLY_NETS = {"VDD": "VDDD", "VSS": "VSS"}

# write_spice names constant drivers with these; the final netlist must have none
CONSTANT_MARKERS = ("CONSTANT_ZERO", "CONSTANT_ONE")


class NetlistError(Exception):
    pass


class Cell:
    def __init__(self, name, kind, pins):
        self.name = name
        self.kind = kind
        self.pins = pins


class Netlist:
    """A flat gate-level module: ports in order as (NAME, direction, net), cells with pin-to-net maps."""

    def __init__(self, name, ports, cells, spice):
        self.name = name
        self.ports = ports
        self.cells = cells
        self.spice = spice


# kit subcircuits

def subcircuits(path):
    """Pin list and device count of every subcircuit in a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None
    text = re.sub(r"\n\+", " ", text)
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            pins = [word for word in words[2:] if "=" not in word]
            current = words[1]
            found[current] = {"pins": pins, "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            found[current]["devices"] += 1
    if not found:
        raise NetlistError(f"{path} holds no subcircuit")
    return found


def stubs(cells):
    """Blackbox modules in the subcircuits' pin order; directions do not matter to write_spice."""
    lines = []
    for name, cell in cells.items():
        lines.append(f"(* blackbox *) module {name} ({', '.join(cell['pins'])});")
        lines.extend(f"  inout {pin};" for pin in cell["pins"])
        lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Yosys

def yosys(script, work):
    result = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", script],
                            capture_output=True, text=True, cwd=work)
    if result.returncode != 0:
        log = (work / "yosys.log").read_text(errors="replace") if (work / "yosys.log").exists() else ""
        tail = "\n".join((log or result.stderr or result.stdout).strip().splitlines()[-6:])
        raise NetlistError(f"yosys failed:\n{tail}")


def port_order(path, top, work):
    """Port names of module top in the order that a Verilog file declares them."""
    yosys(f"read_verilog -lib {quote(path)}; write_json order.json", work)
    modules = json.loads((work / "order.json").read_text())["modules"]
    if top not in modules:
        raise NetlistError(f"{path} has no module {top}")
    return list(modules[top]["ports"])


def quote(path):
    return '"' + str(Path(path).resolve()).replace('"', '\\"') + '"'


def read(verilog, library, top="sequencer", order=None):
    """Read a gate-level Verilog netlist with the library's cells as blackboxes."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise NetlistError(f"no netlist {verilog}")
    cells = subcircuits(library)
    with tempfile.TemporaryDirectory(prefix="seq_netlist_") as folder:
        work = Path(folder)
        (work / "cells.v").write_text(stubs(cells))
        yosys(f"read_verilog -lib cells.v; read_verilog {quote(verilog)}; hierarchy -check -top {top}; "
              f"setattr -mod -unset top {top}; write_json netlist.json; "
              f"write_spice -neg {CONSTANT_MARKERS[0]} -pos {CONSTANT_MARKERS[1]} netlist.spice", work)
        module = json.loads((work / "netlist.json").read_text())["modules"][top]
        spice = (work / "netlist.spice").read_text()
        names = port_order(order, top, work) if order else list(module["ports"])

    if sorted(names) != sorted(module["ports"]):
        raise NetlistError(f"ports {sorted(module['ports'])} of {verilog} differ from {sorted(names)} of {order}")
    net_names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], len(item[0]))):
        for index, bit in enumerate(net["bits"]):
            label = name if len(net["bits"]) == 1 else f"{name}[{index}]"
            net_names.setdefault(bit, label)

    def net(bit, where):
        if bit in ("0", "1"):
            raise NetlistError(f"{where} is tied to constant {bit}; the final netlist needs a tie cell there")
        if bit in ("x", "z"):
            return None
        return net_names.get(bit, f"n{bit}")

    ports = []
    for name in names:
        port = module["ports"][name]
        if len(port["bits"]) != 1:
            raise NetlistError(f"port {name} is a bus; the sequencer's ports are single wires")
        if port["direction"] not in ("input", "output"):
            raise NetlistError(f"port {name} is {port['direction']}")
        ports.append((name.upper(), port["direction"], net(port["bits"][0], f"port {name}")))
    if len({name for name, _, _ in ports} | set(SUPPLY_NETS.values())) != len(ports) + 2:
        raise NetlistError(f"port names {[name for name, _, _ in ports]} clash with each other or the supplies")

    instances = []
    for name, cell in module["cells"].items():
        if cell["type"] not in cells:
            raise NetlistError(f"cell {name} is a {cell['type']}, which the library does not hold")
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) > 1:
                raise NetlistError(f"pin {pin} of {name} is a bus")
            pins[pin] = net(bits[0], f"pin {pin} of {name}") if bits else None
        instances.append(Cell(name, cell["type"], pins))
    return Netlist(top, ports, instances, spice), cells


# kit-cell subcircuit

def physical_cells(def_path, netlist):
    """Cells that the layout holds beyond the netlist's (fill and the like), counted by master."""
    try:
        text = Path(def_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {def_path}: {error.strerror}") from None
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.MULTILINE | re.DOTALL)
    if not section:
        raise NetlistError(f"{def_path} has no COMPONENTS section")
    placed = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), re.MULTILINE)
    if len(placed) != int(section.group(1)):
        raise NetlistError(f"{def_path} lists {len(placed)} components, not {section.group(1)}")
    layout = Counter(master for _, master in placed)
    logic = Counter(cell.kind for cell in netlist.cells)
    for master, count in logic.items():
        if layout[master] != count:
            raise NetlistError(f"{def_path} places {layout[master]} {master}, the netlist has {count}")
    return {master: count - logic[master] for master, count in layout.items() if count > logic[master]}


def kit_subcircuit(netlist, cells, name, extra=None):
    """write_spice's text with each cell's supply pins on VDDD and VSS, the ports in order,
    and the layout's extra cells that hold devices."""
    body = []
    ports = {port.lower(): port for port, _, _ in netlist.ports}
    for line in netlist.spice.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].upper() in (".SUBCKT", ".ENDS"):
            continue
        for marker in CONSTANT_MARKERS:
            if marker in words[1:]:
                raise NetlistError(f"write_spice tied a pin to a constant: {line}")
        if words[0].upper().startswith("X"):
            kind = words[-1]
            pins = cells[kind]["pins"]
            if len(words) != len(pins) + 2:
                raise NetlistError(f"{line}: {kind} has {len(pins)} pins")
            for index, pin in enumerate(pins):
                if pin in SUPPLY_PINS:
                    if not words[1 + index].startswith("_NC"):
                        raise NetlistError(f"{line}: {pin} is already connected")
                    words[1 + index] = SUPPLY_NETS[pin]
        elif not words[0].upper().startswith("V"):
            raise NetlistError(f"unexpected line from write_spice: {line}")
        words = [ports.get(word.lower(), word) if index else word for index, word in enumerate(words)]
        for word in words[1:-1]:
            if word.upper() in SUPPLY_NETS.values() and word not in SUPPLY_NETS.values():
                raise NetlistError(f"net {word} clashes with a supply: {line}")
        body.append(" ".join(words))

    notes = []
    for master, count in sorted((extra or {}).items()):
        cell = cells.get(master)
        if cell is None:
            raise NetlistError(f"the layout holds {count} {master}, which the library does not hold")
        if cell["devices"] == 0:
            notes.append(f"* {count} {master} left out: no devices")
            continue
        if set(cell["pins"]) - set(SUPPLY_PINS):
            raise NetlistError(f"the layout holds {count} {master} outside the netlist, with signal pins")
        supplies = " ".join(SUPPLY_NETS[pin] for pin in cell["pins"])
        notes.append(f"* {count} {master} from the layout")
        body.extend(f"XP_{master}_{index} {supplies} {master}" for index in range(count))

    ports_line = " ".join([port for port, _, _ in netlist.ports] + list(SUPPLY_NETS.values()))
    return "\n".join([f".SUBCKT {name} {ports_line}", *notes, *body, f".ENDS {name}"]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="the flow's final netlist (6_final.v)")
    parser.add_argument("--library", type=Path, required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--order", type=Path, help="Verilog whose module header gives the port order")
    parser.add_argument("--def", dest="def_path", type=Path, help="the final DEF, for the fill and other layout cells")
    parser.add_argument("--top", default="sequencer")
    parser.add_argument("--out", type=Path, action="append", required=True,
                        help="NAME=FILE, one subcircuit a file")
    args = parser.parse_args()

    netlist, cells = read(args.verilog, args.library, args.top, args.order)
    extra = physical_cells(args.def_path, netlist) if args.def_path else {}
    for entry in args.out:
        name, _, path = str(entry).partition("=")
        if not path:
            raise NetlistError(f"--out {entry} is not NAME=FILE")
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(f"* {name}: kit cells of {args.verilog.name}\n"
                              + kit_subcircuit(netlist, cells, name, extra))
    kept = sum(count for master, count in extra.items() if cells[master]["devices"])
    dropped = ", ".join(f"{count} {master}" for master, count in sorted(extra.items()) if not cells[master]["devices"])
    print(f"netlist: {len(netlist.cells)} cells, ports {' '.join(port for port, _, _ in netlist.ports)};"
          f" {kept} layout cells kept, left out with no devices: {dropped or 'none'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        sys.exit(1)
