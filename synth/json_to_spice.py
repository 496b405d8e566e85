#!/usr/bin/env python3
import argparse
import json
import re
import sys

POWER = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


# Pin order comes from the kit's SPICE subcircuits, because Yosys write_spice would use
# the Liberty order, which differs from them.
def read_subckt_pins(path):
    pins = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


# A bus port becomes one pin a bit, LSB first, named with its index (trim_in[4] is trim_in4).
def port_pins(name, port):
    bits = port["bits"]
    if len(bits) == 1:
        return [(name, bits[0])]
    offset = port.get("offset", 0)
    if port.get("upto", 0):
        raise SystemExit(f"port {name} is declared upto, which this writer does not expand")
    return [(f"{name}{offset + index}", bit) for index, bit in enumerate(bits)]


class NetNames:
    def __init__(self, module):
        self.by_bit = {}
        self.used = {"vdd", "vss", "0"}
        for name, port in module["ports"].items():
            for pin, bit in port_pins(name, port):
                if not isinstance(bit, int):
                    raise SystemExit(f"port {pin} is tied to constant {bit}")
                if bit in self.by_bit:
                    raise SystemExit(f"ports {self.by_bit[bit]} and {pin} share one net")
                self.claim(bit, pin)
        public = sorted(
            (len(name), name, net["bits"])
            for name, net in module["netnames"].items()
            if not net.get("hide_name", 0) and len(net["bits"]) == 1
        )
        for _, name, bits in public:
            if isinstance(bits[0], int) and bits[0] not in self.by_bit:
                self.claim(bits[0], name)

    def claim(self, bit, name):
        candidate = spice_name(name)
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{spice_name(name)}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        self.by_bit[bit] = candidate

    def get(self, bit):
        if bit not in self.by_bit:
            self.claim(bit, f"n{bit}")
        return self.by_bit[bit]


def convert(design, kit_pins, top):
    modules = design["modules"]
    if top not in modules:
        raise SystemExit(f"no module {top} in the netlist")
    module = modules[top]
    nets = NetNames(module)
    loads = {}
    drivers = {}
    instances = []

    for index, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit_pins:
            raise SystemExit(f"cell {cell_name} has type {kind}, which the kit does not define")
        directions = {pin: info["direction"] for pin, info in modules.get(kind, {}).get("ports", {}).items()}
        directions.update(cell.get("port_directions", {}))
        instance = f"X{index}_{kind.removeprefix('sky130_fd_sc_hd__')}"
        row = []
        for pin in kit_pins[kind]:
            if pin in POWER:
                row.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin)
            direction = directions.get(pin)
            if direction is None:
                raise SystemExit(f"{kind} pin {pin} has no direction")
            if not bits:
                if direction == "input":
                    raise SystemExit(f"{cell_name} ({kind}) leaves input {pin} unconnected")
                row.append(f"{instance}_{pin}_open")
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"{cell_name} ({kind}) pin {pin} is tied to {bits}, and no tie cell is allowed")
            net = nets.get(bits[0])
            row.append(net)
            if direction == "output":
                if net in drivers:
                    raise SystemExit(f"net {net} has two drivers")
                drivers[net] = cell_name
            else:
                loads.setdefault(net, []).append(cell_name)
        instances.append(f"{instance} {' '.join(row)} {kind}")

    pins = [(name, port["direction"], bit) for port_name, port in module["ports"].items()
            for name, bit in port_pins(port_name, port)]
    inputs = {nets.get(bit) for _, direction, bit in pins if direction == "input"}
    for net in loads:
        if net not in drivers and net not in inputs:
            raise SystemExit(f"net {net} is read but never driven")
    for name, direction, bit in pins:
        if direction == "output" and nets.get(bit) not in drivers:
            raise SystemExit(f"output {name} is not driven by a cell")
        if direction not in ("input", "output"):
            raise SystemExit(f"port {name} is {direction}, which this writer does not handle")

    ports = ["VDD", "VSS"] + [nets.get(bit) for _, _, bit in pins]
    return ports, instances


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="kit cell SPICE netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--source", default="", help="RTL named in the header")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        design = json.load(handle)
    kit_pins = read_subckt_pins(args.cells)
    if not kit_pins:
        raise SystemExit(f"no subcircuit in {args.cells}")
    ports, instances = convert(design, kit_pins, args.top)

    source = f" from {args.source}" if args.source else ""
    text = [
        f"* Generated{source} by Yosys and synth/json_to_spice.py, do not edit",
        f".include {args.cells}",
        "",
        f".subckt {args.top} {' '.join(ports)}",
        *instances,
        f".ends {args.top}",
    ]
    with open(args.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
