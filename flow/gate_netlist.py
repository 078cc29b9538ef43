#!/usr/bin/env python3
"""SPICE subcircuit of a Yosys gate netlist, with instances of the kit's standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

STDCELL_SPICE = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
POWER_PINS = {"VDD": "vddl", "VSS": "gnd"}
OUTPUT_PINS = {"X", "Y", "Z", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}

NET = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?"
DECLARATION = re.compile(r"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*$")
INSTANCE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$", re.S)
PIN = re.compile(r"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(" + NET + r")?\s*\)")


class NetlistError(RuntimeError):
    pass


# STANDARD CELLS

def cell_ports(path):
    """Port order of every subcircuit in the kit's standard-cell SPICE file."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise NetlistError(f"cannot read the standard cells: {exc}") from exc
    ports = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    if not ports:
        raise NetlistError(f"{path} holds no subcircuit")
    return ports


# VERILOG

def statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return [part.strip() for part in text.split(";") if part.strip()]


def node(net):
    """SPICE node of a Verilog bit: band[2] becomes band2, escapes and dots become underscores."""
    net = net.strip()
    match = re.fullmatch(r"\\?(\S+?)\s*(?:\[(\d+)\])?", net)
    if not match:
        raise NetlistError(f"cannot read net {net!r}")
    name, bit = match.groups()
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name + (bit or "")


def parse(text):
    """Module name, ports in order (bit-blasted, lowest bit first), and (cell, instance, pins) triples."""
    parts = statements(text)
    modules = [part for part in parts if part.startswith("module ")]
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    header = re.fullmatch(r"module\s+(\S+)\s*\((.*)\)", modules[0], re.S)
    if not header:
        raise NetlistError("cannot read the module header")
    name = header.group(1)
    order = [port.strip() for port in header.group(2).split(",") if port.strip()]
    widths, directions, instances = {}, {}, []
    for part in parts:
        if part.startswith("module ") or part == "endmodule":
            continue
        if part.startswith("endmodule"):
            part = part[len("endmodule"):].strip()
            if not part:
                continue
        declaration = DECLARATION.match(part)
        if declaration:
            kind, high, low, net = declaration.groups()
            if kind != "wire":
                directions[net] = kind
            widths[net] = (int(high), int(low)) if high is not None else None
            continue
        if part.startswith("assign"):
            raise NetlistError(f"an assign is left in the netlist ({part}); map it to a buffer cell")
        instance = INSTANCE.match(part)
        if not instance:
            raise NetlistError(f"cannot read statement {part[:80]!r}")
        cell, label, body = instance.groups()
        pins = {}
        for pin, net in PIN.findall(body):
            if not net:
                continue
            pins[pin] = net
        left = PIN.sub("", body).replace(",", "").strip()
        if left:
            raise NetlistError(f"instance {label} connects something other than one net a pin: {left[:60]!r}")
        instances.append((cell, label, pins))
    ports = []
    for port in order:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
        if widths[port] is None:
            ports.append(node(port))
        else:
            high, low = widths[port]
            ports += [node(f"{port}[{bit}]") for bit in range(min(high, low), max(high, low) + 1)]
    return name, ports, instances


# SPICE

def spice(text, library, source="the gate netlist", order=None):
    name, ports, instances = parse(text)
    if order is not None:
        if sorted(order) != sorted(ports):
            raise NetlistError(f"the port order names {sorted(set(order) ^ set(ports))} that only one netlist has")
        ports = list(order)
    if not instances:
        raise NetlistError(f"module {name} has no cell instance")
    owners = {}
    for net in [pin for _, _, pins in instances for pin in pins.values()]:
        key = re.sub(r"\s+", "", net)
        if owners.setdefault(node(net), key) != key:
            raise NetlistError(f"nets {owners[node(net)]} and {key} would share SPICE node {node(net)}")
    lines = [f"* Written by flow/gate_netlist.py from {source}", "",
             f".subckt {name} " + " ".join(ports + list(POWER_PINS.values()))]
    for cell, label, pins in instances:
        if cell not in library:
            raise NetlistError(f"cell {cell} of instance {label} is not among the kit's standard cells")
        nodes = []
        for port in library[cell]:
            if port in POWER_PINS:
                nodes.append(POWER_PINS[port])
            elif port in pins:
                nodes.append(node(pins[port]))
            elif port in OUTPUT_PINS:
                nodes.append(f"open_{node(label)}_{port}")
            else:
                raise NetlistError(f"input {port} of instance {label} ({cell}) is left open")
        extra = set(pins) - set(library[cell])
        if extra:
            raise NetlistError(f"instance {label} connects pins {sorted(extra)} that {cell} does not have")
        lines.append(f"X{node(label)} " + " ".join(nodes) + f" {cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", type=Path,
                        default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL_SPICE)
    parser.add_argument("--port-order", type=Path, metavar="VERILOG",
                        help="order the ports as in this gate netlist of the same module")
    arguments = parser.parse_args()
    try:
        text = arguments.verilog.read_text()
        order = parse(arguments.port_order.read_text())[1] if arguments.port_order else None
        netlist = spice(text, cell_ports(arguments.cells), arguments.verilog.as_posix(), order)
    except (OSError, NetlistError) as exc:
        print(f"gate_netlist: {exc}", file=sys.stderr)
        return 1
    arguments.output.write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
