#!/usr/bin/env python3
"""Turn the sequencer's gate-level Verilog into a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'h1": "VDD", "1'b1": "VDD", "1'h0": "VSS", "1'b0": "VSS"}
EXTRA_CELLS = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
SEQUENTIAL = re.compile(r"__(df|dl|sdf|edf)")
OUTPUT_PIN = re.compile(r"Q|Q_N|X|Y|HI|LO|GCLK|COUT|SUM")


def fail(message):
    sys.exit(f"seq_netlist: {message}")


def read_verilog(path):
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", path.read_text(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, re.S)
    if len(modules) != 1:
        fail(f"{path} must hold exactly one module, found {len(modules)}")
    name, header, body = modules[0]
    directions = {}
    for direction, rest in re.findall(r"\b(input|output|inout)\b([^;]*);", body):
        for port in re.sub(r"\[[^\]]*\]", "", rest).replace(",", " ").split():
            if port != "wire":
                directions[port] = direction
    ports = [port.strip() for port in header.split(",")]

    # Aliases from assign statements are merged into one net
    aliases = {}
    for left, right in re.findall(r"\bassign\s+(\S+)\s*=\s*(\S+)\s*;", body):
        aliases[left] = right

    cells = []
    for cell, instance, pins in re.findall(r"\b(sky130_\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", body, re.S):
        connections = dict(re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)", pins))
        cells.append((cell, instance.strip(), {pin: net.strip() for pin, net in connections.items()}))
    return name, ports, directions, aliases, cells


def read_kit_subcircuits(path):
    text = path.read_text().replace("\n+", " ")
    found = {}
    for block in re.findall(r"(?ims)^\.subckt\s.*?^\.ends\b[^\n]*", text):
        words = block.split("\n", 1)[0].split()
        found[words[1]] = (words[2:], block)
    return found


def spice_net(net, ports, aliases):
    seen = set()
    while net in aliases and net not in seen:
        seen.add(net)
        net = aliases[net]
    if net in CONSTANTS:
        return CONSTANTS[net]
    if net in ports:
        return net.upper()
    name = re.sub(r"[^\w]+", "_", net.lstrip("\\")).strip("_")
    return f"n_{name}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--spice", type=Path, required=True)
    parser.add_argument("--cells", type=Path, required=True)
    parser.add_argument("--watch", type=Path, required=True)
    parser.add_argument("--kit-spice", type=Path, default=KIT / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--ports", default="VDD VSS EN REF TAILS_ON BIAS_EN AMP_EN LO_EN READY",
                        help="the subcircuit's ports, which must follow the module's inputs and then its outputs")
    args = parser.parse_args()

    name, ports, directions, aliases, cells = read_verilog(args.verilog)
    kit = read_kit_subcircuits(args.kit_spice)
    inputs = [port for port in ports if directions.get(port) == "input"]
    outputs = [port for port in ports if directions.get(port) == "output"]
    if len(inputs) + len(outputs) != len(ports):
        fail("every port must be a plain input or output")

    # Cell instances
    lines = []
    for cell, instance, connections in cells:
        if cell not in kit:
            fail(f"{cell} is not in {args.kit_spice}")
        kit_ports, _ = kit[cell]
        label = re.sub(r"[^\w]+", "_", instance.lstrip("\\"))
        if set(connections) - set(kit_ports):
            fail(f"{instance} connects pins that {cell} lacks: {sorted(set(connections) - set(kit_ports))}")
        nodes = []
        for pin in kit_ports:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                nodes.append(spice_net(connections[pin], ports, aliases))
            elif OUTPUT_PIN.fullmatch(pin):
                nodes.append(f"n_{label}_{pin}")
            else:
                fail(f"input {pin} of {instance} ({cell}) is not connected")
        lines.append(f"x{label} {' '.join(nodes)} {cell}")

    # The d_cosim wrapper connects inputs and outputs in the module's order, so that order is checked here
    header = ["VDD", "VSS", *(port.upper() for port in inputs), *(port.upper() for port in outputs)]
    if header != args.ports.upper().split():
        fail(f"module ports give {' '.join(header)}, expected {args.ports}")
    used = sorted({cell for cell, _, _ in cells})
    args.spice.write_text(
        f"* {name}: {len(cells)} kit cells from {args.verilog.name}\n"
        f".subckt {name} {' '.join(header)}\n" + "\n".join(lines) + f"\n.ends {name}\n")

    # Kit subcircuits for plain ngspice runs
    blocks = [kit[cell][1] for cell in dict.fromkeys(used + EXTRA_CELLS)]
    args.cells.write_text(f"* Kit cells used by {name}, copied from {args.kit_spice}\n\n" + "\n\n".join(blocks) + "\n")

    # Flop outputs and clock pins for the testbench's power-down toggle count.
    # Clock pins are watched on the instances, so a flop clocked straight from REF is caught too.
    def reference(name):
        return f"{name} " if name.startswith("\\") else name

    watched = {}
    for cell, instance, connections in cells:
        if SEQUENTIAL.search(cell):
            for pin in ("CLK", "CLK_N", "GATE", "GATE_N"):
                if pin in connections:
                    watched[f"dut.{reference(instance)}.{pin}"] = None
            for pin in ("Q", "Q_N"):
                net = aliases.get(connections.get(pin), connections.get(pin))
                if net:
                    watched[f"dut.{reference(net)}"] = None
    others = {f"dut.{reference(aliases.get(net, net))}" for _, _, connections in cells for net in connections.values()
              if net not in CONSTANTS and net not in inputs} - set(watched)
    body = [f"// {len(watched)} flop outputs and clock pins, {len(others)} other nets of {args.verilog.name}"]
    body += [f"always @({name}) if (idle) flop_toggles = flop_toggles + 1;" for name in watched]
    body += [f"always @({name}) if (idle) other_toggles = other_toggles + 1;" for name in sorted(others)]
    body.append(f"initial watched_nets = {len(watched)};")
    args.watch.write_text("\n".join(body) + "\n")

    flops = sum(bool(SEQUENTIAL.search(cell)) for cell, _, _ in cells)
    print(f"{args.spice}: {len(cells)} cells ({flops} flops); "
          f"{args.cells}: {len(blocks)} subcircuits; {args.watch}: {len(watched)} flop outputs and clock pins")


if __name__ == "__main__":
    main()
