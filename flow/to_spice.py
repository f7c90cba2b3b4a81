import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD"}
DEFAULT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


# VERILOG TEXT

TOKEN = re.compile(r"""
    \s+
  | //[^\n]*
  | /\*.*?\*/
  | \(\*.*?\*\)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[bBhHdD][0-9a-fA-FxXzZ_]+)
  | (?P<word>[A-Za-z_$][\w$]*)
  | (?P<number>\d+)
  | (?P<symbol>.)
""", re.S | re.X)


def tokens(text):
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        if kind:
            value = match.group()
            yield (kind, value[1:] if kind == "escaped" else value)


class Reader:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.position = 0

    def peek(self):
        return self.items[self.position][1] if self.position < len(self.items) else None

    def kind(self):
        return self.items[self.position][0] if self.position < len(self.items) else None

    def take(self, expected=None):
        item = self.peek()
        if item is None:
            raise NetlistError("the netlist ends early" + (f", {expected!r} expected" if expected else ""))
        if expected is not None and item != expected:
            raise NetlistError(f"{expected!r} expected, {item!r} found")
        self.position += 1
        return item

    def module(self, name):
        while self.peek() is not None:
            if self.take() == "module" and self.take() == name:
                return
        raise NetlistError(f"no module {name}")


def number(reader):
    if reader.kind() != "number":
        raise NetlistError(f"a number expected, {reader.peek()!r} found")
    return int(reader.take())


def bit_range(reader):
    reader.take("[")
    high = number(reader)
    reader.take(":")
    low = number(reader)
    reader.take("]")
    return list(range(min(high, low), max(high, low) + 1))


# RTL PORTS

def rtl_ports(text, module):
    """Ports of an ANSI module header as (name, direction, bits), bits None for a scalar."""
    reader = Reader(text)
    reader.module(module)
    if reader.peek() == "#":
        reader.take()
        reader.take("(")
        depth = 1
        while depth:
            item = reader.take()
            depth += {"(": 1, ")": -1}.get(item, 0)
    reader.take("(")
    ports, direction, bits = [], None, None
    while True:
        if reader.peek() in ("input", "output", "inout"):
            direction, bits = reader.take(), None
        while reader.peek() in ("wire", "logic", "reg", "var", "signed", "unsigned"):
            reader.take()
        if reader.peek() == "[":
            bits = bit_range(reader)
        item = reader.take()
        if direction is None or not re.fullmatch(r"[A-Za-z_]\w*", item):
            raise NetlistError(f"module {module} has no ANSI port list that this reader follows")
        ports.append((item, direction, bits))
        separator = reader.take()
        if separator == ")":
            return ports
        if separator != ",":
            raise NetlistError(f"',' or ')' expected after port {item}, {separator!r} found")


# GATE NETLIST

def gate_netlist(text, module):
    """Declarations, instances and assignments of a flat structural module."""
    reader = Reader(text)
    reader.module(module)
    reader.take("(")
    while reader.take() != ")":
        pass
    reader.take(";")
    declared, instances, assigns = {}, [], []
    while True:
        item = reader.take()
        if item == "endmodule":
            return declared, instances, assigns
        if item in ("input", "output", "inout", "wire"):
            bits = bit_range(reader) if reader.peek() == "[" else None
            while True:
                name = reader.take()
                previous = declared.get(name)
                declared[name] = (previous[0] if previous and item == "wire" else item, bits)
                if reader.take() == ";":
                    break
        elif item == "assign":
            left = net_reference(reader)
            reader.take("=")
            right = net_reference(reader)
            reader.take(";")
            assigns.append((left, right))
        elif re.fullmatch(r"[A-Za-z_][\w$]*", item):
            cell = item
            if reader.kind() not in ("word", "escaped"):
                raise NetlistError(f"instance name expected after {cell}, {reader.peek()!r} found")
            name = reader.take()
            reader.take("(")
            pins = {}
            while reader.peek() != ")":
                reader.take(".")
                pin = reader.take()
                reader.take("(")
                pins[pin] = None if reader.peek() == ")" else net_reference(reader)
                reader.take(")")
                if reader.peek() == ",":
                    reader.take()
            reader.take(")")
            reader.take(";")
            instances.append((cell, name, pins))
        else:
            raise NetlistError(f"statement starting with {item!r} is not read")


def net_reference(reader):
    kind = reader.kind()
    item = reader.take()
    if item in CONSTANTS:
        return item
    if kind not in ("word", "escaped"):
        raise NetlistError(f"connection {item!r} is not a single net")
    if reader.peek() == "[":
        reader.take()
        index = number(reader)
        reader.take("]")
        return (item, index)
    return (item, None)


# KIT CELLS

def cell_pins(text):
    """Pin order of every .subckt in a SPICE library."""
    cells, lines = {}, text.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        following = number + 1
        while following < len(lines) and lines[following].startswith("+"):
            fields += lines[following][1:].split()
            following += 1
        if len(fields) < 2:
            raise NetlistError(f".subckt without a name on line {number + 1}")
        cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError("no .subckt in the cell library")
    return cells


# CONVERSION

def bit_node(name, index):
    return name if index is None else f"{name}{index}"


def convert(netlist_text, rtl_text, cells_text, module="darsa_bist", source="the flow's netlist"):
    ports = rtl_ports(rtl_text, module)
    declared, instances, assigns = gate_netlist(netlist_text, module)
    cells = cell_pins(cells_text)

    # ports must agree with the RTL
    netlist_ports = {name: value for name, value in declared.items() if value[0] != "wire"}
    rtl_by_name = {name: (direction, bits) for name, direction, bits in ports}
    if netlist_ports != rtl_by_name:
        differing = sorted(name for name in set(rtl_by_name) | set(netlist_ports)
                           if rtl_by_name.get(name) != netlist_ports.get(name))
        raise NetlistError(f"ports differ from the RTL: {', '.join(differing)}")
    port_bits = [(name, index) for name, _, bits in ports for index in (bits or [None])]

    used = {"vdd", "vss"}

    def fresh(base):
        base = re.sub(r"\W", "_", base)
        candidate, count = base, 1
        while candidate.lower() in used:
            candidate, count = f"{base}_{count}", count + 1
        used.add(candidate.lower())
        return candidate

    for bit in port_bits:
        if bit_node(*bit).lower() in used:
            raise NetlistError(f"port node {bit_node(*bit)} is not unique in SPICE, which ignores case")
        used.add(bit_node(*bit).lower())

    def key(reference):
        if reference in CONSTANTS:
            return reference
        name, index = reference
        if name not in declared:
            raise NetlistError(f"net {name} is not declared")
        bits = declared[name][1]
        if (index is None) != (bits is None) or (index is not None and index not in bits):
            raise NetlistError(f"net {name}{'' if index is None else f'[{index}]'} does not match its declaration")
        return reference

    # assignments join nets
    parent = {}

    def root(item):
        while parent.get(item, item) != item:
            item = parent[item]
        return item

    for left, right in assigns:
        left, right = root(key(left)), root(key(right))
        if left != right:
            parent[left] = right

    fixed = {}
    for item, node in [(bit, bit_node(*bit)) for bit in port_bits] + list(CONSTANTS.items()):
        other = fixed.setdefault(root(item), node)
        if other != node:
            raise NetlistError(f"assignments join {other} and {node}")

    def node(reference):
        group = root(key(reference))
        if group not in fixed:
            name, index = group
            fixed[group] = fresh(name if index is None else f"{name}_{index}")
        return fixed[group]

    # instances
    lines = []
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {instance} is not in the cell library")
        unknown = sorted(set(pins) - set(cells[cell]))
        if unknown:
            raise NetlistError(f"{instance} connects {', '.join(unknown)}, which {cell} does not have")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is None:
                nodes.append(fresh(f"{instance}_{pin}_open"))
            else:
                nodes.append(node(pins[pin]))
        lines.append(wrap([fresh(f"X{instance}")] + nodes + [cell]))

    header = wrap([".subckt", module] + [bit_node(*bit) for bit in port_bits] + ["VDD", "VSS"])
    return "\n".join([f"* {module} on standard cells, from {source}", header] + lines + [f".ends {module}", ""])


def wrap(fields, width=100):
    lines, line = [], ""
    for field in fields:
        if line and len(line) + len(field) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {field}" if line else field
    return "\n".join(lines + [line])


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Gate netlist of the flow to a SPICE subcircuit on the kit's cells")
    parser.add_argument("netlist", type=Path, help="flat Verilog netlist, such as 6_final.v")
    parser.add_argument("--rtl", type=Path, default=Path("rtl/darsa_bist.sv"), help="RTL that gives the port order")
    parser.add_argument("--cells", type=Path, help="kit's SPICE cell library")
    parser.add_argument("--module", default="darsa_bist")
    parser.add_argument("-o", "--output", type=Path, default=Path("build/flow/darsa_bist.spice"))
    options = parser.parse_args(arguments)
    cells = options.cells
    if cells is None:
        if not os.environ.get("PDK_ROOT"):
            parser.error("PDK_ROOT is not set and --cells is not given")
        cells = Path(os.environ["PDK_ROOT"]) / DEFAULT_CELLS
    try:
        text = convert(options.netlist.read_text(), options.rtl.read_text(), cells.read_text(),
                       options.module, options.netlist.name)
    except (OSError, NetlistError) as error:
        print(f"to_spice: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
