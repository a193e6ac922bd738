"""Gate-level SPICE subcircuit from a Yosys JSON netlist"""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1": "VDD", "0": "VSS"}


class NetlistError(Exception):
    pass


def read_kit_pins(text, prefix):
    """Pin order of every subcircuit in a SPICE library whose name starts with prefix."""
    pins = {}
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].startswith(prefix):
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no subcircuit named {prefix}* in the kit netlist")
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$"))


def net_names(module, port_order):
    """Name for every bit: ports first, then public wires, then a numbered net."""
    names = {}
    ports = module["ports"]
    for port in port_order:
        if port not in ports:
            raise NetlistError(f"port {port} is not in the synthesised module")
        bits = ports[port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide, only single bits are handled")
        bit = bits[0]
        if bit in CONSTANTS:
            raise NetlistError(f"port {port} is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share one net")
        names[bit] = port
    extra = set(ports) - set(port_order)
    if extra:
        raise NetlistError(f"module has ports not in the given order: {sorted(extra)}")
    for wire, info in sorted(module["netnames"].items()):
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if bit in names or bit in CONSTANTS:
                continue
            suffix = f"_{index}" if len(info["bits"]) > 1 else ""
            names[bit] = spice_name(wire) + suffix
    return names


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def bit_net(bit, names):
    if bit in CONSTANTS:
        return CONSTANTS[bit]
    if isinstance(bit, str):
        raise NetlistError(f"undriven or unknown bit '{bit}' in the netlist")
    if bit not in names:
        names[bit] = f"net{bit}"
    return names[bit]


def convert(netlist, kit_pins, top, port_order):
    modules = netlist.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} is not in the netlist")
    module = modules[top]
    names = net_names(module, port_order)

    used = set(names.values()) | {"VDD", "VSS"}
    lines = [f".subckt {top} {' '.join(port_order)} VDD VSS"]
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which is not a kit cell")
        connections = cell["connections"]
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of {cell_name} ({kind}) is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_name} has {len(bits)} bits")
            nodes.append(bit_net(bits[0], names))
        unknown = set(connections) - set(kit_pins[kind])
        if unknown:
            raise NetlistError(f"{cell_name} ({kind}) has pins the kit cell lacks: {sorted(unknown)}")
        instance = "X" + spice_name(cell_name)
        if instance in used:
            raise NetlistError(f"instance name {instance} is used twice")
        used.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="kit SPICE library that defines the cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--ports", required=True, help="signal ports in subcircuit order, comma separated")
    parser.add_argument("--prefix", default="sky130_fd_sc_hd__")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        with open(args.kit) as handle:
            kit_pins = read_kit_pins(handle.read(), args.prefix)
        lines = convert(netlist, kit_pins, args.top, args.ports.split(","))
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"json_to_spice: {error}", file=sys.stderr)
        return 1

    header = [f"* {args.top}, gate level, sky130_fd_sc_hd cells", ""]
    with open(args.output, "w") as handle:
        handle.write("\n".join(header + lines) + "\n")
    print(f"json_to_spice: wrote {args.output} with {len(lines) - 2} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
