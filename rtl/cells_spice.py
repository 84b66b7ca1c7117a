import argparse
import json
import re
import sys


def kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="subcircuit name to write")
    parser.add_argument("--output", required=True)
    parser.add_argument("--ports", help="pin order of the subcircuit, as flat names separated by spaces")
    args = parser.parse_args()

    module = json.load(open(args.netlist))["modules"][args.top]
    pins = kit_pins(args.kit)

    # NET NAMES
    # Bus bits become flat names (fuse[3] is fuse3), so the subcircuit matches the bench's pin order.
    names, ports = {}, []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = f"{port}{index}" if len(bits) > 1 else port
            if bit in ("0", "1", "x", "z"):
                sys.exit(f"port bit {name} is the constant {bit}; map constants to tie cells first")
            names.setdefault(bit, name)
            ports.append(name)

    # The routed netlist lists its ports in another order than the RTL.
    if args.ports:
        order = args.ports.split()
        if sorted(order) != sorted(ports):
            sys.exit(f"--ports {' '.join(order)} does not name exactly the ports {' '.join(ports)}")
        ports = order

    for wire, info in sorted(module["netnames"].items()):
        bits = info["bits"]
        if not info.get("hide_name"):
            for index, bit in enumerate(bits):
                if bit not in ("0", "1", "x", "z"):
                    names.setdefault(bit, re.sub(r"\W", "_", f"{wire}{index}" if len(bits) > 1 else wire))

    def net(bit):
        if bit in ("0", "1", "x", "z"):
            sys.exit(f"constant {bit} on a cell pin; map constants to tie cells first")
        return names.setdefault(bit, f"n{bit}")

    # INSTANCES
    lines = [f".subckt {args.name} {' '.join(ports)} vdd vss"]
    for index, (label, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pins:
            sys.exit(f"cell {label} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in pins[kind]:
            if pin.upper() == "VDD":
                nodes.append("vdd")
            elif pin.upper() == "VSS":
                nodes.append("vss")
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            else:
                sys.exit(f"pin {pin} of {label} ({kind}) is unconnected")
        instance = label if re.fullmatch(r"[a-zA-Z]\w*", label) else f"cell{index}"
        lines.append(f"X{instance} {' '.join(nodes)} {kind}")
    lines.append(f".ends {args.name}")

    with open(args.output, "w") as out:
        out.write("\n".join(lines) + "\n")


main()
