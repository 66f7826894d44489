#!/usr/bin/env python3
"""Alkrest logic netlist to SPICE."""

import argparse
import json
import re
import sys

TOP = "alkrest_ctrl"

PORT_ORDER = (
    ["clk", "pg"]
    + [f"act_{i}" for i in range(15)]
    + ["we"]
    + [f"waddr_{i}" for i in range(4)]
    + ["wdata", "cmp", "pre", "cmp_en"]
    + [f"act_on_{i}" for i in range(15)]
    + [f"sar_{i}" for i in range(4)]
    + ["half_low"]
    + [f"wl_{i}" for i in range(15)]
    + ["bit_data"]
    + [f"code_{i}" for i in range(4)]
    + ["valid", "VDDC", "VSS"]
)

SUPPLY_PINS = {"VPWR": "VDDC", "VPB": "VDDC", "VGND": "VSS", "VNB": "VSS"}

# Wire estimate for a cell-to-cell net of this small block, before layout
WIRE_BASE_FF = 1.0
WIRE_PER_SINK_FF = 0.5


def plain(name):
    """Return a SPICE-safe node or instance name."""
    name = name.lstrip("\\").strip()
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")

    # Keep numeric names away from node 0, the SPICE ground
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


def read_subcircuits(path):
    """Return each kit cell's pin order from the kit's SPICE file."""
    pins = {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def net_names(module):
    """Name every bit, ports first, then named wires, then the rest."""
    names = {}
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = plain(port) if len(bits) == 1 else f"{plain(port)}_{index}"
            if bit in ("0", "1", "x", "z"):
                raise SystemExit(f"error: port {name} is tied to constant {bit}")
            if bit in names:
                raise SystemExit(f"error: ports {names[bit]} and {name} share one net")
            names[bit] = name
    used = set(names.values()) | {"VDDC", "VSS"}
    for wire, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if bit in names or bit in ("0", "1", "x", "z"):
                continue
            if info.get("hide_name", 0):
                name = f"n{bit}"
            else:
                name = plain(wire) if len(bits) == 1 else f"{plain(wire)}_{index}"
            while name in used:
                name += "_x"
            used.add(name)
            names[bit] = name
    return names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist of the mapped logic")
    parser.add_argument("cells", help="kit standard-cell SPICE file")
    parser.add_argument("output", help="SPICE file to write")
    arguments = parser.parse_args()

    print(f"logic_spice: reading {arguments.netlist}")
    with open(arguments.netlist) as handle:
        design = json.load(handle)
    if TOP not in design["modules"]:
        raise SystemExit(f"error: no module {TOP} in {arguments.netlist}")
    module = design["modules"][TOP]

    print(f"logic_spice: reading cell pins from {arguments.cells}")
    subcircuits = read_subcircuits(arguments.cells)

    # Check the ports against the column's order
    names = net_names(module)
    port_nets = set(PORT_ORDER[:-2])
    missing = port_nets - set(names.values())
    if missing:
        raise SystemExit(f"error: ports missing from the netlist: {sorted(missing)}")
    extra = {names[bit] for info in module["ports"].values() for bit in info["bits"]} - port_nets
    if extra:
        raise SystemExit(f"error: ports not in the column's order: {sorted(extra)}")

    # Write one instance for each cell
    instances = []
    sinks = {}
    unconnected = 0
    counts = {}
    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in subcircuits:
            raise SystemExit(f"error: cell {cell_name} of type {kind} is not in {arguments.cells}")
        if re.search(r"__(fill|tap|decap)", kind):
            raise SystemExit(f"error: cell {cell_name} is a {kind}, which the netlist must not hold")
        counts[kind] = counts.get(kind, 0) + 1
        nodes = []
        for pin in subcircuits[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if not bits:
                unconnected += 1
                nodes.append(f"nc_{plain(cell_name)}_{pin}")
                continue
            if len(bits) != 1 or bits[0] in ("0", "1", "x", "z"):
                raise SystemExit(f"error: pin {pin} of {cell_name} is tied to {bits}")
            nodes.append(names[bits[0]])
            if cell.get("port_directions", {}).get(pin, "input") == "input":
                sinks[bits[0]] = sinks.get(bits[0], 0) + 1
        unknown = set(cell["connections"]) - set(subcircuits[kind])
        if unknown:
            raise SystemExit(f"error: pins {sorted(unknown)} of {cell_name} are not in {kind}")
        instances.append(f"X{plain(cell_name)} {' '.join(nodes)} {kind}")

    # Estimate the wire load of every driven net
    wires = []
    for bit, count in sorted(sinks.items(), key=lambda item: names[item[0]]):
        capacitance = WIRE_BASE_FF + WIRE_PER_SINK_FF * count
        wires.append(f"Cw_{names[bit]} {names[bit]} VSS {capacitance:.1f}f")

    # Write the subcircuit
    with open(arguments.output, "w") as handle:
        handle.write("* Alkrest control logic\n")
        handle.write(f"* Generated by tools/logic_spice.py from {arguments.netlist}. Do not edit.\n")
        handle.write("* Kit cells sky130_fd_sc_hd, on VDDC and VSS. The cell definitions are not included.\n\n")
        handle.write(f".subckt {TOP}")
        for index, port in enumerate(PORT_ORDER):
            if index % 10 == 0:
                handle.write("\n+")
            handle.write(f" {port}")
        handle.write("\n\n* Cells\n")
        handle.write("\n".join(instances))
        handle.write(f"\n\n* Wire estimates, {WIRE_BASE_FF} fF a net and {WIRE_PER_SINK_FF} fF a sink\n")
        handle.write("\n".join(wires))
        handle.write(f"\n\n.ends {TOP}\n")

    # Report
    print(f"logic_spice: {len(instances)} cells, {len(set(names.values()))} nets, "
          f"{len(wires)} wire estimates, {unconnected} unconnected cell pins")
    for kind, count in sorted(counts.items()):
        print(f"logic_spice:   {count:4d} {kind}")
    print(f"logic_spice: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
