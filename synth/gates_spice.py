# ------------------------------------------------------------------------------
# gates_spice.py   Synthesized controller as a kit-cell SPICE subcircuit
# ------------------------------------------------------------------------------
"""Write the synthesized olite_ctrl as one SPICE subcircuit of kit cells.

The netlist gets what the stock flow would add before routing: a buffer on
every data port, a clock tree, and a wire load on every net. The clock tree
is a root buffer feeding leaf buffers of at most LEAF_SINKS pins each, and
every clock gate is sized by the flip-flops it drives. A data net of more
pins than a leaf drives is split the same way, as the flow's repair of
max_capacitance would split it (buf_1 is rated for 130 fF). Every cell is
the kit's cell as extracted from its layout, under its name with
LAYOUT_PREFIX.
"""

import argparse
import json
import re
import sys
from pathlib import Path

KIT = "sky130_fd_sc_hd__"
LAYOUT_PREFIX = "extracted_"   # cells from their layouts, written by synth/kit_cells.py
SUPPLY = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# ------------------------------------------------------------------------------
# Tree and loads
# ------------------------------------------------------------------------------
ROOT_BUFFER = "clkbuf_8"     # drives the leaves from one pin
LEAF_BUFFER = "clkbuf_4"     # 12 pins and their wire, about 46 fF
LEAF_SINKS = 12
PORT_BUFFER = "buf_1"        # the stock flow's port buffer
FANOUT_BUFFER = "buf_2"      # splits a data net of more than LEAF_SINKS pins
WIRE_PER_PIN = 2e-15         # a short route inside a block of about 60 um
GATE_SIZES = [(6, "dlclkp_1"), (12, "dlclkp_2"), (None, "dlclkp_4")]   # by flip-flops driven


def kit_ports(kit_spice):
    """Port order of every kit cell, from its .subckt line."""
    ports = {}
    lines = Path(kit_spice).read_text().splitlines()
    for index, line in enumerate(lines):
        if not line.lower().startswith(".subckt"):
            continue
        words = line.split()
        following = index + 1
        while following < len(lines) and lines[following].startswith("+"):
            words += lines[following][1:].split()
            following += 1
        ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise ValueError(f"{kit_spice} holds no .subckt")
    return ports


class Netlist:
    def __init__(self, module):
        self.ports = module["ports"]
        self.cells = module["cells"]
        self.names = {}
        for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
            for offset, bit in enumerate(net["bits"]):
                if isinstance(bit, int) and bit not in self.names:
                    label = name if len(net["bits"]) == 1 else f"{name}{offset}"
                    self.names[bit] = label

    def port_nodes(self):
        """(direction, node) of every port bit, MSB first within a bus."""
        nodes = []
        for name, port in self.ports.items():
            bits = port["bits"]
            for offset in reversed(range(len(bits))):
                node = name if len(bits) == 1 else f"{name}{offset}"
                nodes.append((port["direction"], node, bits[offset]))
        return nodes


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


def write(netlist, kit, subckt):
    """Lines of the subcircuit, and a count of its cells by type."""
    node_of = {}
    port_nodes = netlist.port_nodes()
    for direction, node, bit in port_nodes:
        node_of[bit] = f"core_{node}" if node != "clk" else "clk_pin"

    def node(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if bit not in node_of:
            node_of[bit] = "n_" + spice_name(netlist.names.get(bit, str(bit)))
        return node_of[bit]

    # Sinks of every net, and which nets are clocks
    sinks = {}
    for name, cell in netlist.cells.items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for bit in bits:
                    sinks.setdefault(bit, []).append((name, pin))

    clock_bit = netlist.ports["clk"]["bits"][0]
    gates = {name: cell for name, cell in netlist.cells.items() if cell["type"] == KIT + "dlclkp_1"}

    instances = []
    counts = {}

    def place(cell_type, name, pins):
        order = kit[KIT + cell_type]
        nodes = [SUPPLY[port] if port in SUPPLY else pins[port] for port in order]
        instances.append(f"x{spice_name(name):<28s} {' '.join(nodes)} {LAYOUT_PREFIX}{KIT}{cell_type}")
        counts[cell_type] = counts.get(cell_type, 0) + 1

    # Clock tree: root buffer, then leaf buffers of at most LEAF_SINKS pins
    clock_sinks = sinks.get(clock_bit, [])
    leaves = [clock_sinks[start:start + LEAF_SINKS] for start in range(0, len(clock_sinks), LEAF_SINKS)]
    place(ROOT_BUFFER, "clock_root", {"A": "clk", "X": "clk_root"})
    leaf_of = {}
    for index, leaf in enumerate(leaves):
        place(LEAF_BUFFER, f"clock_leaf{index}", {"A": "clk_root", "X": f"clk_leaf{index}"})
        for sink in leaf:
            leaf_of[sink] = f"clk_leaf{index}"

    # Data nets of many pins: leaf buffers from the net's own driver
    gated_clocks = {cell["connections"]["GCLK"][0] for cell in gates.values()}
    data_leaf_of, data_leaves = {}, {}
    for bit, pins in sinks.items():
        if bit == clock_bit or bit in gated_clocks or bit in ("0", "1") or len(pins) <= LEAF_SINKS:
            continue
        groups = [pins[start:start + LEAF_SINKS] for start in range(0, len(pins), LEAF_SINKS)]
        data_leaves[bit] = [len(group) for group in groups]
        for index, group in enumerate(groups):
            leaf = f"{node(bit)}_leaf{index}"
            place(FANOUT_BUFFER, f"fanout_{node(bit)}_{index}", {"A": node(bit), "X": leaf})
            for sink in group:
                data_leaf_of[sink] = leaf

    # Port buffers
    for direction, name, bit in port_nodes:
        if name == "clk":
            continue
        if direction == "input":
            place(PORT_BUFFER, f"input_{name}", {"A": name, "X": node(bit)})
        else:
            place(PORT_BUFFER, f"output_{name}", {"A": node(bit), "X": name})

    # Logic, flip-flops and clock gates
    for name, cell in netlist.cells.items():
        cell_type = cell["type"].removeprefix(KIT)
        if name in gates:
            fanout = len(sinks.get(cell["connections"]["GCLK"][0], []))
            cell_type = next(size for limit, size in GATE_SIZES if limit is None or fanout <= limit)
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise ValueError(f"{name}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if bit == clock_bit and (name, pin) in leaf_of:
                pins[pin] = leaf_of[(name, pin)]
            elif (name, pin) in data_leaf_of:
                pins[pin] = data_leaf_of[(name, pin)]
            else:
                pins[pin] = node(bit)
        place(cell_type, "u" + name.rsplit("$", 1)[-1], pins)

    # Wire load, per sink pin of every net
    loads = {}
    for bit, pins in sinks.items():
        if bit == clock_bit:
            continue
        if bit in data_leaves:
            loads[node(bit)] = len(data_leaves[bit])
            for index, count in enumerate(data_leaves[bit]):
                loads[f"{node(bit)}_leaf{index}"] = count
        else:
            loads[node(bit)] = len(pins)
    for index, leaf in enumerate(leaves):
        loads[f"clk_leaf{index}"] = len(leaf)
    loads["clk_root"] = len(leaves)

    ports = ["vdd", "vss"] + [name for direction, name, bit in port_nodes]
    lines = [f".subckt {subckt}"]
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))
    lines += instances
    for index, (net, pins) in enumerate(sorted(loads.items())):
        if net in ("vdd", "vss"):
            continue
        lines.append(f"cwire{index:<4d} {net} vss {pins * WIRE_PER_PIN:.3g}")
    lines.append(f".ends {subckt}")
    return lines, counts, ports


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="yosys JSON netlist")
    parser.add_argument("kit_spice", help="the kit's sky130_fd_sc_hd.spice, for port orders")
    parser.add_argument("output")
    parser.add_argument("--top", default="olite_ctrl")
    parser.add_argument("--subckt", default="olite_ctrl_gates")
    arguments = parser.parse_args()

    module = json.loads(Path(arguments.netlist).read_text())["modules"][arguments.top]
    kit = kit_ports(arguments.kit_spice)
    lines, counts, ports = write(Netlist(module), kit, arguments.subckt)

    summary = ", ".join(f"{count} {name}" for name, count in sorted(counts.items()))
    header = [
        "* " + "-" * 78,
        f"* {Path(arguments.output).name}   Synthesized olite_ctrl on kit cells",
        "* " + "-" * 78,
        f"* Generated by synth/gates_spice.py from {arguments.netlist}; do not edit.",
        f"* Cells: {summary}",
        "",
    ]
    Path(arguments.output).write_text("\n".join(header + lines) + "\n")
    print(f"{arguments.output}: {sum(counts.values())} cells, {len(ports) - 2} port bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
