"""Gate-level Verilog to a SPICE subcircuit built from the standard cell SPICE views."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field

SUPPLIES = ("VDD", "VSS")
RAIL_FOR_CONSTANT = {"1": "VDD", "0": "VSS"}

KEYWORDS_UNSUPPORTED = {
    "always", "always_comb", "always_ff", "always_latch", "initial", "generate", "function",
    "task", "parameter", "localparam", "defparam", "specify", "supply0", "supply1",
    "integer", "genvar", "interface", "package", "primitive", "module", "begin", "end",
}


class GatenetError(Exception):
    pass


# verilog tokens

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
    |(?P<escaped>\\\S+)
    |(?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
    |(?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    |(?P<symbol>[()\[\]{},;:.=#+\-*/])
    """,
    re.VERBOSE,
)


@dataclass
class Token:
    kind: str
    text: str
    line: int


def strip_comments(text):
    """Blank out comments and attributes but keep the line breaks for error messages."""

    def blank(match):
        return re.sub(r"[^\n]", " ", match.group(0))

    return re.sub(r"//[^\n]*|/\*.*?\*/|\(\*.*?\*\)", blank, text, flags=re.DOTALL)


def tokenize(text, filename):
    tokens = []
    position = 0
    line = 1
    text = strip_comments(text)
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            rest = text[position:].split("\n")[0][:20]
            raise GatenetError(f"{filename}:{line}: cannot read {rest!r}")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "escaped":
            tokens.append(Token(kind, value[1:], line))
        elif kind != "space":
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


# netlist model

@dataclass
class Net:
    name: str
    left: int | None = None
    right: int | None = None
    direction: str | None = None

    def indices(self):
        if self.left is None:
            return [None]
        step = -1 if self.left >= self.right else 1
        return list(range(self.left, self.right + step, step))


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str
    ports: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


class Parser:
    def __init__(self, tokens, filename):
        self.tokens = tokens
        self.position = 0
        self.filename = filename

    def error(self, message, token=None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        return GatenetError(f"{self.filename}:{line}: {message}")

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index] if index < len(self.tokens) else None

    def next(self):
        token = self.peek()
        if token is None:
            raise self.error("unexpected end of file")
        self.position += 1
        return token

    def accept(self, text):
        token = self.peek()
        if token is not None and token.text == text and token.kind in ("symbol", "name"):
            self.position += 1
            return True
        return False

    def expect(self, text):
        token = self.peek()
        if not self.accept(text):
            found = token.text if token else "end of file"
            raise self.error(f"expected '{text}' but found '{found}'", token)

    def name(self):
        token = self.next()
        if token.kind not in ("name", "escaped"):
            raise self.error(f"expected a name but found '{token.text}'", token)
        return token.text

    def integer(self):
        token = self.next()
        if token.kind != "number" or not token.text.isdigit():
            raise self.error(f"bus range or index '{token.text}' is not a plain integer", token)
        return int(token.text)

    def modules(self):
        modules = {}
        while self.peek() is not None:
            token = self.next()
            if token.text != "module":
                raise self.error(f"expected 'module' but found '{token.text}'", token)
            module = self.module()
            modules[module.name] = module
        return modules

    def module(self):
        module = Module(self.name())
        if self.accept("#"):
            raise self.error(f"module {module.name} has parameters")
        if self.accept("("):
            if not self.accept(")"):
                self.header_ports(module)
        self.expect(";")
        while not self.accept("endmodule"):
            self.item(module)
        for port in module.ports:
            if module.nets.get(port) is None or module.nets[port].direction is None:
                raise self.error(f"port {port} of module {module.name} has no direction")
        return module

    def header_ports(self, module):
        direction = None
        while True:
            token = self.peek()
            if token is not None and token.text in ("input", "output", "inout"):
                self.next()
                direction = token.text
                self.accept("wire") or self.accept("logic") or self.accept("reg")
                self.accept("signed")
                left, right = self.range()
                name = self.name()
                self.declare(module, name, left, right, direction)
            elif direction is not None:
                # a further name in an ANSI list shares the previous declaration
                name = self.name()
                previous = module.nets[module.ports[-1]]
                self.declare(module, name, previous.left, previous.right, direction)
            else:
                name = self.name()
            module.ports.append(name)
            if self.accept(")"):
                return
            self.expect(",")

    def range(self):
        if not self.accept("["):
            return None, None
        left = self.integer()
        self.expect(":")
        right = self.integer()
        self.expect("]")
        return left, right

    def declare(self, module, name, left, right, direction):
        net = module.nets.get(name)
        if net is None:
            module.nets[name] = Net(name, left, right, direction)
            return
        if (net.left, net.right) != (left, right):
            raise self.error(f"{name} is declared with two different ranges")
        net.direction = net.direction or direction

    def item(self, module):
        token = self.next()
        keyword = token.text
        if token.kind == "escaped":
            self.instance(module, keyword, token)
            return
        if token.kind != "name":
            raise self.error(f"unexpected '{keyword}'", token)
        if keyword in ("input", "output", "inout", "wire", "reg", "logic", "tri"):
            direction = keyword if keyword in ("input", "output", "inout") else None
            self.accept("wire") or self.accept("logic") or self.accept("reg")
            self.accept("signed")
            left, right = self.range()
            while True:
                name = self.name()
                if self.peek() is not None and self.peek().text in ("[", "="):
                    raise self.error(f"unsupported declaration of {name}")
                self.declare(module, name, left, right, direction)
                if self.accept(";"):
                    return
                self.expect(",")
        if keyword == "assign":
            while True:
                target = self.expression()
                self.expect("=")
                source = self.expression()
                module.assigns.append((target, source, token.line))
                if self.accept(";"):
                    return
                self.expect(",")
        if keyword in KEYWORDS_UNSUPPORTED:
            raise self.error(f"'{keyword}' has no place in a gate netlist", token)
        self.instance(module, keyword, token)

    def instance(self, module, cell, token):
        if self.accept("#"):
            raise self.error(f"instance of {cell} has parameters", token)
        while True:
            name = self.name()
            if self.peek() is not None and self.peek().text == "[":
                raise self.error(f"instance array {name} is not supported")
            self.expect("(")
            pins = {}
            if not self.accept(")"):
                while True:
                    if not self.accept("."):
                        raise self.error(f"instance {name} connects by position, not by pin name")
                    pin = self.name()
                    self.expect("(")
                    pins[pin] = None if self.accept(")") else self.expression()
                    if pins[pin] is not None:
                        self.expect(")")
                    if self.accept(")"):
                        break
                    self.expect(",")
            module.instances.append(Instance(cell, name, pins, token.line))
            if self.accept(";"):
                return
            self.expect(",")

    def expression(self):
        """Return the bits of an expression, leftmost (most significant) first."""
        token = self.next()
        if token.text == "{":
            following = self.peek(1)
            if self.peek().kind == "number" and following is not None and following.text == "{":
                count = self.integer()
                self.expect("{")
                bits = self.concatenation()
                self.expect("}")
                return bits * count
            return self.concatenation()
        if token.kind == "number":
            return constant_bits(token.text, lambda message: self.error(message, token))
        if token.kind not in ("name", "escaped"):
            raise self.error(f"unexpected '{token.text}' in a connection", token)
        if not self.accept("["):
            return [("net", token.text, "all")]
        left = self.integer()
        right = self.integer() if self.accept(":") else left
        self.expect("]")
        step = -1 if left >= right else 1
        return [("net", token.text, index) for index in range(left, right + step, step)]

    def concatenation(self):
        bits = []
        while True:
            bits += self.expression()
            if self.accept("}"):
                return bits
            self.expect(",")


def constant_bits(text, error):
    if "'" not in text:
        width, base, digits = 32, "d", text
    else:
        size, rest = text.split("'")
        rest = rest.lstrip("sS")
        width = int(size) if size else 32
        base, digits = rest[0].lower(), rest[1:].replace("_", "").lower()
    bits_per_digit = {"b": 1, "o": 3, "h": 4}
    if base == "d":
        if not digits.isdigit():
            raise error(f"constant {text} is not a number")
        value = bin(int(digits))[2:]
    else:
        value = ""
        for digit in digits:
            if digit in "xz?":
                value += ("z" if digit == "?" else digit) * bits_per_digit[base]
            else:
                value += bin(int(digit, 16 if base == "h" else 8 if base == "o" else 2))[2:].zfill(
                    bits_per_digit[base])
    fill = value[0] if value and value[0] in "xz" else "0"
    value = value[-width:].rjust(width, fill)
    return [("const", bit) for bit in value]


# cell library

@dataclass
class Cell:
    name: str
    pins: list
    text: list
    statements: list
    children: list


def read_cells(path):
    if not os.path.isfile(path):
        raise GatenetError(f"cell library {path} does not exist")
    with open(path) as handle:
        raw = handle.read().splitlines()

    # statements with their continuation lines, keeping the source lines for the copy
    statements = []
    for line in raw:
        if line.startswith("+") and statements:
            statements[-1][0] += " " + line[1:]
            statements[-1][1].append(line)
        else:
            statements.append([line, [line]])

    cells = {}
    current = None
    for statement, lines in statements:
        words = statement.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise GatenetError(f"{path}: nested .subckt {words[1]} inside {current.name}")
            if len(words) < 2:
                raise GatenetError(f"{path}: .subckt without a name")
            pins = [word for word in words[2:] if "=" not in word]
            current = Cell(words[1], pins, list(lines), [statement], [])
        elif current is not None:
            current.text += lines
            current.statements.append(statement)
            if keyword == ".ends":
                cells[current.name.lower()] = current
                current = None
            elif keyword.startswith("x"):
                targets = [word for word in words[1:] if "=" not in word]
                if targets:
                    current.children.append(targets[-1].lower())
    if current is not None:
        raise GatenetError(f"{path}: .subckt {current.name} has no .ends")
    return cells


# net naming

class Nets:
    """Union of bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self):
        groups = {}
        for bit in list(self.parent):
            groups.setdefault(self.find(bit), []).append(bit)
        return groups


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def spice_name(name):
    cleaned = clean(name)
    if not cleaned or not cleaned[0].isalpha():
        cleaned = "n" + cleaned
    return cleaned


class Names:
    """SPICE names, unique without regard to case."""

    def __init__(self, reserved):
        self.taken = {name.upper() for name in reserved}

    def unique(self, base):
        name = base
        suffix = 1
        while name.upper() in self.taken:
            name = f"{base}_{suffix}"
            suffix += 1
        self.taken.add(name.upper())
        return name


def bit_label(bit):
    _, name, index = bit
    return name if index is None else f"{name}[{index}]"


def resolve_bits(module, bits, where):
    resolved = []
    for bit in bits:
        if bit[0] == "const":
            if bit[1] not in "01":
                raise GatenetError(f"{where}: undefined constant bit {bit[1]}")
            resolved.append(bit)
            continue
        _, name, index = bit
        net = module.nets.get(name)
        if net is None:
            if index not in ("all", None):
                raise GatenetError(f"{where}: {name}[{index}] selects from an undeclared net")
            # implicit net
            net = module.nets[name] = Net(name)
        if index == "all":
            resolved += [("net", name, each) for each in net.indices()]
        elif net.left is None:
            raise GatenetError(f"{where}: {name}[{index}] selects from {name}, which is no bus")
        elif index not in net.indices():
            raise GatenetError(f"{where}: {name}[{index}] is outside the declared range of {name}")
        else:
            resolved.append(("net", name, index))
    return resolved


def netlist(module, cells, source):
    nets = Nets()

    # port bits in header order, lowest index first
    port_bits = []
    for port in module.ports:
        net = module.nets[port]
        for index in sorted(net.indices(), key=lambda each: -1 if each is None else each):
            port_bits.append(("net", port, index))
    port_names = {}
    for bit in port_bits:
        _, name, index = bit
        label = spice_name(name if index is None else f"{name}{index}")
        taken = {each.upper() for each in port_names.values()}
        if label.upper() in SUPPLIES or label.upper() in taken:
            raise GatenetError(f"{source}: port bit {bit_label(bit)} gives the SPICE port name "
                               f"{label} twice")
        port_names[bit] = label
        nets.find(bit)

    # assigns
    for target, value, line in module.assigns:
        where = f"{source}:{line}"
        target = resolve_bits(module, target, where)
        value = resolve_bits(module, value, where)
        if len(target) != len(value):
            raise GatenetError(f"{where}: assign of {len(value)} bits to {len(target)} bits")
        for left, right in zip(target, value):
            if left[0] == "const":
                raise GatenetError(f"{where}: assign to a constant")
            nets.join(left, right)

    # instance pins
    rows = []
    for instance in module.instances:
        where = f"{source}:{instance.line}"
        cell = cells.get(instance.cell.lower())
        if cell is None:
            raise GatenetError(f"{where}: cell {instance.cell} of instance {instance.name} "
                               "is not in the cell library")
        cell_pins = {pin.upper(): pin for pin in cell.pins}
        for pin in instance.pins:
            if pin.upper() not in cell_pins:
                raise GatenetError(f"{where}: pin {pin} of instance {instance.name} is not a port "
                                   f"of the SPICE subcircuit {cell.name}")
        connections = {pin.upper(): bits for pin, bits in instance.pins.items()}
        row = []
        for pin in cell.pins:
            if pin.upper() in connections:
                bits = connections[pin.upper()]
                if bits is None:
                    row.append(("open", pin))
                    continue
                bits = resolve_bits(module, bits, where)
                if len(bits) != 1:
                    raise GatenetError(f"{where}: pin {pin} of instance {instance.name} is "
                                       f"connected to {len(bits)} bits")
                nets.find(bits[0])
                row.append(bits[0])
            elif pin.upper() in SUPPLIES:
                row.append(("rail", pin.upper()))
            else:
                raise GatenetError(f"{where}: pin {pin} of instance {instance.name} "
                                   f"({cell.name}) is not connected")
        rows.append((instance, cell, row))

    # one SPICE name for each group of joined bits
    names = {}
    registry = Names(list(port_names.values()) + list(SUPPLIES))
    for bits in nets.groups().values():
        constants = {bit[1] for bit in bits if bit[0] == "const"}
        ports = [bit for bit in bits if bit in port_names]
        labels = ", ".join(sorted(bit_label(bit) for bit in ports))
        if len(constants) > 1:
            raise GatenetError(f"{source}: a net is tied to both 0 and 1")
        if len(ports) > 1:
            raise GatenetError(f"{source}: ports {labels} are one net (each port needs a "
                               "driving cell of its own)")
        if constants and ports:
            raise GatenetError(f"{source}: port {labels} is a constant "
                               "(map constants to tie cells)")
        if constants:
            name = RAIL_FOR_CONSTANT[constants.pop()]
        elif ports:
            name = port_names[ports[0]]
        else:
            # prefer a name from the source over a generated one
            bit = min(bits, key=lambda each: (re.fullmatch(r"_\d+_", each[1]) is not None,
                                             bit_label(each)))
            name = registry.unique(spice_name(bit[1] if bit[2] is None else f"{bit[1]}_{bit[2]}"))
        for bit in bits:
            names[bit] = name

    # subcircuit text
    output = [f"* {module.name} gate netlist from {os.path.basename(source)}"]
    ports = [port_names[bit] for bit in port_bits] + list(SUPPLIES)
    output += wrap(f".subckt {module.name}", ports)
    instance_names = Names([])
    for instance, cell, row in rows:
        connections = []
        for bit in row:
            if bit[0] == "rail":
                connections.append(bit[1])
            elif bit[0] == "open":
                connections.append(registry.unique(spice_name(f"{instance.name}_{bit[1]}")))
            else:
                connections.append(names[bit])
        name = instance_names.unique("X" + clean(instance.name))
        output += wrap(name, connections + [cell.name])
    output.append(f".ends {module.name}")

    # kit cells in use, with anything they instantiate
    pending = sorted({cell.name.lower() for _, cell, _ in rows})
    included = []
    while pending:
        key = pending.pop(0)
        if key not in included:
            included.append(key)
            pending += [child for child in cells[key].children if child in cells]
    output.append("")
    for key in included:
        output += cells[key].text
        output.append("")

    transistors = sum(device_count(cells, cell.name.lower()) for _, cell, _ in rows)
    return "\n".join(output), len(rows), transistors


def device_count(cells, key, depth=0):
    """Count MOSFETs, taking an X line whose target is no library cell as a device."""
    if depth > 50:
        raise GatenetError(f"cell {key} instantiates itself")
    count = 0
    for statement in cells[key].statements:
        words = statement.split()
        if not words or words[0][0] not in "MmXx":
            continue
        if words[0][0] in "Mm":
            count += 1
            continue
        target = [word for word in words[1:] if "=" not in word][-1].lower()
        count += device_count(cells, target, depth + 1) if target in cells else 1
    return count


def wrap(head, words, width=100):
    lines = [head]
    for word in words:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def convert(verilog, cells_path, top=None):
    if not os.path.isfile(verilog):
        raise GatenetError(f"netlist {verilog} does not exist")
    with open(verilog) as handle:
        text = handle.read()
    modules = Parser(tokenize(text, verilog), verilog).modules()
    if not modules:
        raise GatenetError(f"{verilog}: no module found")
    if top is None:
        if len(modules) != 1:
            raise GatenetError(f"{verilog}: several modules, name one with --top")
        top = next(iter(modules))
    if top not in modules:
        raise GatenetError(f"{verilog}: no module {top}")
    cells = read_cells(cells_path)
    for name in modules:
        if name != top and name.lower() in cells:
            raise GatenetError(f"{verilog}: module {name} has the name of a library cell")
    return netlist(modules[top], cells, verilog)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m enkfive.gatenet", description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog written by yosys")
    parser.add_argument("--top", help="module to convert")
    parser.add_argument("--cells", required=True, help="standard cell SPICE library")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    arguments = parser.parse_args(argv)
    try:
        text, instances, transistors = convert(arguments.netlist, arguments.cells, arguments.top)
    except GatenetError as error:
        print(f"gatenet: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"gatenet: error: {error}", file=sys.stderr)
        return 1
    directory = os.path.dirname(arguments.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write(text + "\n")
    print(f"gatenet: {arguments.output}: {instances} cells, {transistors} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
