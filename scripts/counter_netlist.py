#!/usr/bin/env python3
"""Extracted counter subcircuit in the testbench's port order."""

import argparse
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


class NetlistError(Exception):
    pass


def port_name(label):
    """Testbench name of a layout label: count[15] becomes count15, VDD becomes vdd."""
    match = re.fullmatch(r"([A-Za-z_]\w*)(?:\[(\d+)\])?", label)
    if not match:
        raise NetlistError(f"port label {label} is not a plain name or bus bit")
    name, bit = match.groups()
    return (name + (bit or "")).lower()


def capacitance(value):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpn]?)", value)
    if not match:
        raise NetlistError(f"unparsed capacitance {value}")
    number, unit = match.groups()
    return float(number) * SCALE.get(unit, 1.0)


def statements(text):
    """Lines of the netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError("continuation line without a statement")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def read_subckt(text, top):
    """Ports and element lines of subcircuit top."""
    ports = None
    body = []
    inside = False
    for line in statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == top:
                if ports is not None:
                    raise NetlistError(f"subcircuit {top} appears twice")
                ports = words[2:]
                inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside:
            body.append(words)
    if ports is None:
        raise NetlistError(f"subcircuit {top} not found")
    if not body:
        raise NetlistError(f"subcircuit {top} is empty")
    return ports, body


def split_device(words):
    """Nodes and model of an X line written by ext2spice."""
    fields = [word for word in words[1:] if "=" not in word]
    if len(fields) < 3:
        raise NetlistError(f"unparsed device line: {' '.join(words)}")
    return fields[:-1], fields[-1]


def convert(text, top, wanted, power="vdd", ground="vss"):
    """Renamed lines of the subcircuit and a summary, or NetlistError."""
    labels, body = read_subckt(text, top)

    # map the layout's ports to the wanted names
    rename = {}
    for label in labels:
        name = port_name(label)
        if name in rename.values():
            raise NetlistError(f"two ports map to {name}")
        rename[label] = name
    names = list(rename.values())
    missing = [name for name in wanted if name not in names]
    extra = [name for name in names if name not in wanted]
    if missing or extra:
        raise NetlistError(f"ports of the layout differ: missing {' '.join(missing) or 'none'}, "
                           f"unexpected {' '.join(extra) or 'none'}")
    for name in (power, ground):
        if name not in wanted:
            raise NetlistError(f"supply {name} is not a port")

    # check every element and rename its nodes
    lines = []
    device_nodes = set()
    cap_nodes = set()
    devices = {}
    dropped = 0
    total = 0.0
    for words in body:
        element = words[0][0].upper()
        if element == "X":
            nodes, model = split_device(words)
            if "nfet" in model or "pfet" in model:
                if len(nodes) != 4:
                    raise NetlistError(f"{words[0]} ({model}) has {len(nodes)} nodes, not 4")
                body_node = rename.get(nodes[3], nodes[3])
                supply = ground if "nfet" in model else power
                if body_node != supply:
                    raise NetlistError(f"{words[0]} ({model}) has its body on {nodes[3]}, not {supply}")
            device_nodes.update(nodes)
            devices[model] = devices.get(model, 0) + 1
        elif element == "C":
            if len(words) != 4:
                raise NetlistError(f"unparsed capacitor line: {' '.join(words)}")
            value = capacitance(words[3])
            if value < 0:
                raise NetlistError(f"{words[0]} is negative")
            if value == 0:
                dropped += 1
                continue
            cap_nodes.update(words[1:3])
            total += value
        else:
            raise NetlistError(f"unexpected element in a capacitance-only extraction: {' '.join(words)}")
        lines.append(" ".join(rename.get(word, word) for word in words))

    # require a device on every port and every node
    unconnected = [rename[label] for label in labels if label not in device_nodes]
    if unconnected:
        raise NetlistError(f"ports with no device: {' '.join(unconnected)}")
    floating = sorted(cap_nodes - device_nodes)
    if floating:
        raise NetlistError(f"{len(floating)} nodes touch capacitors only, among them {' '.join(floating[:5])}")
    inner = {node.lower() for node in device_nodes | cap_nodes if node not in rename}
    clashes = sorted(set(rename.values()) & inner)
    if clashes:
        raise NetlistError(f"inner nodes already named {' '.join(clashes)}")

    summary = {"devices": devices, "capacitors": len(lines) - sum(devices.values()),
               "dropped": dropped, "capacitance_pf": total * 1e12}
    return lines, summary


def write_spice(path, top, wanted, lines, source):
    with open(path, "w") as stream:
        stream.write(f"* {top} extracted by Magic from the routed layout, capacitance only\n")
        stream.write(f"* Written by scripts/counter_netlist.py from {source}.\n\n")
        stream.write(f".subckt {top} {' '.join(wanted)}\n")
        stream.write("\n".join(lines) + "\n")
        stream.write(f".ends {top}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="flat subcircuit written by ext2spice")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="lp_counter")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    args = parser.parse_args(argv)

    try:
        wanted = args.ports.split()
        if len(set(wanted)) != len(wanted):
            raise NetlistError("a port is listed twice")
        with open(args.extracted) as stream:
            text = stream.read()
        lines, summary = convert(text, args.top, wanted)
        write_spice(args.output, args.top, wanted, lines, args.extracted)
    except (OSError, NetlistError) as error:
        print(f"counter_netlist: {error}", file=sys.stderr)
        return 1
    devices = ", ".join(f"{count} {model}" for model, count in sorted(summary["devices"].items()))
    print(f"counter_netlist: {args.top} has {len(wanted)} ports, {devices}, "
          f"{summary['capacitors']} capacitors of {summary['capacitance_pf']:.3f} pF in all "
          f"({summary['dropped']} of 0 F left out)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
