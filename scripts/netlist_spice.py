#!/usr/bin/env python3
"""Write a gate-level Verilog netlist from Yosys as a SPICE subcircuit of kit cells.

usage: netlist_spice.py NETLIST.v CELLS.spice OUT.spice

Cell pins follow the order of the kit's SPICE netlist, with VDD and VSS last.
Aliased nets are merged, so the subcircuit holds no 0 V sources.
"""

import re
import sys

PORT_ORDER = [
    "clk_logic", "reset_n", "start", "count_mode", "cmp",
    "divider_en", "sample", "hold_release", "ramp_run",
    "code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]", "code[6]",
    "done",
]


WIRE_LOAD = "1f"


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no subcircuit in {path}")
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def expand(name, widths):
    """Bit names of a net reference: a scalar, one bit or a whole bus."""
    name = name.strip()
    match = re.fullmatch(r"\\?(\S+?)\s*\[(\d+)\]", name)
    if match:
        return [f"{match.group(1)}[{match.group(2)}]"]
    match = re.fullmatch(r"\\?(\S+?)\s*\[(\d+):(\d+)\]", name)
    if match:
        high, low = int(match.group(2)), int(match.group(3))
        step = -1 if high >= low else 1
        return [f"{match.group(1)}[{bit}]" for bit in range(high, low + step, step)]
    name = name.lstrip("\\")
    if name in widths:
        high, low = widths[name]
        step = -1 if high >= low else 1
        return [f"{name}[{bit}]" for bit in range(high, low + step, step)]
    return [name]


def parse(text):
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\);(.*?)\bendmodule", text, flags=re.S)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, _, body = modules[0]

    widths = {}
    for match in re.finditer(r"\b(input|output|wire)\s+\[(\d+):(\d+)\]\s+([^;]+);", body):
        for net in match.group(4).split(","):
            widths[net.strip().lstrip("\\")] = (int(match.group(2)), int(match.group(3)))

    aliases = []
    for match in re.finditer(r"\bassign\s+(.+?)\s*=\s*(.+?)\s*;", body):
        left = expand(match.group(1), widths)
        right_text = match.group(2).strip()
        if right_text.startswith("{"):
            right = []
            for part in right_text.strip("{}").split(","):
                right.extend(expand(part, widths))
        else:
            right = expand(right_text, widths)
        if len(left) != len(right):
            raise NetlistError(f"assign of unequal widths: {match.group(0)}")
        aliases.extend(zip(left, right))

    instances = []
    pattern = re.compile(r"\b(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", flags=re.S)
    for match in pattern.finditer(body):
        pins = {}
        for pin in re.finditer(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)):
            bits = expand(pin.group(2), widths) if pin.group(2) else []
            if len(bits) != 1:
                raise NetlistError(f"pin {pin.group(1)} of {match.group(2)} is not one bit")
            pins[pin.group(1)] = bits[0]
        instances.append((match.group(1), match.group(2).lstrip("\\"), pins))

    leftover = pattern.sub("", body)
    leftover = re.sub(r"\b(input|output|wire)\b[^;]*;", "", leftover)
    leftover = re.sub(r"\bassign\b[^;]*;", "", leftover)
    if leftover.strip():
        raise NetlistError(f"unread netlist text: {leftover.strip()[:80]}")
    return name, aliases, instances


def spice_name(net):
    return re.sub(r"\[(\d+)\]", r"\1", net).replace(".", "_")


def convert(verilog, cells_path):
    name, aliases, instances = parse(verilog)
    cell_pins = read_cell_pins(cells_path)

    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    ports = set(PORT_ORDER)
    for left, right in aliases:
        if right in ("1'b0", "1'b1", "1'h0", "1'h1"):
            raise NetlistError(f"constant on {left}: map it to a tie cell")
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"ports {a} and {b} are joined")
        if b in ports:
            a, b = b, a
        parent[b] = a

    lines = [f".subckt {name} " + " ".join(spice_name(p) for p in PORT_ORDER) + " vdd vss"]
    used = set()
    for cell, instance, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"cell {cell} is not in the kit netlist")
        nodes = []
        for pin in cell_pins[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("vss")
            elif pin in pins:
                net = find(pins[pin])
                used.add(net)
                nodes.append(spice_name(net))
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is unconnected")
        lines.append(f"x{spice_name(instance).lstrip('_')} " + " ".join(nodes) + f" {cell}")
    missing = [p for p in PORT_ORDER if find(p) != p or p not in used]
    if missing:
        raise NetlistError(f"ports not driven or read by a cell: {', '.join(missing)}")

    # wire load estimate
    # Every net gets the kit's parasitic capacitor until the flow's extraction
    # exists. It also keeps the PSP models clear of timestep failures on
    # nodes that hold nothing but gate and junction charge.
    for number, net in enumerate(sorted(used)):
        lines.append(f"xwire{number} {spice_name(net)} vss cparasitic c={WIRE_LOAD}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        sys.stderr.write(__doc__)
        return 2
    try:
        with open(argv[1]) as handle:
            text = convert(handle.read(), argv[2])
    except (OSError, NetlistError) as error:
        sys.stderr.write(f"netlist_spice: {error}\n")
        return 1
    with open(argv[3], "w") as handle:
        handle.write("* generated by scripts/netlist_spice.py from the Yosys netlist; do not edit\n")
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
