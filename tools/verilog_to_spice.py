"""Write a flat gate-level Verilog netlist of kit standard cells as a SPICE subcircuit.

Each instance is written with the pin order of the kit's own .subckt, with its supply and
body pins on vdd and vss, because Yosys's write_spice follows the Liberty pin order instead.
"""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
OUTPUTS = {"HI", "LO", "Q", "Q_N", "X", "Y", "COUT", "SUM"}


def kit_ports(library):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", library.read_text()):
        ports[match[1]] = match[2].split()
    return ports


def net_name(text):
    text = text.strip().lstrip("\\").strip()
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", text)
    if bit:
        return f"{bit[1]}{bit[2]}"
    return re.sub(r"^_(\d+)_$", r"n\1", text)


def read_netlist(text):
    module = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if not module:
        raise ValueError("no module in the netlist")
    name, body = module[1], module[3]
    ports = [net_name(port) for port in module[2].split(",")]

    aliases = {}
    for left, right in re.findall(r"\bassign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]']+)\s*;", body):
        aliases[net_name(left)] = net_name(right)

    instances = []
    for cell, instance, pins in re.findall(r"(sky130_fd_sc_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\);", body, re.S):
        connections = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]+)\s*\)", pins)}
        instances.append((cell, net_name(instance), connections))
    return name, ports, aliases, instances


def spice(name, ports, aliases, instances, library_ports, order):
    def resolve(net):
        seen = set()
        while net in aliases and net not in seen:
            seen.add(net)
            net = aliases[net]
        return "vss" if net == "1'b0" else "vdd" if net == "1'b1" else net

    missing = set(order) - set(ports) - {"vdd", "vss"}
    if missing:
        raise ValueError(f"ports not in the netlist: {sorted(missing)}")
    lines = [f".subckt {name} {' '.join(order)}"]

    # outputs driven by another net are joined through a zero-volt source
    for port in ports:
        if resolve(port) != port:
            lines.append(f"vjoin_{port} {port} {resolve(port)} 0")

    for cell, instance, connections in instances:
        if cell not in library_ports:
            raise ValueError(f"{cell} is not in the kit's cell netlists")
        nodes = []
        for pin in library_ports[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(resolve(connections[pin]))
            elif pin in OUTPUTS:
                nodes.append(f"open_{instance.strip('_')}_{pin.lower()}")
            else:
                raise ValueError(f"{instance} ({cell}) leaves pin {pin} open")
        lines.append(f"x{instance.strip('_')} {' '.join(nodes)} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("library", type=Path)
    parser.add_argument("--ports", required=True, help="the subcircuit's port order, supplies included")
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    name, ports, aliases, instances = read_netlist(args.netlist.read_text())
    text = spice(name, ports, aliases, instances, kit_ports(args.library), args.ports.split())
    args.output.write_text(f"* {name}: kit cells written from {args.netlist.name} by tools/verilog_to_spice.py\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
