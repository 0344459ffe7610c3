#!/usr/bin/env python3
"""Gate-level Verilog netlist of standard cells written as a SPICE subcircuit of the kit's cells."""

import argparse
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
MODULE = re.compile(r"\bmodule\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION = re.compile(r"^\s*(input|output|inout|wire)\b([^;]*);", re.M)
INSTANCE = re.compile(r"(" + IDENTIFIER + r")\s+(" + IDENTIFIER + r")\s*\((.*?)\)\s*;", re.S)
CONNECTION = re.compile(r"^\s*\.(\w+)\s*\(\s*(" + IDENTIFIER + r"(?:\s*\[\d+\])?)?\s*\)\s*$", re.S)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
CELL_PORTS = re.compile(r"\bmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\bendmodule\b", re.S)
SUPPLY_PINS = ("VDD", "VSS")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no such file: {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise NetlistError(f"{path}: empty")
    return text


def strip_comments(text):
    """Line and block comments, taken in one pass, so that either kind may hold the other's marker."""
    return COMMENT.sub(" ", text)


def spice_name(name):
    """A Verilog identifier as a SPICE node name: escapes dropped, brackets and symbols to underscores."""
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", name) or "n"


class NodeNames:
    """Distinct SPICE names for distinct Verilog nets."""

    def __init__(self, reserved=()):
        self.names = {}
        self.taken = {r.lower() for r in reserved}

    def __call__(self, net):
        net = net.strip()
        if net not in self.names:
            name = spice_name(net)
            while name.lower() in self.taken:
                name += "_"
            self.taken.add(name.lower())
            self.names[net] = name
        return self.names[net]


def read_cell_subckts(spice_text):
    """Pin order of every subcircuit in the kit's cell netlist."""
    cells = {}
    for name, pins in SUBCKT.findall(spice_text):
        cells[name] = pins.split()
    if not cells:
        raise NetlistError("no .subckt in the cell netlist")
    return cells


def read_cell_inputs(verilog_text):
    """Input pins of every cell module in the kit's Verilog."""
    inputs = {}
    for name, _ports, body in CELL_PORTS.findall(strip_comments(verilog_text)):
        pins = set()
        for kind, names in DECLARATION.findall(body):
            if kind == "input":
                pins.update(n.strip() for n in names.split(",") if n.strip())
        inputs[name] = pins
    if not inputs:
        raise NetlistError("no module in the cell Verilog")
    return inputs


def read_netlist(verilog_text, top):
    """Ports and cell instances of module top: ([ports], [(cell, instance, {pin: net})])."""
    text = strip_comments(verilog_text)
    modules = {m.group(1).strip(): m for m in MODULE.finditer(text)}
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    match = modules[top]
    ports = [p.strip() for p in match.group(2).split(",") if p.strip()]
    body = match.group(3)

    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError(f"{top}: assign statements are not supported")

    body = DECLARATION.sub("", body)
    instances = []
    consumed = 0
    for found in INSTANCE.finditer(body):
        gap = body[consumed:found.start()]
        if gap.strip():
            raise NetlistError(f"{top}: unparsed text: {gap.strip()[:60]}")
        consumed = found.end()
        cell = found.group(1).strip()
        instance = found.group(2).strip()
        pins = {}
        for item in found.group(3).split(","):
            if not item.strip():
                continue
            connection = CONNECTION.match(item)
            if not connection:
                raise NetlistError(f"{top}: {instance}: unparsed connection: {item.strip()[:60]}")
            if connection.group(2) is not None:
                pins[connection.group(1)] = connection.group(2).strip()
        instances.append((cell, instance, pins))
    if body[consumed:].strip():
        raise NetlistError(f"{top}: unparsed text: {body[consumed:].strip()[:60]}")
    if not instances:
        raise NetlistError(f"{top}: no cell instances")
    return ports, instances


def write_subckt(ports, instances, cells, inputs, name, supply, port_order):
    if sorted(p.lower() for p in port_order) != sorted(p.lower() for p in ports):
        raise NetlistError(f"ports {ports} do not match the requested order {port_order}")
    by_lower = {p.lower(): p for p in ports}
    power, ground = supply

    node = NodeNames(reserved=supply)
    lines = [f".subckt {name} {power} {ground} " + " ".join(node(by_lower[p.lower()]) for p in port_order)]
    used = set()
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{instance}: no SPICE subcircuit for {cell}")
        if cell not in inputs:
            raise NetlistError(f"{instance}: no Verilog module for {cell}, so its inputs are not known")
        nodes = []
        for pin in cells[cell]:
            if pin == SUPPLY_PINS[0]:
                nodes.append(power)
            elif pin == SUPPLY_PINS[1]:
                nodes.append(ground)
            elif pin in pins:
                nodes.append(node(pins[pin]))
            elif pin in inputs[cell]:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
            else:
                nodes.append(node(f"open_{spice_name(instance)}_{pin}"))
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)[0]}")
        label = "X" + spice_name(instance)
        while label in used:
            label += "_"
        used.add(label)
        lines.append(f"{label} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells-spice", required=True, help="the kit's cell SPICE netlist")
    parser.add_argument("--cells-verilog", required=True, help="the kit's cell Verilog, for pin directions")
    parser.add_argument("--name", required=True, help="name of the written subcircuit")
    parser.add_argument("--ports", required=True, nargs="+", help="port order after the two supplies")
    parser.add_argument("--supply", nargs=2, default=["VDDD", "VSSD"])
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    try:
        cells = read_cell_subckts(read_text(args.cells_spice))
        inputs = read_cell_inputs(read_text(args.cells_verilog))
        ports, instances = read_netlist(read_text(args.netlist), args.top)
        text = write_subckt(ports, instances, cells, inputs, args.name, args.supply, args.ports)
    except NetlistError as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1

    header = (f"* Generated by tools/gates_spice.py from {args.netlist}; do not edit\n"
              f"* {len(instances)} cells of module {args.top}\n")
    Path(args.output).write_text(header + text)
    print(f"cells = {len(instances)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
