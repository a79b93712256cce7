#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_NETS = ("VDD", "VSS")

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\];,.:{}=])
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"


def default_kit():
    return kit_folder() / "spice/sky130_fd_sc_hd.spice"


def default_kit_verilog():
    return kit_folder() / "verilog/sky130_fd_sc_hd__blackbox.v"


def read_kit_pins(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit netlist not found: {path}")

    # join continuation lines before reading .subckt headers
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    pins = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in kit netlist {path}")
    return pins


def read_kit_outputs(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit Verilog not found: {path}")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    outputs = {}
    for match in re.finditer(r"\bmodule\s+(\S+?)\s*\((.*?)\bendmodule\b", text, flags=re.S):
        outputs[match.group(1)] = set(re.findall(r"\boutput\s+(?:wire\s+)?([A-Za-z_]\w*)", match.group(2)))
    if not outputs:
        raise NetlistError(f"no module found in kit Verilog {path}")
    return outputs


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        if match.lastgroup != "space":
            tokens.append((match.lastgroup, match.group()))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index >= len(self.tokens):
            return (None, None)
        return self.tokens[self.index]

    def take(self, value=None):
        kind, text = self.peek()
        if kind is None:
            raise NetlistError("unexpected end of netlist")
        if value is not None and text != value:
            raise NetlistError(f"expected {value!r}, found {text!r}")
        self.index += 1
        return kind, text

    def identifier(self):
        kind, text = self.take()
        if kind == "escaped":
            return text[1:]
        if kind != "name":
            raise NetlistError(f"expected a name, found {text!r}")
        return text

    def net(self):
        kind, text = self.peek()
        if kind == "constant" or kind == "number":
            raise NetlistError(f"constant {text!r} on a pin; tie it with a kit cell")
        if text == "{":
            raise NetlistError("concatenation on a pin is not supported")
        name = self.identifier()
        if self.peek()[1] == "[":
            self.take("[")
            kind, bit = self.take()
            if kind != "number":
                raise NetlistError(f"expected a bit index, found {bit!r}")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def skip_range(self):
        if self.peek()[1] == "[":
            while self.take()[1] != "]":
                pass

    def module(self):
        self.take("module")
        name = self.identifier()
        ports = []
        self.take("(")
        if self.peek()[1] != ")":
            ports.append(self.identifier())
            while self.peek()[1] == ",":
                self.take(",")
                ports.append(self.identifier())
        self.take(")")
        self.take(";")

        directions = {}
        instances = []
        while True:
            kind, text = self.peek()
            if kind is None:
                raise NetlistError(f"module {name} has no endmodule")
            if text == "endmodule":
                self.take()
                break
            if text in ("input", "output", "inout", "wire"):
                self.take()
                self.skip_range()
                names = [self.identifier()]
                while self.peek()[1] == ",":
                    self.take(",")
                    names.append(self.identifier())
                self.take(";")
                if text != "wire":
                    for port in names:
                        directions[port] = text
                continue
            if text == "assign":
                raise NetlistError("assign statement left in the netlist; map it onto a kit cell")
            instances.append(self.instance())

        for port in ports:
            if port not in directions:
                raise NetlistError(f"port {port} of {name} has no direction")
        return name, ports, instances

    def instance(self):
        cell = self.identifier()
        instance = self.identifier()
        self.take("(")
        connections = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            if self.peek()[1] == ")":
                raise NetlistError(f"{instance}: pin {pin} is unconnected")
            net = self.net()
            self.take(")")
            if pin in connections:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            connections[pin] = net
            if self.peek()[1] == ",":
                self.take(",")
        self.take(")")
        self.take(";")
        return cell, instance, connections


def parse_verilog(text):
    parser = Parser(tokenize(text))
    modules = []
    while parser.peek()[0] is not None:
        modules.append(parser.module())
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    return modules[0]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog_text, kit_pins, kit_outputs, source="netlist"):
    module, ports, instances = parse_verilog(verilog_text)
    if not instances:
        raise NetlistError(f"module {module} has no cells")

    nets = {}

    def node(name):
        mapped = spice_name(name)
        if mapped in SUPPLY_NETS:
            raise NetlistError(f"net {name} clashes with the supply {mapped}")
        if nets.setdefault(mapped, name) != name:
            raise NetlistError(f"nets {nets[mapped]} and {name} both become {mapped}")
        return mapped

    header = [node(port) for port in ports] + list(SUPPLY_NETS)
    lines = [
        f"* generated by scripts/gate_to_spice.py from {source}",
        f".subckt {module} {' '.join(header)}",
    ]

    # one line a cell, pins in the kit's order
    used = set()
    instance_names = set()
    for cell, instance, connections in instances:
        if cell not in kit_pins:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit")
        order = kit_pins[cell]
        for pin in connections:
            if pin not in order or pin in SUPPLY_PINS:
                raise NetlistError(f"{instance}: {cell} has no signal pin {pin}")
        terminals = []
        for pin in order:
            if pin in SUPPLY_PINS:
                terminals.append(SUPPLY_PINS[pin])
            elif pin in connections:
                terminals.append(node(connections[pin]))
            elif pin in kit_outputs.get(cell, ()):
                terminals.append(node(f"{instance}_{pin}_nc"))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is unconnected")
        name = "X" + spice_name(instance)
        if name in instance_names:
            raise NetlistError(f"instance name {name} is used twice")
        instance_names.add(name)
        used.add(cell)
        lines.append(f"{name} {' '.join(terminals)} {cell}")

    lines.append(".ends")
    return "\n".join(lines) + "\n", sorted(used)


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-level Verilog on sky130_fd_sc_hd to a SPICE subcircuit")
    parser.add_argument("verilog")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--kit", default=None, help="kit SPICE netlist with the cells' .subckt lines")
    parser.add_argument("--kit-verilog", default=None, help="kit Verilog giving the cells' output pins")
    parser.add_argument("--cells", default=None, help="also write the sorted kit cell names to this file")
    args = parser.parse_args(argv)

    try:
        source = Path(args.verilog)
        if not source.is_file():
            raise NetlistError(f"netlist not found: {source}")
        kit_pins = read_kit_pins(args.kit or default_kit())
        kit_outputs = read_kit_outputs(args.kit_verilog or default_kit_verilog())
        text, cells = convert(source.read_text(errors="replace"), kit_pins, kit_outputs, source=args.verilog)
    except NetlistError as error:
        print(f"gate_to_spice: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    if args.cells:
        Path(args.cells).write_text("".join(cell + "\n" for cell in cells))
    for cell in cells:
        print(cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
