#!/usr/bin/env python3
# =============================================================================
# write_mode_netlist.py               mapped Verilog to a SPICE subcircuit
# =============================================================================

import argparse
import os
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

POWER_PORTS = {"VDD": "vdd", "VSS": "vss"}
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RULE = "* " + "=" * 78


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict[str, str]
    line: int


@dataclass
class Module:
    name: str
    ports: list[str]
    directions: dict[str, str] = field(default_factory=dict)
    instances: list[Instance] = field(default_factory=list)
    aliases: list[tuple[str, str, int]] = field(default_factory=list)
    path: str = ""


# -----------------------------------------------------------------------------
# kit cell ports
# -----------------------------------------------------------------------------

def read_cell_ports(path: Path) -> dict[str, list[str]]:
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}") from None

    # join continuation lines
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells: dict[str, list[str]] = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        ports = [word for word in words[2:] if "=" not in word]
        cells[words[1]] = ports
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


# -----------------------------------------------------------------------------
# Verilog netlist
# -----------------------------------------------------------------------------

TOKEN = re.compile(
    r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>\d+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+)
  | (?P<punct>[()\[\],;.=:])
    """,
    re.VERBOSE,
)


def strip_comments(text: str) -> str:
    # Keep the newlines of block comments so line numbers stay right.
    def blank(match: re.Match) -> str:
        return "\n" * match.group(0).count("\n")

    text = re.sub(r"/\*.*?\*/", blank, text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", blank, text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", "", text)


def tokenize(text: str, source: str) -> list[tuple[str, str, int]]:
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 20].split("\n")[0]
            raise NetlistError(f"{source}:{line}: unexpected text '{snippet}'")
        kind = match.lastgroup
        value = match.group(0)
        if kind == "space":
            line += value.count("\n")
        else:
            if kind == "escaped":
                kind, value = "name", value[1:]
            tokens.append((kind, value, line))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens: list[tuple[str, str, int]], source: str):
        self.tokens = tokens
        self.index = 0
        self.source = source

    def line(self) -> int:
        if self.index < len(self.tokens):
            return self.tokens[self.index][2]
        return self.tokens[-1][2] if self.tokens else 1

    def fail(self, message: str) -> NetlistError:
        return NetlistError(f"{self.source}:{self.line()}: {message}")

    def peek(self) -> str | None:
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected: str | None = None, kind: str | None = None) -> str:
        if self.index >= len(self.tokens):
            raise self.fail("netlist ends early")
        token_kind, value, _ = self.tokens[self.index]
        if expected is not None and value != expected:
            raise self.fail(f"expected '{expected}', found '{value}'")
        if kind is not None and token_kind != kind:
            raise self.fail(f"expected a {kind}, found '{value}'")
        self.index += 1
        return value

    def net(self) -> str:
        if self.peek() is not None and self.tokens[self.index][0] == "number":
            raise self.fail(f"constant '{self.peek()}' needs a tie cell")
        name = self.take(kind="name")
        if self.peek() == "[":
            self.take("[")
            bit = self.take(kind="number")
            if self.peek() == ":":
                raise self.fail(f"part select of '{name}' is not a single net")
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def skip_range(self) -> bool:
        if self.peek() != "[":
            return False
        self.take("[")
        self.take(kind="number")
        self.take(":")
        self.take(kind="number")
        self.take("]")
        return True

    def names_until_semicolon(self) -> list[str]:
        names = [self.take(kind="name")]
        while self.peek() == ",":
            self.take(",")
            names.append(self.take(kind="name"))
        self.take(";")
        return names

    def module(self) -> Module:
        self.take("module")
        module = Module(self.take(kind="name"), [])
        if self.peek() == "(":
            self.take("(")
            if self.peek() != ")":
                module.ports = [self.take(kind="name")]
                while self.peek() == ",":
                    self.take(",")
                    module.ports.append(self.take(kind="name"))
            self.take(")")
        self.take(";")

        while True:
            word = self.peek()
            if word is None:
                raise self.fail("netlist ends without endmodule")
            if word == "endmodule":
                self.take()
                return module
            if word in ("input", "output", "inout"):
                self.take()
                if self.peek() == "wire":
                    self.take()
                if self.skip_range():
                    raise self.fail(f"vector port declarations are not supported ({word})")
                for name in self.names_until_semicolon():
                    module.directions[name] = word
            elif word == "wire":
                self.take()
                self.skip_range()
                self.names_until_semicolon()
            elif word == "assign":
                line = self.line()
                self.take()
                left = self.net()
                self.take("=")
                right = self.net()
                self.take(";")
                module.aliases.append((left, right, line))
            elif self.tokens[self.index][0] == "name":
                module.instances.append(self.instance())
            else:
                raise self.fail(f"unexpected '{word}'")

    def instance(self) -> Instance:
        line = self.line()
        cell = self.take(kind="name")
        name = self.take(kind="name")
        self.take("(")
        pins: dict[str, str] = {}
        while self.peek() != ")":
            if self.peek() is None:
                raise self.fail("netlist ends early")
            if self.peek() != ".":
                raise self.fail(f"instance '{name}' uses positional connections")
            self.take(".")
            pin = self.take(kind="name")
            self.take("(")
            if self.peek() == ")":
                raise self.fail(f"pin '{pin}' of instance '{name}' is left open")
            net = self.net()
            self.take(")")
            if pin in pins:
                raise self.fail(f"pin '{pin}' of instance '{name}' is connected twice")
            pins[pin] = net
            if self.peek() == ",":
                self.take(",")
                if self.peek() == ")":
                    raise self.fail(f"trailing comma in instance '{name}'")
            elif self.peek() != ")":
                raise self.fail(f"expected ',' or ')' in instance '{name}', found '{self.peek()}'")
        self.take(")")
        self.take(";")
        return Instance(cell, name, pins, line)


def parse_netlist(path: Path) -> Module:
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None

    parser = Parser(tokenize(strip_comments(text), str(path)), str(path))
    modules = []
    while parser.peek() is not None:
        if parser.peek() != "module":
            raise parser.fail(f"expected 'module', found '{parser.peek()}'")
        modules.append(parser.module())
    if len(modules) != 1:
        raise NetlistError(f"{path}: expected one flat module, found {len(modules)}")

    module = modules[0]
    module.path = str(path)
    for port in module.ports:
        if port not in module.directions:
            raise NetlistError(f"{path}: port '{port}' has no direction")
    return module


# -----------------------------------------------------------------------------
# SPICE subcircuit
# -----------------------------------------------------------------------------

def spice_name(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def resolve_nets(module: Module) -> dict[str, str]:
    # Nets joined by assign become one node, named after the port if one is in it.
    parent: dict[str, str] = {}

    def find(net: str) -> str:
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right, line in module.aliases:
        root_left, root_right = find(left), find(right)
        if root_left == root_right:
            continue
        if root_left in module.directions and root_right in module.directions:
            raise NetlistError(
                f"{module.path}:{line}: ports '{root_left}' and '{root_right}' are shorted by assign, "
                "a buffer cell is needed between them")
        if root_left in module.directions:
            parent[root_right] = root_left
        else:
            parent[root_left] = root_right

    nets = {net for instance in module.instances for net in instance.pins.values()}
    nets |= set(parent) | set(module.ports)
    return {net: spice_name(find(net)) for net in nets}


def build_subckt(module: Module, cells: dict[str, list[str]], header: list[str]) -> str:
    if not module.instances:
        raise NetlistError(f"{module.path}: module '{module.name}' contains no cells")
    names = resolve_nets(module)

    ports = [names[port] for port in module.ports]
    ports += [power for power in POWER_PORTS.values() if power not in ports]

    lines = []
    used: set[str] = set()
    for instance in module.instances:
        if instance.cell not in cells:
            raise NetlistError(f"{module.path}:{instance.line}: unknown cell '{instance.cell}' "
                               f"(instance '{instance.name}')")
        order = cells[instance.cell]
        for pin in instance.pins:
            if pin not in order:
                raise NetlistError(
                    f"{module.path}:{instance.line}: cannot map pin '{pin}' of instance "
                    f"'{instance.name}', cell '{instance.cell}' has ports {' '.join(order)}")

        nodes = []
        for port in order:
            if port in instance.pins:
                nodes.append(names[instance.pins[port]])
            elif port in POWER_PORTS:
                nodes.append(POWER_PORTS[port])
            else:
                raise NetlistError(f"{module.path}:{instance.line}: port '{port}' of instance "
                                   f"'{instance.name}' ({instance.cell}) is not connected")
        used.update(nodes)
        lines.append(f"x{spice_name(instance.name)} {' '.join(nodes)} {instance.cell}")

    for port in module.ports:
        if names[port] not in used:
            raise NetlistError(f"{module.path}: port '{port}' reaches no cell")

    return "\n".join(header + [
        "",
        f".subckt {module.name} {' '.join(ports)}",
        *lines,
        f".ends {module.name}",
        "",
    ])


def make_header(script: str, source: str, netlist: str, library: str, module: str,
                output: Path) -> list[str]:
    title = f"{output.name:<37}{module} in {library} cells"
    return [
        f"* Generated by {script} from {source}",
        f"* through the mapped netlist {netlist}. Do not edit, rebuild with make mode.",
        RULE,
        f"* {title}",
        RULE,
        f"* The kit's {library}.spice must be included ahead of this file.",
    ]


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


# -----------------------------------------------------------------------------
# command line
# -----------------------------------------------------------------------------

def default_cells() -> Path | None:
    root = os.environ.get("PDK_ROOT")
    return Path(root) / KIT_CELLS if root else None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        description="Write a SPICE subcircuit of kit cells from a Yosys-mapped Verilog netlist.")
    parser.add_argument("netlist", type=Path, help="mapped Verilog netlist")
    parser.add_argument("output", type=Path, help="SPICE file to write")
    parser.add_argument("--source", required=True, help="RTL named in the header")
    parser.add_argument("--cells", type=Path, default=default_cells(),
                        help="kit cell SPICE netlist (default from PDK_ROOT)")
    arguments = parser.parse_args(argv)

    try:
        if arguments.cells is None:
            raise NetlistError("no cell library: set PDK_ROOT or give --cells")
        cells = read_cell_ports(arguments.cells)
        module = parse_netlist(arguments.netlist)
        library = arguments.cells.name.removesuffix(".spice")
        header = make_header("tools/write_mode_netlist.py", arguments.source,
                             str(arguments.netlist), library, module.name, arguments.output)
        text = build_subckt(module, cells, header)
        write_atomic(arguments.output, text)
    except NetlistError as error:
        print(f"write_mode_netlist: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
