"""Gate-level Verilog on sg13g2_stdcell as a SPICE subcircuit of the kit's cells."""

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
KIT_SPICE = STDCELL / "spice/sg13g2_stdcell.spice"
KIT_LIBERTY = STDCELL / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
SUPPLIES = ("VDD", "VSS")
RAILS = {"0": "vss", "1": "vdd"}

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "assign"}
TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bBhHdD][0-9a-fA-FxXzZ_?]+)|(\d+)|(\S)")


class GateError(RuntimeError):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    directions: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Cell:
    ports: list
    outputs: set


def kit_cells(spice=KIT_SPICE, liberty=KIT_LIBERTY):
    """Port order from the kit's SPICE, pin directions from its Liberty."""
    ports = {}
    for line in Path(spice).read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    outputs, cell = {}, None
    pattern = re.compile(r'\bcell\s*\(\s*"?(\w+)"?\s*\)|(?<!\w)pin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?direction\s*:\s*"?(\w+)')
    for match in pattern.finditer(Path(liberty).read_text()):
        if match[1]:
            cell = match[1]
            outputs[cell] = set()
        elif match[3] == "output":
            outputs[cell].add(match[2])
    return {name: Cell(order, outputs.get(name, set())) for name, order in ports.items()}


def tokens(text):
    """(kind, value, line) of each token; comments and attributes keep their line breaks."""

    def blank(match):
        return "\n" * match[0].count("\n") or " "

    text = re.sub(r"//[^\n]*", " ", re.sub(r"\(\*.*?\*\)|/\*.*?\*/", blank, text, flags=re.S))
    line, seen = 1, 0
    for match in TOKEN.finditer(text):
        line, seen = line + text.count("\n", seen, match.start()), match.start()
        escaped, word, constant, number, mark = match.groups()
        if escaped is not None:
            yield ("name", escaped, line)
        elif word is not None:
            yield ("word" if word in KEYWORDS else "name", word, line)
        elif constant is not None:
            yield ("constant", constant, line)
        elif number is not None:
            yield ("number", number, line)
        else:
            yield ("mark", mark, line)


class Parser:
    def __init__(self, text):
        self.items = list(tokens(text))
        self.at = 0

    def peek(self):
        return self.items[self.at][:2] if self.at < len(self.items) else ("end", "")

    def where(self, at):
        return f"line {self.items[min(at, len(self.items) - 1)][2]}" if self.items else "the start"

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or kind and item[0] != kind or value and item[1] != value:
            wanted = f"'{value}'" if value else f"a {kind}"
            raise GateError(f"{self.where(self.at)}: expected {wanted}, found {repr(item[1]) if item[1] else 'the end'}")
        self.at += 1
        return item[1]

    def back(self, expected):
        """The mark just taken had to be this one."""
        if self.items[self.at - 1][1] != expected:
            raise GateError(f"{self.where(self.at - 1)}: expected '{expected}', found '{self.items[self.at - 1][1]}'")

    def modules(self):
        found = {}
        while self.peek()[0] != "end":
            module = self.module()
            found[module.name] = module
        return found

    def module(self):
        self.take("word", "module")
        module = Module(self.take("name"), [])
        if self.peek() == ("mark", "("):
            self.take()
            while True:
                module.ports.append(self.take("name"))
                if self.take("mark") == ")":
                    break
                self.back(",")
        self.take("mark", ";")
        while self.peek() != ("word", "endmodule"):
            kind, value = self.peek()
            if kind == "word" and value in ("input", "output", "inout", "wire"):
                self.declaration(module)
            elif kind == "word" and value == "assign":
                self.take()
                left = self.net(module)
                self.take("mark", "=")
                module.assigns.append((left, self.net(module)))
                self.take("mark", ";")
            elif kind == "name":
                self.instance(module)
            else:
                raise GateError(f"{self.where(self.at)}: module {module.name} cannot hold '{value or 'the end'}'")
        self.take()
        return module

    def declaration(self, module):
        kind = self.take("word")
        width = self.range()
        while True:
            name = self.take("name")
            if kind != "wire":
                module.directions[name] = kind
            if module.widths.get(name, width) != width:
                raise GateError(f"module {module.name}: {name} is declared with two widths")
            module.widths[name] = width
            if self.take("mark") == ";":
                return
            self.back(",")

    def range(self):
        if self.peek() != ("mark", "["):
            return None
        self.take()
        high = int(self.take("number"))
        self.take("mark", ":")
        low = int(self.take("number"))
        self.take("mark", "]")
        return (high, low)

    def net(self, module):
        kind, value = self.peek()
        if kind == "constant":
            self.take()
            size, _, digits = value.partition("'")
            bits = digits.lstrip("sS")[1:].replace("_", "")
            if size not in ("", "1") or bits not in ("0", "1"):
                raise GateError(f"module {module.name}: the constant {value} is not a single 0 or 1")
            return ("rail", bits)
        if kind == "mark" and value == "{":
            raise GateError(f"module {module.name}: concatenations are not mapped")
        name = self.take("name")
        if name not in module.widths:
            raise GateError(f"module {module.name}: {name} is not declared")
        width = module.widths[name]
        if self.peek() == ("mark", "["):
            self.take()
            bit = int(self.take("number"))
            self.take("mark", "]")
            if width is None or not min(width) <= bit <= max(width):
                raise GateError(f"module {module.name}: {name}[{bit}] is outside its declaration")
            return ("net", f"{name}[{bit}]")
        if width is not None and width[0] != width[1]:
            raise GateError(f"module {module.name}: the bus {name} is used whole")
        return ("net", name if width is None else f"{name}[{width[0]}]")

    def instance(self, module):
        cell, name = self.take("name"), self.take("name")
        pins = {}
        self.take("mark", "(")
        while self.peek() != ("mark", ")"):
            if pins:
                self.take("mark", ",")
            self.take("mark", ".")
            pin = self.take("name")
            self.take("mark", "(")
            if pin in pins:
                raise GateError(f"{name}: the pin {pin} is connected twice")
            pins[pin] = None if self.peek() == ("mark", ")") else self.net(module)
            self.take("mark", ")")
        self.take()
        self.take("mark", ";")
        module.instances.append(Instance(cell, name, pins))


def node_name(name):
    node = re.sub(r"\W", "_", name)
    return node if re.match(r"[A-Za-z]", node) else "n" + node


def port_bits(module):
    bits = []
    for port in module.ports:
        if port not in module.directions:
            raise GateError(f"module {module.name}: the port {port} has no direction")
        width = module.widths[port]
        step = 1 if width is None or width[0] <= width[1] else -1
        bits += [port] if width is None else [f"{port}[{bit}]" for bit in range(width[0], width[1] + step, step)]
    return bits


def aliases(module, ports):
    """Each net of an assign joined to one node: a rail, else a port, else the net itself."""
    group = {}

    def root(item):
        while group.get(item, item) != item:
            item = group[item]
        return item

    def rank(item):
        return 0 if item[0] == "rail" else 1 if item[1] in ports else 2

    for left, right in module.assigns:
        if left[0] == "rail":
            raise GateError(f"module {module.name}: an assign drives a constant")
        a, b = sorted((root(left), root(right)), key=rank)
        if a == b:
            continue
        if rank(b) < 2:
            raise GateError(f"module {module.name}: an assign joins {a[1]} and {b[1]}, which are both ports or rails")
        group[b] = a
    return root


def convert(module, cells, name):
    ports = port_bits(module)
    root = aliases(module, set(ports))
    nodes, instances, drivers, loads = {}, [], {}, []

    def node(net):
        net = root(net)
        if net[0] == "rail":
            return RAILS[net[1]]
        return claim(node_name(net[1]), net[1])

    def claim(text, net):
        if text.lower() in RAILS.values():
            raise GateError(f"the net {net} takes the name of a supply")
        if nodes.setdefault(text.lower(), net) != net:
            raise GateError(f"{net} and {nodes[text.lower()]} both become the node {text}")
        return text

    for port in ports:
        if module.directions[port] == "input":
            drivers[node(("net", port))] = f"the input {port}"

    names = set()
    for instance in module.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise GateError(f"{instance.name}: the cell {instance.cell} is not in the kit's SPICE")
        label = "x" + re.sub(r"\W", "_", instance.name)
        if label.lower() in names:
            raise GateError(f"{instance.name}: another instance is also named {label}")
        names.add(label.lower())
        if extra := sorted(set(instance.pins) - set(cell.ports) | set(instance.pins) & set(SUPPLIES)):
            raise GateError(f"{instance.name}: {instance.cell} has no signal pin {', '.join(extra)}")
        connected = []
        for pin in cell.ports:
            if pin in SUPPLIES:
                connected.append(RAILS["1" if pin == "VDD" else "0"])
                continue
            net = instance.pins.get(pin)
            if net is None and pin not in cell.outputs:
                raise GateError(f"{instance.name}: the input {pin} of {instance.cell} is not connected")
            if net is None:
                connected.append(claim(f"{label}_{pin.lower()}_open", f"{instance.name}.{pin}"))
                continue
            connected.append(node(net))
            if pin in cell.outputs:
                if connected[-1] in RAILS.values() or connected[-1] in drivers:
                    raise GateError(f"{instance.name}: {pin} drives {connected[-1]}, which "
                                    f"{drivers.get(connected[-1], 'a rail')} drives already")
                drivers[connected[-1]] = instance.name
            else:
                loads.append((connected[-1], instance.name))
        instances.append(f"{label} {' '.join(connected)} {instance.cell}")

    for load, owner in loads:
        if load not in drivers and load not in RAILS.values():
            raise GateError(f"{owner}: its input net {load} has no driver")
    for port in ports:
        if module.directions[port] != "input" and node(("net", port)) not in drivers:
            raise GateError(f"the output {port} has no driver")

    header = f".subckt {name} {' '.join(node(('net', port)) for port in ports)} {RAILS['1']} {RAILS['0']}"
    return "\n".join([header, *instances, f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m indigo_redox.gates", description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog from synthesis")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="indigo_seq")
    parser.add_argument("--name", default="indigo_seq_gates", help="name of the subcircuit")
    parser.add_argument("--spice", default=KIT_SPICE, help="the kit's cell netlists")
    parser.add_argument("--liberty", default=KIT_LIBERTY, help="the kit's Liberty, for pin directions")
    args = parser.parse_args(argv)
    try:
        modules = Parser(Path(args.netlist).read_text()).modules()
        if args.top not in modules:
            raise GateError(f"no module {args.top}")
        text = convert(modules[args.top], kit_cells(args.spice, args.liberty), args.name)
    except (GateError, OSError) as error:
        print(f"gates: {args.netlist}: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
