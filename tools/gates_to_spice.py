"""Turn a Yosys gate netlist on the kit's standard cells into an ngspice subcircuit."""

import argparse
import os
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "VDDD", "VSS": "VSSD"}
BUFFER = ("sg13g2_buf_1", "A", "X")


class NetlistError(Exception):
    """Raised for anything in the netlist or the cell views that can't be turned into SPICE."""


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return Path(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", *parts)


# Cell views

def read_cell_pins(path):
    """Return {cell: [pin, ...]} in the order of the .subckt lines."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such cell SPICE file")
    cells = {}
    lines = path.read_text().splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() != ".subckt":
            continue
        following = number + 1
        while following < len(lines) and lines[following].startswith("+"):
            fields += lines[following][1:].split()
            following += 1
        if len(fields) < 3:
            raise NetlistError(f"{path}:{number + 1}: .subckt line without pins")
        cells[fields[1]] = [pin for pin in fields[2:] if "=" not in pin]
    if not cells:
        raise NetlistError(f"{path}: no .subckt lines")
    return cells


def read_pin_directions(path):
    """Return {cell: {pin: direction}} from a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such Liberty file")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(), flags=re.S)
    directions = {}
    depth = 0
    cell = pin = None
    cell_depth = pin_depth = None
    group = re.compile(r'(\w+)\s*\(\s*"?([^")]*?)"?\s*\)\s*\{')
    for line in text.splitlines():
        match = group.search(line)
        if match:
            kind, name = match.groups()
            if kind == "cell":
                cell, cell_depth = name, depth
                directions[cell] = {}
            elif kind == "pin" and cell is not None and pin is None:
                pin, pin_depth = name, depth
        found = re.search(r'\bdirection\s*:\s*"?(\w+)"?', line)
        if found and pin is not None:
            directions[cell][pin] = found.group(1)
        depth += line.count("{") - line.count("}")
        if pin is not None and depth <= pin_depth:
            pin = None
        if cell is not None and depth <= cell_depth:
            cell = None
    if not directions:
        raise NetlistError(f"{path}: no cells")
    return directions


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBhHdDoO][0-9a-fA-FxXzZ_]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_$][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;:.=])
""", re.S | re.X)


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].splitlines()[0]
            raise NetlistError(f"{path}:{line}: unparsed text '{snippet}'")
        kind = match.lastgroup
        value = match.group()
        if kind == "escaped":
            tokens.append(("name", value[1:], line))
        elif kind not in ("space", "comment", "attribute"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self, offset=0):
        index = self.index + offset
        return self.tokens[index] if index < len(self.tokens) else ("end", "", self.last_line())

    def last_line(self):
        return self.tokens[-1][2] if self.tokens else 1

    def fail(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.path}:{token[2]}: {message}")

    def take(self, value=None, kind=None):
        token = self.peek()
        if (value is not None and token[1] != value) or (kind is not None and token[0] != kind):
            wanted = value if value is not None else kind
            self.fail(f"expected '{wanted}', found '{token[1] or 'end of file'}'")
        self.index += 1
        return token

    def take_name(self):
        return self.take(kind="name")[1]

    def take_number(self):
        return int(self.take(kind="number")[1])

    def optional_range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        msb = self.take_number()
        self.take(":")
        lsb = self.take_number()
        self.take("]")
        return msb, lsb


class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.assigns = []
        self.instances = []


def bit_indices(declared):
    msb, lsb = declared
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def parse_module(text, path):
    parser = Parser(tokenize(text, path), path)
    modules = []
    while parser.peek()[0] != "end":
        parser.take("module")
        module = Module(parser.take_name())
        if parser.peek()[1] == "(":
            parser.take("(")
            while parser.peek()[1] != ")":
                module.port_order.append(parser.take_name())
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
        parser.take(";")
        parse_items(parser, module)
        modules.append(module)
    if not modules:
        raise NetlistError(f"{path}: no module")
    return modules


def parse_items(parser, module):
    while True:
        token = parser.peek()
        if token[0] == "end":
            parser.fail("missing endmodule")
        word = token[1]
        if word == "endmodule":
            parser.take()
            return
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            declared = parser.optional_range()
            while True:
                name = parser.take_name()
                if word != "wire":
                    module.directions[name] = word
                previous = module.ranges.get(name, declared)
                if previous != declared:
                    parser.fail(f"'{name}' declared with two widths")
                module.ranges[name] = declared
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif word == "assign":
            parser.take()
            left = parse_expression(parser)
            parser.take("=")
            right = parse_expression(parser)
            parser.take(";")
            module.assigns.append((left, right, token[2]))
        elif token[0] == "name" and parser.peek(1)[0] == "name" and parser.peek(2)[1] == "(":
            cell = parser.take_name()
            instance = parser.take_name()
            parser.take("(")
            pins = {}
            while parser.peek()[1] != ")":
                parser.take(".")
                pin_token = parser.peek()
                pin = parser.take_name()
                parser.take("(")
                expression = None if parser.peek()[1] == ")" else parse_expression(parser)
                parser.take(")")
                if pin in pins:
                    parser.fail(f"{instance}: pin {pin} connected twice", pin_token)
                pins[pin] = expression
                if parser.peek()[1] == ",":
                    parser.take(",")
            parser.take(")")
            parser.take(";")
            module.instances.append((cell, instance, pins, token[2]))
        else:
            parser.fail(f"unparsed statement starting with '{word}'")


def parse_expression(parser):
    """Return a parsed expression: ('name', n, index or range or None), ('concat', [...]) or ('constant', text)."""
    token = parser.peek()
    if token[1] == "{":
        parser.take("{")
        parts = [parse_expression(parser)]
        while parser.peek()[1] == ",":
            parser.take(",")
            parts.append(parse_expression(parser))
        parser.take("}")
        return ("concat", parts, token[2])
    if token[0] == "constant":
        parser.take()
        return ("constant", token[1], token[2])
    name = parser.take_name()
    select = None
    if parser.peek()[1] == "[":
        parser.take("[")
        first = parser.take_number()
        if parser.peek()[1] == ":":
            parser.take(":")
            select = (first, parser.take_number())
        else:
            select = first
        parser.take("]")
    return ("name", name, select, token[2])


# Nets

def bit_name(name, index):
    return name if index is None else f"{name}[{index}]"


def expand(expression, module, path):
    """Return the bits of an expression, most significant first."""
    kind = expression[0]
    if kind == "bit":
        return [expression[1]]
    if kind == "concat":
        bits = []
        for part in expression[1]:
            bits += expand(part, module, path)
        return bits
    if kind == "constant":
        raise NetlistError(f"{path}:{expression[2]}: constant {expression[1]} "
                           "(map constants to tie cells with hilomap)")
    _, name, select, line = expression
    if name not in module.ranges:
        raise NetlistError(f"{path}:{line}: '{name}' is not declared")
    declared = module.ranges[name]
    if declared is None:
        if select is not None:
            raise NetlistError(f"{path}:{line}: '{name}' is one bit and can't be indexed")
        return [bit_name(name, None)]
    indices = bit_indices(declared)
    if select is None:
        chosen = indices
    elif isinstance(select, int):
        chosen = [select]
    else:
        chosen = bit_indices(select)
    for index in chosen:
        if index not in indices:
            raise NetlistError(f"{path}:{line}: '{name}[{index}]' is outside its range")
    return [bit_name(name, index) for index in chosen]


def spice_name(bit):
    name = re.sub(r"\[(\d+)\]$", r"_\1", bit)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nets:
    """Union of nets joined by assigns, each class named after its port if it has one."""

    def __init__(self, ports):
        self.parent = {}
        self.ports = set(ports)

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def port_of(self, bit):
        root = self.find(bit)
        return root if root in self.ports else None

    def join(self, left, right):
        left_root, right_root = self.find(left), self.find(right)
        if left_root == right_root:
            return
        if right_root in self.ports:
            left_root, right_root = right_root, left_root
        self.parent[right_root] = left_root


def pick_module(netlist_path, top=None):
    """The top module of a netlist file: the only one, or the one named top."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise NetlistError(f"{netlist_path}: no such netlist")
    modules = parse_module(netlist_path.read_text(), netlist_path)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{netlist_path}: {len(modules)} modules, name the top one")
        return modules[0]
    for module in modules:
        if module.name == top:
            return module
    raise NetlistError(f"{netlist_path}: no module {top}")


def convert(netlist_path, cell_path, liberty_path, top=None):
    netlist_path = Path(netlist_path)
    module = pick_module(netlist_path, top)
    cell_pins = read_cell_pins(cell_path)
    pin_directions = read_pin_directions(liberty_path)

    # Ports
    port_bits = []
    for port in module.port_order:
        if port not in module.directions:
            raise NetlistError(f"{netlist_path}: port {port} has no direction")
        declared = module.ranges[port]
        indices = [None] if declared is None else sorted(bit_indices(declared))
        port_bits += [(bit_name(port, index), module.directions[port]) for index in indices]
    nets = Nets(bit for bit, _ in port_bits)

    # Assigns
    # An assign between two ports can't be an alias in SPICE, so it becomes a buffer.
    buffers = []
    for left, right, line in module.assigns:
        left_bits = expand(left, module, netlist_path)
        right_bits = expand(right, module, netlist_path)
        if len(left_bits) != len(right_bits):
            raise NetlistError(f"{netlist_path}:{line}: assign of {len(right_bits)} bits "
                               f"to {len(left_bits)}")
        for target, source in zip(left_bits, right_bits):
            if nets.port_of(target) and nets.port_of(source) and nets.find(target) != nets.find(source):
                buffers.append((source, target))
            else:
                nets.join(target, source)

    # Cells
    drivers = {}
    readers = {}
    lines = []

    def connect(bit, pin_direction, where):
        root = nets.find(bit)
        if pin_direction in ("output", "inout"):
            drivers.setdefault(root, []).append(where)
        if pin_direction in ("input", "inout"):
            readers.setdefault(root, []).append(where)
        return root

    for bit, direction in port_bits:
        if direction in ("input", "inout"):
            drivers.setdefault(nets.find(bit), []).append(f"input {bit}")
        if direction in ("output", "inout"):
            readers.setdefault(nets.find(bit), []).append(f"output {bit}")

    instances = list(module.instances)
    for number, (source, target) in enumerate(buffers):
        cell, input_pin, output_pin = BUFFER
        instances.append((cell, f"assign_buffer_{number}",
                          {input_pin: ("bit", source), output_pin: ("bit", target)}, 0))

    names = {}
    for cell, instance, pins, line in instances:
        where = f"{netlist_path}:{line}" if line else str(netlist_path)
        if cell not in cell_pins:
            raise NetlistError(f"{where}: unknown cell {cell} ({instance})")
        if cell not in pin_directions:
            raise NetlistError(f"{where}: cell {cell} is not in the Liberty file")
        order = cell_pins[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLIES]
        for pin in pins:
            if pin not in signal_pins:
                raise NetlistError(f"{where}: {cell} has no pin {pin} ({instance})")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            direction = pin_directions[cell].get(pin)
            if direction is None:
                raise NetlistError(f"{where}: pin {cell}/{pin} has no direction in the Liberty file")
            if pin not in pins:
                raise NetlistError(f"{where}: {instance} ({cell}) has no connection for pin {pin}")
            if pins[pin] is None:
                if direction != "output":
                    raise NetlistError(f"{where}: input {instance}/{pin} is left open")
                nodes.append(f"open_{spice_name(instance)}_{pin}")
                continue
            bits = expand(pins[pin], module, netlist_path)
            if len(bits) != 1:
                raise NetlistError(f"{where}: {instance}/{pin} takes {len(bits)} bits")
            nodes.append(connect(bits[0], direction, f"{instance}/{pin}"))
        lines.append((f"X{spice_name(instance)}", nodes, cell))

    # Drivers
    for root, driven_by in sorted(drivers.items()):
        if len(driven_by) > 1:
            raise NetlistError(f"{netlist_path}: net {root} has {len(driven_by)} drivers: "
                               + ", ".join(driven_by))
    for root, where in sorted(readers.items()):
        driven_by = drivers.get(root, [])
        if not driven_by:
            if where[0].startswith("output "):
                raise NetlistError(f"{netlist_path}: {where[0]} has no driver")
            raise NetlistError(f"{netlist_path}: net {root} is read by {where[0]} but has no driver")

    # SPICE names must stay distinct
    for root in set(drivers) | set(readers) | {nets.find(bit) for bit, _ in port_bits}:
        name = spice_name(root)
        if name in SUPPLIES.values() or (name in names and names[name] != root):
            raise NetlistError(f"{netlist_path}: nets {root} and {names.get(name, name)} "
                               f"would share the SPICE node {name}")
        names[name] = root

    header = ["VDDD", "VSSD"] + [spice_name(bit) for bit, _ in port_bits]
    text = [f"* {module.name}: gate netlist from {netlist_path.name}, "
            f"{len(lines)} cells",
            f".subckt {module.name} {' '.join(header)}"]
    for instance, nodes, cell in lines:
        text.append(" ".join([instance] + [spice_name(node) if node not in SUPPLIES.values()
                                           else node for node in nodes] + [cell]))
    text.append(f".ends {module.name}")
    return "\n".join(text) + "\n"


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", help="Verilog from Yosys write_verilog -noattr -noexpr")
    arguments.add_argument("output", help="SPICE subcircuit to write")
    arguments.add_argument("--cells", default=kit_file("spice", "sg13g2_stdcell.spice"),
                           help="cell SPICE with the .subckt pin orders")
    arguments.add_argument("--liberty", default=kit_file("lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
                           help="Liberty file with the pin directions")
    arguments.add_argument("--top", help="module to convert when the file holds several")
    options = arguments.parse_args(argv)
    try:
        if options.cells is None or options.liberty is None:
            raise NetlistError("PDK_ROOT is not set; give --cells and --liberty")
        text = convert(options.netlist, options.cells, options.liberty, options.top)
    except NetlistError as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_name(output.name + ".partial")
    partial.write_text(text)
    partial.replace(output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
