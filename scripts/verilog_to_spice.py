#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit on the kit's standard cells."""

import argparse
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class NetlistError(Exception):
    pass


def node_name(net):
    """Plain SPICE node name for a Verilog net or bit."""
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    name = re.sub(r"\[(\d+)\]$", r"_\1", net)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name.lower()


# kit cells

def read_cells(path):
    """Subcircuits of the kit's cell library: name -> (pins, device lines)."""
    cells = {}
    current = None
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                cells[current][1].append(line.rstrip("\n"))
    return cells


# gate netlist

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def expand_range(name, msb, lsb):
    step = -1 if msb >= lsb else 1
    return [f"{name}[{bit}]" for bit in range(msb, lsb + step, step)]


def parse_module(text, top):
    """Ports, aliases and cell instances of one flat module written by Yosys."""
    statements = [s.strip() for s in strip_comments(text).split(";")]
    ports = {}
    order = []
    aliases = []
    instances = []
    inside = False
    for statement in statements:
        if not statement:
            continue
        words = statement.split()
        if words[0] == "module":
            inside = words[1].split("(")[0] == top
            continue
        if not inside:
            continue
        if words[0] == "endmodule":
            inside = False
            continue
        match = re.fullmatch(r"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, re.S)
        if match:
            kind, msb, lsb, names = match.groups()
            for name in (n.strip() for n in names.split(",")):
                if kind == "wire":
                    continue
                bits = expand_range(name, int(msb), int(lsb)) if msb is not None else [name]
                ports[name] = (kind, bits)
                order.append(name)
            continue
        if words[0] == "assign":
            match = re.fullmatch(r"assign\s+(\S+)\s*=\s*(\S+)", statement)
            if not match:
                raise NetlistError(f"unsupported assign: {statement}")
            aliases.append(match.groups())
            continue
        match = re.fullmatch(r"(\S+)\s+(\\\S+|\S+)\s*\((.*)\)", statement, re.S)
        if not match:
            raise NetlistError(f"unparsed statement: {statement[:80]}")
        cell, instance, body = match.groups()
        connection = r"\.(\w+)\s*\(\s*([^()]*?)\s*\)"
        if re.sub(connection, "", body).strip(" \t\n,"):
            raise NetlistError(f"unparsed connections of {instance}")
        pins = dict(re.findall(connection, body))
        instances.append((cell, instance.lstrip("\\"), pins))
    if not ports:
        raise NetlistError(f"module {top} not found")
    return ports, order, aliases, instances


class Nets:
    """Union of nets joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def convert(verilog, cells, top, port_order=None):
    ports, order, aliases, instances = parse_module(verilog, top)

    # port order
    if port_order:
        if sorted(port_order) != sorted(order):
            raise NetlistError(f"ports of {top} are {' '.join(order)}, expected {' '.join(port_order)}")
        order = port_order
    port_bits = [bit for name in order for bit in ports[name][1]]

    # join assigned nets, keep ports as their names
    nets = Nets()
    for bit in port_bits:
        nets.parent[bit] = bit
    for left, right in aliases:
        if re.fullmatch(r"\d*'[bh][01xz]+", right):
            raise NetlistError(f"constant on {left}: map constants to tie cells")
        left_root, right_root = nets.find(left), nets.find(right)
        if left_root in port_bits and right_root in port_bits and left_root != right_root:
            raise NetlistError(f"ports {left} and {right} joined: buffer them in synthesis")
        if left_root in port_bits:
            nets.parent[right_root] = left_root
        else:
            nets.parent[left_root] = right_root

    # name every node once
    names = {}

    def node(net):
        root = nets.find(net)
        name = node_name(root)
        if names.setdefault(name, root) != root:
            raise NetlistError(f"nets {root} and {names[name]} both map to node {name}")
        return name

    lines = []
    used = {}
    skipped = 0
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} is not in the kit's SPICE")
        cell_pins, devices = cells[cell]

        # tap and fill cells have no devices
        if not devices:
            skipped += 1
            continue
        nodes = []
        for pin in cell_pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pins.get(pin):
                if re.fullmatch(r"\d*'[bh][01xz]+", pins[pin]):
                    raise NetlistError(f"constant on {instance}.{pin}: map constants to tie cells")
                nodes.append(node(pins[pin]))
            elif pin in ("X", "Y", "Z", "Q", "Q_N", "HI", "LO", "GCLK", "COUT", "SUM"):
                nodes.append(node_name(f"nc_{instance}_{pin}"))
            else:
                raise NetlistError(f"input {instance}.{pin} is not connected")
        unknown = set(pins) - set(cell_pins)
        if unknown:
            raise NetlistError(f"{instance} has pins {' '.join(sorted(unknown))} that {cell} lacks")
        lines.append(f"x{node_name(instance)} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1

    port_nodes = [node(bit) for bit in port_bits]
    return port_nodes, lines, used, skipped


def write_spice(path, top, port_nodes, lines, used, cells, source):
    with open(path, "w") as stream:
        stream.write(f"* {top} on sky130_fd_sc_hd\n")
        stream.write(f"* Written by scripts/verilog_to_spice.py from {source}, with verbatim\n")
        stream.write("* copies of the kit's cell subcircuits that it uses.\n\n")
        stream.write(f".subckt {top} vdd vss {' '.join(port_nodes)}\n")
        stream.write("\n".join(lines) + "\n")
        stream.write(f".ends {top}\n")
        for cell in sorted(used):
            pins, devices = cells[cell]
            stream.write(f"\n.subckt {cell} {' '.join(pins)}\n")
            stream.write("\n".join(devices) + "\n")
            stream.write(f".ends {cell}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate netlist from Yosys or the flow")
    parser.add_argument("cells", help="the kit's cell SPICE")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", help="port names in subcircuit order, buses MSB first")
    args = parser.parse_args(argv)

    try:
        with open(args.verilog) as stream:
            verilog = stream.read()
        cells = read_cells(args.cells)
        port_order = args.ports.split() if args.ports else None
        port_nodes, lines, used, skipped = convert(verilog, cells, args.top, port_order)
        if not lines:
            raise NetlistError(f"{args.top} has no cells")
        write_spice(args.output, args.top, port_nodes, lines, used, cells, args.verilog)
    except (OSError, NetlistError) as error:
        print(f"verilog_to_spice: {error}", file=sys.stderr)
        return 1
    print(f"verilog_to_spice: {args.top} has {len(lines)} cells of {len(used)} kinds, "
          f"{skipped} without devices left out, {len(port_nodes)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
