"""Write a flat Yosys netlist of sky130_fd_sc_hd cells as one SPICE subcircuit.

Yosys's write_spice takes a cell's pin order from the Liberty and drops the supply pins, while the
kit's SPICE subcircuits put the supplies in the middle, so we take each cell's port order from the
kit's own SPICE library.

Every net inside the block gets an estimated wire load until the block is placed: the length that
the Liberty's default wire-load table gives for the net's fanout, at the capacitance per um of the
stock flow's signal layer. Nets that leave the block get theirs in the level above.
"""

import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vddh", "VPB": "vddh", "VGND": "vss", "VNB": "vss"}


def read_kit(path):
    ports, devices = {}, {}
    name = None
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                ports[name] = words[2:]
                devices[name] = 0
            elif words[0].startswith("+") and name and devices[name] == 0:
                ports[name] += words[1:]
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "Xx":
                devices[name] += 1
    return ports, devices


def wire_load_table(liberty):
    """Fanout lengths in um and the slope beyond them, from the Liberty's default wire-load table."""
    with open(liberty) as handle:
        text = handle.read()
    default = re.search(r'default_wire_load\s*:\s*"([^"]+)"', text)
    if not default:
        sys.exit(f"{liberty}: no default_wire_load")
    table = re.search(r'wire_load\s*\(\s*"%s"\s*\)\s*\{([^}]*)\}' % re.escape(default.group(1)), text)
    if not table:
        sys.exit(f"{liberty}: no wire_load table {default.group(1)}")
    lengths = {int(fanout): float(length)
               for fanout, length in re.findall(r"fanout_length\s*\(\s*(\d+)\s*,\s*([0-9.eE+-]+)\s*\)", table.group(1))}
    slope = re.search(r"slope\s*:\s*([0-9.eE+-]+)", table.group(1))
    if not lengths or not slope:
        sys.exit(f"{liberty}: wire_load {default.group(1)} has no fanout lengths or slope")
    return lengths, float(slope.group(1))


def wire_length(fanout, lengths, slope):
    """Length in um for a fanout, from the table or, past its last entry, by the slope."""
    if fanout in lengths:
        return lengths[fanout]
    last = max(lengths)
    return lengths[last] + (fanout - last) * slope


def signal_capacitance(set_rc):
    """Capacitance per um, in F, of the flow's signal-wire layer."""
    with open(set_rc) as handle:
        text = handle.read()
    layer = re.search(r"set_wire_rc\s+-signal\s+-layer\s+(\S+)", text)
    if not layer:
        sys.exit(f"{set_rc}: no signal layer")
    value = re.search(r"set_layer_rc\s+-layer\s+%s\s+-capacitance\s+(\S+)" % re.escape(layer.group(1)), text)
    if not value or "pf/um" not in text.lower():
        sys.exit(f"{set_rc}: no capacitance in pF/um for {layer.group(1)}")
    return float(value.group(1)) * 1e-12


def bit_names(port, width):
    if width == 1:
        return [port]
    joint = "_" if port[-1].isdigit() else ""
    return [f"{port}{joint}{i}" for i in range(width)]


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def instance_name(cell, taken):
    # "gates[3].write_row.$abc$888$auto$blifparse.cc:397:parse_blif$901" becomes Xgates_3__write_row_901
    scope = cell.split("$", 1)[0].rstrip(".")
    number = re.search(r"(\d+)$", cell)
    if number:
        name = "X" + clean(scope) + ("_" if scope else "") + number.group(1)
    else:
        name = "X" + clean(cell)
    while name in taken:
        name += "_"
    taken.add(name)
    return name


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="flat netlist from Yosys write_json")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice")
    parser.add_argument("top")
    parser.add_argument("output")
    parser.add_argument("--liberty", required=True, help="Liberty with the default wire-load table")
    parser.add_argument("--set-rc", required=True, help="the stock flow's setRC.tcl for the platform")
    args = parser.parse_args()

    with open(args.netlist) as source:
        module = json.load(source)["modules"][args.top]
    kit_ports, kit_devices = read_kit(args.kit)

    # net names: top-level ports first, then public nets, then numbered
    names = {}
    ports = []
    for port, info in module["ports"].items():
        for bit, name in zip(info["bits"], bit_names(port, len(info["bits"]))):
            if bit in ("0", "1", "x", "z"):
                sys.exit(f"{args.top}: port {port} is tied to a constant")
            names.setdefault(bit, name)
            ports.append(name)
    taken = set(names.values()) | set(SUPPLIES.values())
    nets = sorted(module["netnames"].items(),
                  key=lambda item: (item[1].get("hide_name", 0), item[0].count("."), item[0]))
    for net, info in nets:
        for index, bit in enumerate(info["bits"]):
            if bit in names or isinstance(bit, str):
                continue
            name = clean(net) if len(info["bits"]) == 1 else f"{clean(net)}_{index}"
            if info.get("hide_name") or name in taken:
                name = f"n{bit}"
            names[bit] = name
            taken.add(name)

    lines = []
    devices = 0
    instances = set()
    fanout = {}
    for cell, info in sorted(module["cells"].items()):
        kind = info["type"]
        if kind not in kit_ports:
            sys.exit(f"{args.top}: cell {cell} is a {kind}, which the kit's SPICE lacks")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = info["connections"].get(pin)
            if not bits:
                sys.exit(f"{args.top}: pin {pin} of {cell} is not connected")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"{args.top}: pin {pin} of {cell} is tied to a constant")
            nodes.append(names.setdefault(bit, f"n{bit}"))
            if info["port_directions"].get(pin) == "input":
                fanout[bit] = fanout.get(bit, 0) + 1
        lines.append(f"{instance_name(cell, instances)} {' '.join(nodes)} {kind}")
        devices += kit_devices[kind]

    # wire estimate, nets inside the block
    lengths, slope = wire_load_table(args.liberty)
    per_um = signal_capacitance(args.set_rc)
    leaving = {bit for port, info in module["ports"].items() if info["direction"] == "output" for bit in info["bits"]}
    wires, total = [], 0.0
    for bit, count in sorted(fanout.items(), key=lambda item: names[item[0]]):
        if bit in leaving:
            continue
        capacitance = wire_length(count, lengths, slope) * per_um
        total += capacitance
        wires.append(f"cwire_{names[bit]} {names[bit]} vss {capacitance * 1e15:.4g}f")

    with open(args.output, "w") as out:
        out.write(f"* Generated by scripts/spice_netlist.py from the Yosys netlist of {args.top}; do not edit\n")
        out.write(f"* {len(lines)} cells, {devices} transistors, {total * 1e15:.1f} fF of estimated wire\n")
        out.write(f".subckt {args.top} {' '.join(ports)} vddh vss\n")
        out.write("\n".join(lines) + "\n")
        out.write("\n".join(wires) + "\n")
        out.write(f".ends {args.top}\n")
    print(f"{args.top}: {len(lines)} cells, {devices} transistors, {len(wires)} nets with "
          f"{total * 1e15:.1f} fF of estimated wire")


if __name__ == "__main__":
    main()
