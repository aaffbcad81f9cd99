#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# yosys_to_spice.py
# Gate-level SPICE subcircuit from a Yosys JSON netlist
# ----------------------------------------------------------------------------
"""Write a mapped Yosys netlist as one SPICE subcircuit of kit cells.

Every cell is placed as X<name> with its pins in the order of the kit's own
.subckt line. Anything that has no faithful SPICE form is an error.
"""

import argparse
import json
import os
import re
import sys

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
SUPPLY_PORTS = ["vdd", "vss"]
LINE_WIDTH = 78


class MappingError(Exception):
    pass


# ---------------------------------------------------------------- kit cells
def read_subckt_ports(path):
    """Return {cell name: [pin, ...]} from the .subckt lines of a SPICE file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MappingError(f"cannot read cell library {path}: {error}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise MappingError(f"no .subckt found in {path}")
    return cells


# ---------------------------------------------------------------- net names
def spice_name(name):
    name = name.lstrip("\\")
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_bit_names(ports):
    """Name each bit of each port, buses as name0, name1, ... from the LSB."""
    names = []
    for port, info in ports.items():
        bits = info["bits"]
        if info.get("upto"):
            raise MappingError(f"port {port} is declared ascending, not supported")
        offset = info.get("offset", 0)
        if len(bits) == 1 and offset == 0:
            names.append((port, bits[0], info["direction"]))
        else:
            for index, bit in enumerate(bits):
                names.append((f"{port}{offset + index}", bit, info["direction"]))
    return names


def check_net_bit(bit, where):
    # bool is an int in Python, and a JSON true must not become net 1.
    if not isinstance(bit, int) or isinstance(bit, bool):
        raise MappingError(f"{where} has net bit {bit!r}, expected an integer")


def net_names(module, port_bits):
    names = {}
    used = set(SUPPLY_PORTS)

    for name, bit, _ in port_bits:
        if isinstance(bit, str):
            raise MappingError(f"port bit {name} is tied to constant '{bit}'")
        check_net_bit(bit, f"port bit {name}")
        if bit in names:
            raise MappingError(f"ports {names[bit]} and {name} share one net")
        if name.lower() in used:
            raise MappingError(f"port name {name} clashes with another net")
        names[bit] = name
        used.add(name.lower())

    # Named wires from the source first, so the netlist can be probed by name.
    entries = sorted(module.get("netnames", {}).items(),
                     key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for wire, info in entries:
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(wire) + (f"_{index}" if len(bits) > 1 else "")
            name = base
            while name.lower() in used:
                name += "_"
            names[bit] = name
            used.add(name.lower())
    return names, used


# ---------------------------------------------------------------- netlist
def convert(netlist, cell_ports, top=None):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise MappingError("JSON holds no modules")
    if top is None:
        tops = [n for n, m in modules.items()
                if str(m.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise MappingError("top module not marked, give --top")
        top = tops[0]
    if top not in modules:
        raise MappingError(f"module {top} not in JSON")
    module = modules[top]

    port_bits = port_bit_names(module.get("ports", {}))
    names, used = net_names(module, port_bits)

    def fresh(base):
        name = spice_name(base)
        while name.lower() in used:
            name += "_"
        used.add(name.lower())
        return name

    def net(bit, where):
        if isinstance(bit, str):
            raise MappingError(f"{where} is tied to constant '{bit}', expected a tie cell")
        check_net_bit(bit, where)
        if bit not in names:
            names[bit] = fresh(f"n{bit}")
        return names[bit]

    instances = []
    instance_names = set()
    serial = {}
    for cell_name, cell in sorted(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind.startswith("$"):
            raise MappingError(f"cell {cell_name} is an unmapped Yosys cell {kind}")
        if kind not in cell_ports:
            raise MappingError(f"cell {cell_name} of type {kind} is not in the cell library")

        pins = cell_ports[kind]
        connections = cell.get("connections", {})
        directions = dict(modules.get(kind, {}).get("ports", {}))
        directions = {pin: info.get("direction") for pin, info in directions.items()}
        directions.update(cell.get("port_directions", {}))
        for pin in connections:
            if pin not in pins:
                raise MappingError(f"cell {cell_name}: pin {pin} is not a pin of {kind}")

        if cell.get("hide_name", 0):
            serial[kind] = serial.get(kind, 0) + 1
            instance = f"X{kind.split('__')[-1]}_{serial[kind]}"
        else:
            instance = "X" + spice_name(cell_name)
        while instance.lower() in instance_names:
            instance += "_"
        instance_names.add(instance.lower())

        nodes = []
        for pin in pins:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise MappingError(f"cell {cell_name}: pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0], f"cell {cell_name} pin {pin}"))
            elif pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif directions.get(pin) == "output":
                nodes.append(fresh(f"{instance}_{pin}_open"))
            else:
                raise MappingError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
        instances.append((instance, nodes, kind))

    return top, port_bits, instances


def wrap(words, indent="+ "):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > LINE_WIDTH:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def write_spice(top, port_bits, instances, source):
    counts = {}
    for _, _, kind in instances:
        counts[kind] = counts.get(kind, 0) + 1

    out = [
        f"* {top}.spice",
        f"* Gate-level netlist of {top} from {os.path.basename(source)}",
        f"* {len(instances)} cells: " + ", ".join(
            f"{kind.split('__')[-1]} {n}" for kind, n in sorted(counts.items())),
        "",
        wrap([".subckt", top] + [name for name, _, _ in port_bits] + SUPPLY_PORTS),
    ]
    for instance, nodes, kind in instances:
        out.append(wrap([instance] + nodes + [kind]))
    out.append(f".ends {top}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- main
def main(argv=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    default_cells = os.path.join(
        pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=default_cells, help="kit cell SPICE library")
    parser.add_argument("--top", help="module to write (default: the marked top)")
    args = parser.parse_args(argv)

    try:
        try:
            with open(args.json) as handle:
                netlist = json.load(handle)
        except (OSError, ValueError) as error:
            raise MappingError(f"cannot read {args.json}: {error}")
        cell_ports = read_subckt_ports(args.cells)
        top, port_bits, instances = convert(netlist, cell_ports, args.top)
        text = write_spice(top, port_bits, instances, args.json)
    except (MappingError, KeyError, TypeError, AttributeError) as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"yosys_to_spice: {len(instances)} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
