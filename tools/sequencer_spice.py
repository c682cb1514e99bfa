#!/usr/bin/env python3
import argparse
import os
import re
import sys

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_SPICE = os.path.join(PDK_ROOT, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                         "sky130_fd_sc_hd.spice")
CELL_PREFIX = "sky130_fd_sc_hd__"
PHYSICAL = re.compile(r"__(fill|tap|decap|diode|lpflow_decap)")
FLIP_FLOP = re.compile(r"__df[a-z]*_\d+$")
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PORTS = ["clk", "rst_n", "start", "s1", "s2", "share", "rd1", "rd2", "pix_sel", "pix_rst",
         "load_en", "phase0", "phase1", "vdd", "vss"]

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
BIT = re.compile(rf"^({IDENTIFIER})(?:\[(\d+)\])?$")
CONSTANT = re.compile(r"^1'[bh]([01])$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"\.({IDENTIFIER})\s*\(\s*([^()]*?)\s*\)")


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: [pins]} and {cell: transistor count} for every cell of the kit."""
    pins, devices = {}, {}
    cell = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                cell = words[1]
                pins[cell] = [word for word in words[2:] if "=" not in word]
                devices[cell] = 0
            elif keyword == ".ends":
                cell = None
            elif cell and keyword[0] in "xm" and "fet" in line:
                devices[cell] += 1
    return pins, devices


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


class Nets:
    """Verilog bit names to SPICE node names, with assign aliases merged."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        while self.parent.get(node, node) != node:
            node = self.parent[node]
        return node

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        tied = {first, second} & set(PORTS[:-2])
        if tied and {first, second} & {"vdd", "vss"}:
            raise NetlistError(f"port {tied.pop()} is tied to a constant by an assign")
        if first in PORTS and second in PORTS:
            raise NetlistError(f"ports {first} and {second} are shorted by an assign")
        if second in PORTS:
            first, second = second, first
        self.parent[second] = first


def parse_bit(text, where):
    text = text.strip()
    constant = CONSTANT.match(text)
    if constant:
        return "vdd" if constant.group(1) == "1" else "vss"
    bit = BIT.match(text)
    if not bit:
        raise NetlistError(f"{where}: cannot map connection '{text}' to one net")
    name, index = bit.groups()
    return name if index is None else f"{name}{index}"


def read_netlist(path, module):
    text = strip_comments(open(path).read())
    found = re.search(rf"\bmodule\s+{module}\s*\(.*?\);(.*?)\bendmodule\b", text, re.S)
    if not found:
        raise NetlistError(f"{path}: module {module} not found")
    nets = Nets()
    instances = []
    declarations = []
    ports = []
    for statement in found.group(1).split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            declared = re.match(rf"^\w+\s*(\[\d+:\d+\])?\s*({IDENTIFIER})$", statement)
            if not declared:
                raise NetlistError(f"{path}: cannot read declaration '{statement}'")
            declarations.append(declared.groups())
            if keyword != "wire":
                ports += bit_names(*declared.groups())
            continue
        if keyword == "assign":
            left, _, right = statement[len("assign"):].partition("=")
            nets.join(parse_bit(left, statement), parse_bit(right, statement))
            continue
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError(f"{path}: cannot read statement '{statement}'")
        cell, name, body = instance.groups()
        pins = {}
        for pin, net in PIN.findall(body):
            pins[pin] = parse_bit(net, f"{name}.{pin}") if net else None
        if PIN.sub("", body).replace(",", "").strip():
            raise NetlistError(f"{path}: instance {name} has connections that are not by name")
        instances.append((cell, name, pins))
    check_names(declarations)
    if sorted(ports) != sorted(PORTS[:-2]):
        raise NetlistError(f"{path}: ports {' '.join(ports)} differ from the subcircuit's "
                           f"{' '.join(PORTS[:-2])}")
    return nets, instances


def bit_names(width, name):
    if not width:
        return [name]
    high, low = (int(bound) for bound in width.strip("[]").split(":"))
    return [f"{name}{index}" for index in range(min(high, low), max(high, low) + 1)]


def check_names(declarations):
    """Refuse names that would meet in SPICE once bus bits lose their brackets."""
    nodes = {}
    for width, name in declarations:
        if name in ("vdd", "vss"):
            raise NetlistError(f"net {name} would be joined to the supply of the same name")
        for bit in bit_names(width, name):
            if nodes.setdefault(bit, name) != name:
                raise NetlistError(f"nets {nodes[bit]} and {name} both become node {bit}")


def write_spice(nets, instances, kit_pins, kit_devices, path):
    lines = ["* Written by tools/sequencer_spice.py from rtl/sequencer.sv through its Yosys netlist",
             f".subckt sequencer {' '.join(PORTS)}"]
    used = {}
    connected = set()
    for cell, name, pins in instances:
        if not cell.startswith(CELL_PREFIX) or cell not in kit_pins:
            raise NetlistError(f"instance {name}: cell {cell} is not in {KIT_SPICE}")
        if PHYSICAL.search(cell):
            raise NetlistError(f"instance {name}: {cell} is a physical-only cell")
        unknown = set(pins) - set(kit_pins[cell])
        if unknown:
            raise NetlistError(f"instance {name}: {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in kit_pins[cell]:
            if pin in SUPPLY:
                if pins.get(pin) is not None:
                    raise NetlistError(f"instance {name}: supply pin {pin} is connected in the netlist")
                nodes.append(SUPPLY[pin])
            elif pin not in pins:
                raise NetlistError(f"instance {name}: pin {pin} of {cell} is not connected")
            elif pins[pin] is None:
                # An output left open by Yosys (such as Q_N) gets a node of its own.
                nodes.append(f"open_{name.strip('_')}_{pin}")
            else:
                nodes.append(nets.find(pins[pin]))
        connected.update(nodes)
        lines.append(f"X{name.strip('_')} {' '.join(nodes)} {cell}")
        used[cell] = used.get(cell, 0) + 1
    missing = [port for port in PORTS if port not in connected]
    if missing:
        raise NetlistError(f"ports with no cell connected: {', '.join(missing)}")

    # The outputs drive analog switches, so each must be the Q of a flip-flop.
    registered = {nets.find(pins["Q"]) for cell, name, pins in instances
                  if FLIP_FLOP.search(cell) and pins.get("Q")}
    loose = [port for port in PORTS[3:-2] if port not in registered]
    if loose:
        raise NetlistError(f"outputs not taken straight from a flip-flop: {', '.join(loose)}")
    lines += [".ends sequencer", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return used, sum(kit_devices[cell] * count for cell, count in used.items())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/rtl/sequencer.v")
    parser.add_argument("output", nargs="?", default="build/rtl/sequencer.spice")
    parser.add_argument("--kit", default=KIT_SPICE)
    args = parser.parse_args()

    try:
        kit_pins, kit_devices = read_kit(args.kit)
        nets, instances = read_netlist(args.netlist, "sequencer")
        used, transistors = write_spice(nets, instances, kit_pins, kit_devices, args.output)
    except (NetlistError, OSError) as error:
        sys.exit(f"sequencer_spice: {error}")

    for cell in sorted(used):
        print(f"{used[cell]:4d}  {cell}")
    print(f"{sum(used.values()):4d}  cells, {transistors} transistors")


if __name__ == "__main__":
    main()
