#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Cell pins are connected by name against the port order of the kit's own
SPICE library, so no pin order is assumed. Body and supply pins join the
subcircuit's supply ports.
"""

import argparse
import json
import re
import sys

SUPPLY = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}


class NetlistError(ValueError):
    pass


def cell_ports(spice_text):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", spice_text):
        ports[match.group(1)] = match.group(2).split()
    if not ports:
        raise NetlistError("no .subckt in the cell library")
    return ports


def port_names(module):
    """Top-level ports, one name per bit, most significant bit first."""
    names = {}
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            labels = [name]
        else:
            labels = [f"{name}{index}" for index in range(len(bits))]
        for bit, label in zip(bits, labels):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to a constant")
            names[bit] = label
        order.extend(labels)
    return names, order


def pin_direction(netlist, kind, pin):
    return netlist["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction")


def write_subckt(netlist, ports, top, name):
    module = netlist["modules"].get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")
    net_names, order = port_names(module)

    def net(bit):
        if bit == "0":
            return "vgnd"
        if bit == "1":
            return "vpwr"
        if bit in ("x", "z"):
            raise NetlistError("an undriven or unknown constant reaches a cell pin")
        return net_names.get(bit, f"n{bit}")

    lines = [f".subckt {name} vpwr vgnd {' '.join(order)}"]
    for index, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"cell {kind} ({instance}) is not in the kit's SPICE library")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and pin_direction(netlist, kind, pin) == "output":
                nodes.append(f"nc{index}_{pin.lower()}")
                continue
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{instance}: pin {pin} of {kind} is not connected")
            nodes.append(net(bits[0]))
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json")
    parser.add_argument("cells", help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.json) as handle:
            netlist = json.load(handle)
        with open(args.cells) as handle:
            ports = cell_ports(handle.read())
        text = write_subckt(netlist, ports, args.top, args.name)
    except (OSError, ValueError, KeyError) as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
