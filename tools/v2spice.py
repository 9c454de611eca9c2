#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")
TIE_CELLS = {"0": ("sg13g2_tielo", "L_LO"), "1": ("sg13g2_tiehi", "L_HI")}
RESERVED = {"vdd", "vss", "0", "gnd"}  # ngspice also reads gnd as node 0
LINE_LIMIT = 100


class ConversionError(Exception):
    pass


# CELL LIBRARY

class Cell:
    def __init__(self, name, pins):
        self.name = name
        self.pins = pins
        self.devices = 0


def spice_lines(text):
    """Join continuation lines and drop comments, keeping the first line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("*"):
            continue
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ConversionError(f"line {number}: continuation with nothing to continue")
            joined[-1][1] += " " + line.lstrip()[1:]
        else:
            joined.append([number, line.strip()])
    return joined


def read_cells(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ConversionError(f"cannot read cell library {path}: {reason(error)}")
    cells = {}
    current = None
    for number, line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ConversionError(f"{path}:{number}: .subckt inside {current.name}")
            if len(words) < 2:
                raise ConversionError(f"{path}:{number}: .subckt without a name")
            pins = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                pins.append(word)
            current = Cell(words[1], pins)
            if current.name in cells:
                raise ConversionError(f"{path}:{number}: cell {current.name} defined twice")
            cells[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise ConversionError(f"{path}:{number}: .ends without .subckt")
            current = None
        elif current is not None and keyword[0] in "mx":
            current.devices += 1
    if current is not None:
        raise ConversionError(f"{path}: cell {current.name} has no .ends")
    if not cells:
        raise ConversionError(f"{path}: no .subckt found")
    return cells


def reason(error):
    if isinstance(error, UnicodeDecodeError):
        return "not a text file"
    return error.strerror or str(error)


# VERILOG TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ?_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{};:,.=])
""", re.S | re.X)


class Token:
    def __init__(self, kind, text, line):
        self.kind = kind
        self.text = text
        self.line = line


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise ConversionError(f"line {line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment", "attribute"):
            value = match.group()
            if kind == "escaped":
                kind = "name"
                value = value[1:]
            tokens.append(Token(kind, value, line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def constant_bits(text, line):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ?_]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    base = {"b": 2, "o": 8, "d": 10, "h": 16}[match.group(2).lower()]
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise ConversionError(f"line {line}: constant {text} holds x or z")
    try:
        value = int(digits, base)
    except ValueError:
        raise ConversionError(f"line {line}: constant {text} has digits outside its base")
    if value >> width:
        raise ConversionError(f"line {line}: constant {text} does not fit its width")
    return [("const", str((value >> index) & 1)) for index in reversed(range(width))]


# NETLIST PARSER

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return None
        return self.tokens[self.index]

    def line(self):
        token = self.peek()
        if token is None:
            return self.tokens[-1].line if self.tokens else 1
        return token.line

    def take(self, text=None, kind=None):
        token = self.peek()
        if token is None:
            wanted = text or kind or "more input"
            raise ConversionError(f"line {self.line()}: file ends where {wanted!r} is expected")
        if (text is not None and token.text != text) or (kind is not None and token.kind != kind):
            wanted = text or kind
            raise ConversionError(f"line {token.line}: expected {wanted!r}, found {token.text!r}")
        self.index += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.text == text and token.kind == "symbol":
            self.index += 1
            return True
        return False

    def parse(self):
        modules = []
        while self.peek() is not None:
            token = self.take(kind="name")
            if token.text != "module":
                raise ConversionError(f"line {token.line}: expected 'module', found {token.text!r}")
            modules.append(self.module())
        if not modules:
            raise ConversionError("no module found")
        if len(modules) > 1:
            names = ", ".join(module.name for module in modules)
            raise ConversionError(f"more than one module ({names}); flatten the design first")
        return modules[0]

    def module(self):
        module = Module(self.take(kind="name").text)
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    module.port_order.append(self.take(kind="name").text)
                    if self.accept(")"):
                        break
                    self.take(",")
        self.take(";")
        while True:
            token = self.take(kind="name")
            if token.text == "endmodule":
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(module, token)
            elif token.text == "assign":
                left = self.expression(module)
                self.take("=")
                right = self.expression(module)
                self.take(";")
                if len(left) != len(right):
                    raise ConversionError(
                        f"line {token.line}: assign of {len(right)} bits to {len(left)} bits")
                if any(bit[0] == "const" for bit in left):
                    raise ConversionError(f"line {token.line}: assign to a constant")
                module.assigns.append((token.line, left, right))
            elif token.text in VERILOG_KEYWORDS:
                raise ConversionError(f"line {token.line}: '{token.text}' is not supported in a gate netlist")
            else:
                self.instance(module, token)
        for port in module.port_order:
            if port not in module.directions:
                raise ConversionError(f"port {port} has no direction")
        for port in module.directions:
            if port not in module.port_order:
                raise ConversionError(f"{port} is declared as a port but missing from the port list")
        return module

    def declaration(self, module, keyword):
        bounds = None
        if self.accept("["):
            msb = int(self.take(kind="number").text)
            self.take(":")
            lsb = int(self.take(kind="number").text)
            self.take("]")
            bounds = (msb, lsb)
        while True:
            name = self.take(kind="name").text
            if name in module.ranges and module.ranges[name] != bounds:
                raise ConversionError(f"line {keyword.line}: {name} declared with two widths")
            module.ranges[name] = bounds
            if keyword.text != "wire":
                if name in module.directions:
                    raise ConversionError(f"line {keyword.line}: port {name} declared twice")
                module.directions[name] = keyword.text
            if self.accept(";"):
                return
            self.take(",")

    def expression(self, module):
        if self.accept("{"):
            bits = []
            while True:
                bits += self.primary(module)
                if self.accept("}"):
                    return bits
                self.take(",")
        return self.primary(module)

    def primary(self, module):
        token = self.peek()
        if token is not None and token.kind == "constant":
            self.index += 1
            return constant_bits(token.text, token.line)
        name = self.take(kind="name")
        if name.text not in module.ranges:
            raise ConversionError(f"line {name.line}: net {name.text} is not declared")
        bounds = module.ranges[name.text]
        if self.accept("["):
            first = int(self.take(kind="number").text)
            last = first
            if self.accept(":"):
                last = int(self.take(kind="number").text)
            self.take("]")
            if bounds is None:
                raise ConversionError(f"line {name.line}: bit select on scalar {name.text}")
            low, high = min(bounds), max(bounds)
            for index in (first, last):
                if not low <= index <= high:
                    raise ConversionError(f"line {name.line}: {name.text}[{index}] is out of range")
            step = 1 if last >= first else -1
            return [("net", f"{name.text}[{index}]") for index in range(first, last + step, step)]
        if bounds is None:
            return [("net", name.text)]
        msb, lsb = bounds
        step = 1 if lsb >= msb else -1
        return [("net", f"{name.text}[{index}]") for index in range(msb, lsb + step, step)]

    def instance(self, module, cell):
        name = self.take(kind="name")
        self.take("(")
        pins = {}
        if not self.accept(")"):
            while True:
                if not self.accept("."):
                    raise ConversionError(
                        f"line {self.line()}: instance {name.text} must connect its pins by name")
                pin = self.take(kind="name")
                self.take("(")
                if self.accept(")"):
                    raise ConversionError(f"line {pin.line}: pin {pin.text} of {name.text} is left open")
                bits = self.expression(module)
                self.take(")")
                if len(bits) != 1:
                    raise ConversionError(
                        f"line {pin.line}: pin {pin.text} of {name.text} connects {len(bits)} bits")
                if pin.text in pins:
                    raise ConversionError(f"line {pin.line}: pin {pin.text} of {name.text} connected twice")
                pins[pin.text] = bits[0]
                if self.accept(")"):
                    break
                self.take(",")
        self.take(";")
        module.instances.append((cell.line, cell.text, name.text, pins))


VERILOG_KEYWORDS = {
    "reg", "always", "initial", "assign", "module", "parameter", "localparam", "function",
    "task", "generate", "begin", "end", "if", "case", "supply0", "supply1", "tri", "wand",
    "wor", "integer", "genvar", "defparam", "specify", "primitive", "and", "or", "nand",
    "nor", "xor", "xnor", "not", "buf", "logic",
}


# NET NAMING

class Nets:
    """Union of nets joined by assigns, each class with one SPICE-safe name."""

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def safe_name(name):
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name or "_"


class Namer:
    def __init__(self):
        self.used = set(RESERVED)
        self.names = {}

    def name(self, key, wanted):
        if key in self.names:
            return self.names[key]
        candidate = safe_name(wanted)
        suffix = 1
        while candidate.lower() in self.used:
            candidate = f"{safe_name(wanted)}_{suffix}"
            suffix += 1
        self.used.add(candidate.lower())
        self.names[key] = candidate
        return candidate


# CONVERSION

def convert(netlist_text, cells, top=None):
    module = Parser(tokenize(netlist_text)).parse()
    if top is not None and module.name != top:
        raise ConversionError(f"module is {module.name}, expected {top}")
    for supply in SUPPLIES:
        if supply.lower() in (port.lower() for port in module.port_order):
            raise ConversionError(f"port {supply} clashes with the supply added to the subcircuit")

    port_bits = []
    for port in module.port_order:
        bounds = module.ranges[port]
        if bounds is None:
            port_bits.append(port)
        else:
            msb, lsb = bounds
            step = 1 if lsb >= msb else -1
            port_bits += [f"{port}[{index}]" for index in range(msb, lsb + step, step)]

    # JOIN ASSIGNED NETS
    nets = Nets()
    constants = {}
    for line, left, right in module.assigns:
        for target, source in zip(left, right):
            if source[0] == "const":
                constants.setdefault(target[1], []).append((line, source[1]))
            else:
                nets.join(target[1], source[1])

    tied = {}
    for net, values in constants.items():
        root = nets.find(net)
        for line, value in values:
            if tied.setdefault(root, value) != value:
                raise ConversionError(f"line {line}: net {net} is tied to both 0 and 1")

    ports_of = {}
    for bit in port_bits:
        root = nets.find(bit)
        if root in ports_of:
            raise ConversionError(
                f"ports {ports_of[root]} and {bit} are joined by an assign; "
                "buffer one of them in synthesis")
        ports_of[root] = bit
        if root in tied and module.directions[bit.split("[")[0]] != "output":
            raise ConversionError(f"input port {bit} is tied to a constant")

    namer = Namer()
    port_names = [namer.name(nets.find(bit), bit) for bit in port_bits]

    def net_name(bit):
        if bit[0] == "const":
            return SUPPLIES[0] if bit[1] == "1" else SUPPLIES[1]
        root = nets.find(bit[1])
        if root in tied and root not in ports_of:
            return SUPPLIES[0] if tied[root] == "1" else SUPPLIES[1]
        return namer.name(root, bit[1])

    # INSTANCES
    instance_namer = Namer()
    lines = []
    devices = 0
    used_cells = {}
    for line, cell_name, instance, pins in module.instances:
        cell = cells.get(cell_name)
        if cell is None:
            raise ConversionError(f"line {line}: cell {cell_name} of {instance} is not in the library")
        for pin in pins:
            if pin not in cell.pins or pin in SUPPLIES:
                raise ConversionError(f"line {line}: {cell_name} has no pin {pin} (instance {instance})")
        nodes = []
        for pin in cell.pins:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin not in pins:
                raise ConversionError(f"line {line}: pin {pin} of {instance} ({cell_name}) is missing")
            else:
                nodes.append(net_name(pins[pin]))
        label = "X" + instance_namer.name(instance, instance)
        lines.append(wrap([label] + nodes + [cell_name]))
        devices += cell.devices
        used_cells[cell_name] = used_cells.get(cell_name, 0) + 1

    # TIES ON PORTS
    for root, port in ports_of.items():
        if root in tied:
            cell_name, pin = TIE_CELLS[tied[root]]
            cell = cells.get(cell_name)
            if cell is None or pin not in cell.pins:
                raise ConversionError(f"port {port} is constant but the library has no {cell_name}")
            nodes = [net_name(("net", port)) if name == pin else name for name in cell.pins]
            label = "X" + instance_namer.name(("tie", port), f"tie_{port}")
            lines.append(wrap([label] + nodes + [cell_name]))
            devices += cell.devices
            used_cells[cell_name] = used_cells.get(cell_name, 0) + 1

    header = wrap([".subckt", module.name] + port_names + list(SUPPLIES))
    text = "\n".join([header] + lines + [f".ends {module.name}"]) + "\n"
    summary = {
        "module": module.name,
        "ports": port_names + list(SUPPLIES),
        "instances": sum(used_cells.values()),
        "devices": devices,
        "cells": used_cells,
    }
    return text, summary


def wrap(words):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > LINE_LIMIT:
            lines.append("+ " + word)
        else:
            lines[-1] += " " + word
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Convert a flat Yosys gate netlist into a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", help="gate-level Verilog from Yosys write_verilog")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE library of the standard cells (default: the kit's)")
    parser.add_argument("--top", help="module name the netlist must have")
    arguments = parser.parse_args(argv)

    try:
        cells_path = arguments.cells
        if cells_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise ConversionError("PDK_ROOT is not set and no --cells library was given")
            cells_path = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        cells = read_cells(cells_path)
        try:
            netlist_text = Path(arguments.netlist).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ConversionError(f"cannot read netlist {arguments.netlist}: {reason(error)}")
        if not netlist_text.strip():
            raise ConversionError(f"netlist {arguments.netlist} is empty")
        text, summary = convert(netlist_text, cells, arguments.top)
    except ConversionError as error:
        print(f"v2spice: error: {arguments.netlist}: {error}", file=sys.stderr)
        return 1

    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    print(f"{summary['module']}: {summary['instances']} cells, {summary['devices']} transistors")
    print("ports: " + " ".join(summary["ports"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
