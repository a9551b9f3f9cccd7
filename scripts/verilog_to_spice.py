#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# verilog_to_spice.py: mapped Verilog netlist to a SPICE subcircuit
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

SCRIPT_NAME = f"{Path(__file__).parent.name}/{Path(__file__).name}"

SPICE_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
VERILOG_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

CELL_POWER = "VDD"
CELL_GROUND = "VSS"
TIE_CELLS = {"1": ("sg13g2_tiehi", "L_HI", "tie_hi"), "0": ("sg13g2_tielo", "L_LO", "tie_lo")}
RESERVED_NODES = {"0", "gnd"}

# Bit keys of constants and open pins hold a space, which no Verilog name can.
CONSTANT = " constant"
OPEN = " open"


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit libraries
# ------------------------------------------------------------------------------

def read_spice_cells(path):
    """Pin order and transistor count of every subcircuit in a SPICE library."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    current = None
    device = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b", re.IGNORECASE)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            pins = [word for word in words[2:] if "=" not in word]
            current = words[1]
            cells[current] = {"pins": pins, "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "mx" and device.search(line):
            cells[current]["transistors"] += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuits found")
    return cells


def read_verilog_directions(path):
    """Direction of every pin of every module in the kit's Verilog models."""
    text = strip_comments(Path(path).read_text())
    directions = {}
    for match in re.finditer(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S):
        name, body = match.group(1), match.group(3)
        pins = {}
        for declaration in re.finditer(r"\b(input|output|inout)\b([^;]*);", body):
            for pin in re.split(r"\s*,\s*", declaration.group(2).strip()):
                pin = re.sub(r"\[[^\]]*\]", "", pin).strip()
                if pin:
                    pins[pin] = declaration.group(1)
        directions[name] = pins
    return directions


def strip_comments(text):
    return re.sub(r"/\*.*?\*/|//[^\n]*", lambda m: re.sub(r"[^\n]", " ", m.group(0)), text, flags=re.S)


# ------------------------------------------------------------------------------
# Verilog tokens
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*\s*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=#])
""", re.X | re.S)


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line

    def __repr__(self):
        return f"'{self.text}'"


def tokenize(text, source):
    tokens = []
    position, line = 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: cannot parse near '{text[position:position + 20].strip()}'")
        kind, value = match.lastgroup, match.group(0)
        if kind == "escaped":
            value = value[1:]
        if kind not in ("space", "newline", "comment", "attribute"):
            tokens.append(Token(kind, value, line))
        line += match.group(0).count("\n")
        position = match.end()
    return tokens


# ------------------------------------------------------------------------------
# Structural Verilog parser
# ------------------------------------------------------------------------------

class Module:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


class Parser:
    def __init__(self, tokens, source):
        self.tokens, self.source, self.index = tokens, source, 0

    def error(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        return NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def next(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        self.index += 1
        return token

    def expect(self, text):
        token = self.next()
        if token.text != text or token.kind == "escaped":
            raise self.error(f"expected '{text}', found '{token.text}'", token)
        return token

    def accept(self, text):
        token = self.peek()
        if token and token.text == text and token.kind != "escaped":
            self.index += 1
            return True
        return False

    def identifier(self):
        token = self.next()
        if token.kind not in ("name", "escaped"):
            raise self.error(f"expected a name, found '{token.text}'", token)
        return token.text

    def integer(self):
        token = self.next()
        if token.kind != "number":
            raise self.error(f"expected a number, found '{token.text}'", token)
        return int(token.text)

    # Modules and statements

    def modules(self):
        modules = {}
        while self.peek():
            token = self.next()
            if token.text != "module" or token.kind != "name":
                raise self.error(f"expected 'module', found '{token.text}'", token)
            module = self.module()
            if module.name in modules:
                raise self.error(f"module '{module.name}' defined twice", token)
            modules[module.name] = module
        return modules

    def module(self):
        module = Module(self.identifier())
        if self.accept("("):
            if not self.accept(")"):
                while True:
                    module.ports.append(self.identifier())
                    if self.accept(")"):
                        break
                    self.expect(",")
        self.expect(";")

        while True:
            token = self.peek()
            if token is None:
                raise self.error("missing 'endmodule'")
            if token.kind == "name" and token.text == "endmodule":
                self.next()
                break
            if token.kind == "name" and token.text in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif token.kind == "name" and token.text == "assign":
                self.next()
                left = self.expression()
                self.expect("=")
                right = self.expression()
                self.expect(";")
                module.assigns.append((left, right, token.line))
            elif token.kind == "escaped" or (token.kind == "name" and token.text not in VERILOG_KEYWORDS):
                self.instance(module)
            else:
                raise self.error(f"unsupported statement '{token.text}'", token)

        for port in module.ports:
            if port not in module.directions:
                raise self.error(f"port '{port}' of module '{module.name}' has no direction")
        return module

    def declaration(self, module):
        keyword = self.next()
        bits = self.range() if self.peek() and self.peek().text == "[" else None
        while True:
            name_token = self.peek()
            name = self.identifier()
            if self.peek() and self.peek().text in ("=", "["):
                raise self.error(f"unsupported declaration of '{name}'")
            if name in module.ranges and module.ranges[name] != bits:
                raise self.error(f"'{name}' declared with two ranges", name_token)
            module.ranges[name] = bits
            if keyword.text != "wire":
                if keyword.text == "inout":
                    raise self.error(f"inout port '{name}' is not supported", name_token)
                if module.directions.get(name, keyword.text) != keyword.text:
                    raise self.error(f"port '{name}' declared with two directions", name_token)
                if name not in module.ports:
                    raise self.error(f"'{name}' is not in the port list of '{module.name}'", name_token)
                module.directions[name] = keyword.text
            if self.accept(";"):
                return
            self.expect(",")

    def range(self):
        self.expect("[")
        left = self.integer()
        self.expect(":")
        right = self.integer()
        self.expect("]")
        return (left, right)

    def instance(self, module):
        cell_token = self.next()
        if self.peek() and self.peek().text == "#":
            raise self.error(f"parameters on instance of '{cell_token.text}' are not supported")
        name = self.identifier()
        if self.peek() and self.peek().text == "[":
            raise self.error(f"instance array '{name}' is not supported")
        self.expect("(")
        pins = {}
        if not self.accept(")"):
            while True:
                token = self.peek()
                if not self.accept("."):
                    raise self.error(f"instance '{name}' must connect pins by name", token)
                pin = self.identifier()
                if pin in pins:
                    raise self.error(f"pin '{pin}' of '{name}' connected twice", token)
                self.expect("(")
                pins[pin] = None if self.accept(")") else self.expression()
                if pins[pin] is not None:
                    self.expect(")")
                if self.accept(")"):
                    break
                self.expect(",")
        self.expect(";")
        module.instances.append({"cell": cell_token.text, "name": name, "pins": pins, "line": cell_token.line})

    # Expressions, kept as trees until the declarations are complete

    def expression(self):
        token = self.next()
        if token.kind in ("name", "escaped"):
            if self.accept("["):
                high = self.integer()
                low = self.integer() if self.accept(":") else high
                self.expect("]")
                return ("select", token.text, high, low, token.line)
            return ("net", token.text, token.line)
        if token.kind == "constant":
            return ("constant", token.text, token.line)
        if token.text == "{" and token.kind == "symbol":
            if self.peek() and self.peek().kind == "number":
                count = self.integer()
                self.expect("{")
                inner = self.expression()
                self.expect("}")
                self.expect("}")
                return ("repeat", count, inner, token.line)
            parts = [self.expression()]
            while self.accept(","):
                parts.append(self.expression())
            self.expect("}")
            return ("concat", parts, token.line)
        raise self.error(f"unsupported expression '{token.text}'", token)


VERILOG_KEYWORDS = {
    "always", "always_comb", "always_ff", "always_latch", "initial", "reg", "logic", "integer",
    "parameter", "localparam", "function", "task", "generate", "specify", "supply0", "supply1",
    "tri", "wand", "wor", "defparam", "primitive", "begin", "end", "if", "case", "for", "module",
}


# ------------------------------------------------------------------------------
# Bit expansion
# ------------------------------------------------------------------------------

def range_indices(bits):
    left, right = bits
    step = -1 if left >= right else 1
    return list(range(left, right + step, step))


def constant_bits(text, source, line):
    match = re.fullmatch(r"(\d*)\s*'[sS]?([bBoOdDhH])\s*([0-9a-fA-FxXzZ_?]+)", text)
    width = int(match.group(1)) if match.group(1) else 32
    base = match.group(2).lower()
    digits = match.group(3).replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise NetlistError(f"{source}:{line}: unknown or floating constant '{text}'")
    value = int(digits, {"b": 2, "o": 8, "d": 10, "h": 16}[base])
    if value >= 1 << width:
        raise NetlistError(f"{source}:{line}: constant '{text}' does not fit its width")
    return [(CONSTANT, str((value >> bit) & 1)) for bit in range(width - 1, -1, -1)]


def expand(expression, module, source):
    """Bits of an expression, most significant first."""
    kind = expression[0]
    if kind == "constant":
        return constant_bits(expression[1], source, expression[2])
    if kind == "repeat":
        return expand(expression[2], module, source) * expression[1]
    if kind == "concat":
        return [bit for part in expression[1] for bit in expand(part, module, source)]

    name, line = expression[1], expression[-1]
    if name not in module.ranges:
        raise NetlistError(f"{source}:{line}: undeclared net '{name}'")
    bits = module.ranges[name]
    if kind == "net":
        return [(name, None)] if bits is None else [(name, index) for index in range_indices(bits)]

    high, low = expression[2], expression[3]
    if bits is None:
        raise NetlistError(f"{source}:{line}: '{name}' is not a bus")
    indices = range_indices(bits)
    if high not in indices or low not in indices:
        raise NetlistError(f"{source}:{line}: '{name}[{high}]' or '{name}[{low}]' out of range")
    selected = range_indices((high, low))
    if len(selected) > 1 and (selected[1] - selected[0]) != (indices[1] - indices[0]):
        raise NetlistError(f"{source}:{line}: part select of '{name}' reverses its range")
    return [(name, index) for index in selected]


# ------------------------------------------------------------------------------
# Net merging and naming
# ------------------------------------------------------------------------------

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first != second:
            self.parent[second] = first

    def classes(self):
        groups = {}
        for bit in self.parent:
            groups.setdefault(self.find(bit), []).append(bit)
        return groups


def legal_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text)
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def bit_name(bit, is_port):
    name, index = bit
    if index is None:
        return name
    return f"{name}{index}" if is_port else f"{name}_{index}"


class Namer:
    """Hands out names that stay unique once SPICE folds them to lower case."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved} | RESERVED_NODES

    def claim(self, wanted):
        name, suffix = wanted, 1
        while name.lower() in self.taken:
            name = f"{wanted}_{suffix}"
            suffix += 1
        self.taken.add(name.lower())
        return name


def preference(bit):
    name, index = bit
    generated = name.startswith(("_", "$")) or "$" in name
    return (generated, index is not None, len(name), name, str(index))


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def convert(verilog_path, spice_path, verilog_library, output_name, top=None, power="VDDP", ground="VSS"):
    source = str(verilog_path)
    cells = read_spice_cells(spice_path)
    directions = read_verilog_directions(verilog_library)
    modules = Parser(tokenize(Path(verilog_path).read_text(), source), source).modules()

    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{source}: {len(modules)} modules, name the top one with --top")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"{source}: no module '{top}'")
    module = modules[top]

    # Subcircuit ports
    port_bits = []
    for port in module.ports:
        bits = module.ranges[port]
        indices = [None] if bits is None else sorted(range_indices(bits))
        port_bits.extend((port, index) for index in indices)
    port_names = [bit_name(bit, True) for bit in port_bits]
    supplies = [power, ground]
    if len({name.lower() for name in port_names + supplies}) != len(port_names) + len(supplies):
        raise NetlistError(f"{source}: port names collide once flattened: {' '.join(port_names)}")

    nets = Nets()
    drivers, loads = {}, {}

    def attach(table, bit, owner):
        table.setdefault(bit, []).append(owner)

    for bit in port_bits:
        nets.find(bit)
        direction = module.directions[bit[0]]
        attach(drivers if direction == "input" else loads, bit, f"port {bit_name(bit, True)}")

    # Assigns merge nets
    for left, right, line in module.assigns:
        left_bits = expand(left, module, source)
        right_bits = expand(right, module, source)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{source}:{line}: assign joins {len(left_bits)} bits to {len(right_bits)}")
        for target, value in zip(left_bits, right_bits):
            if target[0] == CONSTANT:
                raise NetlistError(f"{source}:{line}: assign to a constant")
            nets.join(target, value)

    # Kit cell instances
    instances = []
    for instance in module.instances:
        cell, name, line = instance["cell"], instance["name"], instance["line"]
        where = f"{source}:{line}: instance '{name}'"
        if cell not in cells:
            raise NetlistError(f"{where}: unknown cell '{cell}'")
        if cell not in directions:
            raise NetlistError(f"{where}: cell '{cell}' has no Verilog model for its pin directions")
        spice_pins = cells[cell]["pins"]
        for pin in instance["pins"]:
            if pin not in spice_pins or pin in (CELL_POWER, CELL_GROUND):
                raise NetlistError(f"{where}: cell '{cell}' has no signal pin '{pin}'")

        nodes = []
        for pin in spice_pins:
            if pin == CELL_POWER:
                nodes.append(("supply", power))
                continue
            if pin == CELL_GROUND:
                nodes.append(("supply", ground))
                continue
            direction = directions[cell].get(pin)
            if direction not in ("input", "output"):
                raise NetlistError(f"{where}: pin '{pin}' of '{cell}' has no direction in the Verilog model")
            expression = instance["pins"].get(pin)
            if expression is None:
                if direction == "input":
                    raise NetlistError(f"{where}: input pin '{pin}' is not connected")
                bit = (OPEN, f"{name}_{pin}")
            else:
                bits = expand(expression, module, source)
                if len(bits) != 1:
                    raise NetlistError(f"{where}: pin '{pin}' connected to {len(bits)} bits")
                bit = bits[0]
            nets.find(bit)
            owner = f"{cell} {name}.{pin}"
            if direction == "output":
                if bit[0] == CONSTANT:
                    raise NetlistError(f"{where}: output pin '{pin}' drives a constant")
                attach(drivers, bit, owner)
            else:
                attach(loads, bit, owner)
            nodes.append(("net", bit))
        instances.append((name, cell, nodes))

    # Classes, their drivers and their names
    classes = nets.classes()
    namer = Namer(port_names + supplies)
    class_names, ties = {}, {}
    for root, members in sorted(classes.items(), key=lambda item: min(map(preference, item[1]))):
        ports_here = [bit for bit in members if bit in port_bits]
        constants = {bit[1] for bit in members if bit[0] == CONSTANT}
        driven_by = [owner for bit in members for owner in drivers.get(bit, [])]
        driven_by += [f"constant {value}" for value in sorted(constants)]
        loaded_by = [owner for bit in members for owner in loads.get(bit, [])]
        named = [bit for bit in members if bit[0] not in (CONSTANT, OPEN)]
        label = bit_name(min(named or members, key=preference), bool(ports_here))
        if len(ports_here) > 1:
            names = ", ".join(bit_name(bit, True) for bit in ports_here)
            raise NetlistError(f"{source}: ports {names} are one net, which a subcircuit cannot express")
        if len(set(driven_by)) > 1:
            raise NetlistError(f"{source}: net '{label}' has several drivers: {', '.join(sorted(set(driven_by)))}")
        if loaded_by and not driven_by:
            raise NetlistError(f"{source}: net '{label}' is not driven (loads: {', '.join(loaded_by)})")
        if ports_here:
            class_names[root] = bit_name(ports_here[0], True)
        elif constants:
            class_names[root] = None
        else:
            wanted = legal_name(bit_name(min(named, key=preference), False)) if named else \
                legal_name(f"open_{min(members)[1]}")
            class_names[root] = namer.claim(wanted)
        if constants:
            ties[root] = constants.pop()

    for root, value in sorted(ties.items(), key=lambda item: item[1], reverse=True):
        cell, pin, net = TIE_CELLS[value]
        if cell not in cells or cells[cell]["pins"] != [pin, CELL_POWER, CELL_GROUND]:
            raise NetlistError(f"{spice_path}: tie cell '{cell}' with pins {pin} {CELL_POWER} {CELL_GROUND} not found")
        if class_names[root] is None:
            class_names[root] = namer.claim(net)

    # SPICE text
    instance_namer = Namer([])
    body = []
    for name, cell, nodes in instances:
        words = [value if kind == "supply" else class_names[nets.find(value)] for kind, value in nodes]
        body.append(f"{instance_namer.claim('X' + legal_name(name))} {' '.join(words)} {cell}")
    for root, value in sorted(ties.items(), key=lambda item: (item[1], class_names[item[0]])):
        cell = TIE_CELLS[value][0]
        body.append(f"{instance_namer.claim('Xtie_' + class_names[root])} {class_names[root]} {power} {ground} {cell}")

    cell_names = [cell for _, cell, _ in instances] + [TIE_CELLS[value][0] for value in ties.values()]
    transistors = sum(cells[cell]["transistors"] for cell in cell_names)
    rule = "* " + "-" * 78
    text = [
        rule,
        f"* {output_name}: generated by {SCRIPT_NAME}, do not edit",
        rule,
        f"* Source {Path(verilog_path).name}, {len(cell_names)} kit cells, {transistors} transistors.",
        "",
        f".subckt {top} {' '.join(port_names + supplies)}",
        *body,
        f".ends {top}",
    ]
    return "\n".join(text) + "\n", len(cell_names), transistors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Convert a mapped Verilog netlist to a SPICE subcircuit.")
    parser.add_argument("verilog", help="structural Verilog from Yosys")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the only one)")
    parser.add_argument("--cells", help="kit SPICE library (default: from $PDK_ROOT)")
    parser.add_argument("--models", help="kit Verilog models for pin directions (default: from $PDK_ROOT)")
    parser.add_argument("--power", default="VDDP", help="supply node of the cells")
    parser.add_argument("--ground", default="VSS", help="ground node of the cells")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if (args.cells is None or args.models is None) and not pdk_root:
        parser.error("PDK_ROOT is not set; give --cells and --models")
    cells = args.cells or os.path.join(pdk_root, SPICE_LIBRARY)
    models = args.models or os.path.join(pdk_root, VERILOG_LIBRARY)

    try:
        text, cell_count, transistors = convert(args.verilog, cells, models, Path(args.spice).name, args.top,
                                             args.power, args.ground)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: error: {error}", file=sys.stderr)
        return 1
    Path(args.spice).write_text(text)
    print(f"{args.spice}: {cell_count} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
