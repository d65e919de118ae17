"""Writes the synthesized sequencer (Yosys JSON) as a SPICE subcircuit of kit cells."""

import argparse
import json
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_ports(spice_library):
    """{cell: [pins in subcircuit order]} from the kit's SPICE library."""
    ports = {}
    for line in Path(spice_library).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    """{bit id: net name}, with port bits named as the subcircuit's pins (addr[3] is addr3)."""
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in module["netnames"].items():
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"n{bit}"
    return names


def pin_order(module):
    """Subcircuit pins: every port, most significant bit first, then the supplies."""
    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        pins += [name] if len(bits) == 1 else [f"{name}{index}" for index in reversed(range(len(bits)))]
    return pins + ["vdd", "vss"]


def write(design, top, ports, name):
    module = design["modules"][top]
    nets = bit_names(module)
    lines = [f".subckt {name} " + " ".join(pin_order(module))]
    for count, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{instance}: {kind} is not a kit cell")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise SystemExit(f"{instance}: pin {pin} of {kind} is not connected to one bit")
            bit = bits[0]
            nodes.append({"0": "vss", "1": "vdd"}.get(bit, "vss") if isinstance(bit, str) else nets[bit])
        lines.append(f"x{count} " + " ".join(nodes) + f" {kind}")
    for name_, port in module["ports"].items():
        if port["direction"] == "output":
            for index, bit in enumerate(port["bits"]):
                if isinstance(bit, str):
                    raise SystemExit(f"output {name_} bit {index} is a constant; the netlist has no tie cell for it")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--library", required=True, help="the kit's SPICE library of the cells")
    parser.add_argument("--top", default="tapram_sequencer")
    parser.add_argument("--name", default="tapram_sequencer_gates")
    args = parser.parse_args(argv)
    design = json.loads(Path(args.json).read_text())
    text = write(design, args.top, kit_ports(args.library), args.name)
    Path(args.spice).write_text(f"* Written by tapram/netlist.py from {args.json}; do not edit.\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
