#!/usr/bin/env python3
"""Turn a Yosys JSON netlist mapped onto sg13g2 standard cells into a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def pick_module(netlist, top):
    modules = {
        name: module
        for name, module in netlist["modules"].items()
        if not module.get("attributes", {}).get("blackbox")
    }
    if top:
        if top not in modules:
            raise NetlistError(f"module {top} not found in the netlist")
        return top, modules[top]
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {sorted(modules)}; give --top")
    return next(iter(modules.items()))


def name_nets(module):
    # Ports keep their own names, other public nets get cleaned names, the rest a number.
    names = {}
    used = set()
    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is a bus; run splitnets -ports first")
        bit = info["bits"][0]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port} is tied to constant {bit!r}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        names[bit] = port
        used.add(port)

    for net, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(net if len(bits) == 1 else f"{net}_{index}")
            if not name or name in used or name.upper() in SUPPLY_PINS:
                continue
            names[bit] = name
            used.add(name)
    return names, used


def convert(netlist, cell_pins, subckt, top=None, port_order=None):
    module_name, module = pick_module(netlist, top)
    if port_order is not None and sorted(port_order) != sorted(module["ports"]):
        raise NetlistError(f"ports {sorted(module['ports'])} do not match --ports {sorted(port_order)}")
    names, used = name_nets(module)

    def net(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit!r} on a cell pin; map constants to tie cells with hilomap")
        if bit not in names:
            name = f"net{bit}"
            while name in used:
                name += "_"
            names[bit] = name
            used.add(name)
        return names[bit]

    drivers = {}
    for port, info in module["ports"].items():
        if info["direction"] == "input":
            drivers[info["bits"][0]] = f"input {port}"

    # Pin checks
    instances = []
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name}: no SPICE subcircuit for {kind}")
        # The cell's own directions cover only its connected pins, so unconnected ones
        # (a clock tree's dummy load) take theirs from the Liberty blackbox.
        library = netlist["modules"].get(kind, {}).get("ports", {})
        directions = {pin: info["direction"] for pin, info in library.items()}
        directions.update(cell.get("port_directions") or {})
        connections = cell["connections"]
        if connections and not directions:
            raise NetlistError(f"cell {cell_name}: pin directions of {kind} unknown; read the Liberty file with read_liberty -lib")
        for pin in connections:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"cell {cell_name}: pin {pin} is not on subcircuit {kind}")
        for pin, bits in connections.items():
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
            if directions.get(pin) == "output":
                bit = bits[0]
                if not isinstance(bit, int):
                    raise NetlistError(f"cell {cell_name}: output {pin} tied to a constant")
                if bit in drivers:
                    raise NetlistError(f"cell {cell_name}: net of {pin} is also driven by {drivers[bit]}")
                drivers[bit] = f"{cell_name}.{pin}"
        instances.append((cell_name, kind, connections, directions))

    lines = []
    for index, (cell_name, kind, connections, directions) in enumerate(instances):
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
            elif pin in connections:
                nodes.append(net(connections[pin][0]))
            elif directions.get(pin) == "output":
                nodes.append(f"open{index}_{pin}")
                used.add(nodes[-1])
            else:
                raise NetlistError(f"cell {cell_name}: input {pin} of {kind} is not connected")
        lines.append(f"X{index} {' '.join(nodes)} {kind}")

    # Floating inputs and undriven outputs
    for cell_name, kind, connections, directions in instances:
        for pin, bits in connections.items():
            if directions.get(pin) == "input" and bits[0] not in drivers:
                raise NetlistError(f"cell {cell_name}: input {pin} of {kind} floats on net {net(bits[0])}")
    for port, info in module["ports"].items():
        if info["direction"] == "output" and info["bits"][0] not in drivers:
            raise NetlistError(f"output port {port} has no driver")
        if info["direction"] not in ("input", "output"):
            raise NetlistError(f"port {port} has direction {info['direction']}")

    ports = list(port_order or module["ports"]) + list(SUPPLY_PINS)
    header = [
        f"* {module_name} mapped onto sg13g2_stdcell, {len(instances)} cells",
        f".subckt {subckt} {' '.join(ports)}",
    ]
    return "\n".join(header + lines + [f".ends {subckt}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("--spice-lib", required=True, help="sg13g2_stdcell.spice, for the pin orders")
    parser.add_argument("--subckt", required=True, help="name of the subcircuit to write")
    parser.add_argument("--top", help="module to convert when the netlist holds several")
    parser.add_argument("--ports", help="subcircuit port order, space separated (default: the module's)")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        port_order = args.ports.split() if args.ports else None
        text = convert(netlist, read_subckt_pins(args.spice_lib), args.subckt, args.top, port_order)
    except NetlistError as error:
        sys.exit(f"verilog_to_spice: {error}")

    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
