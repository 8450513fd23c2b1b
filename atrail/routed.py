# ---------------------------------------------------------------------------
# routed.py -- rail pairs of a routed block, structurally
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from . import cells

DIRECTIONS = ("input", "output", "inout")

# Keywords name no cell and no net.  A statement that opens with one other
# than a declaration is legal Verilog, but no flat netlist of library cells
# holds it, so the reader stops there rather than guess.
KEYWORDS = {
    "always", "and", "assign", "buf", "defparam", "endfunction", "endgenerate",
    "endspecify", "endtask", "event", "function", "generate", "genvar", "initial", "integer",
    "localparam", "macromodule", "nand", "nor", "not", "or", "parameter", "primitive", "real",
    "reg", "specify", "supply0", "supply1", "task", "time", "tri", "tri0", "tri1", "triand",
    "trior", "wand", "wor", "xnor", "xor",
    "endmodule", "inout", "input", "module", "output", "wire",
}

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<directive>`(?:timescale|default_nettype)\b[^\n]*)
    | (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<mark>[().,;:\[\]{}#=])
""", re.X | re.S)


class RouteError(RuntimeError):
    pass


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int

    @property
    def identifier(self) -> bool:
        return self.kind == "escaped" or (self.kind == "name" and self.text not in KEYWORDS)

    @property
    def value(self) -> str:
        """The name as Verilog compares it: \\foo and foo are one identifier."""
        return self.text[1:] if self.kind == "escaped" else self.text


@dataclass
class Instance:
    name: str
    cell: str
    line: int
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    line: int
    header: list[str] = field(default_factory=list)
    ports: dict[str, str] = field(default_factory=dict)
    nets: set[str] = field(default_factory=set)
    instances: dict[str, Instance] = field(default_factory=dict)


@dataclass
class Netlist:
    path: Path
    module: Module


# ---------------------------------------------------------------------------
# Verilog reader
# ---------------------------------------------------------------------------
def tokens(path: Path, text: str) -> list[Token]:
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text.startswith("/*", position):
                raise RouteError(f"{path}:{line}: comment is never closed")
            raise RouteError(f"{path}:{line}: unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment", "directive"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, path: Path, text: str):
        self.path = path
        self.tokens = tokens(path, text)
        self.position = 0

    def fail(self, message: str, token: Token | None = None):
        token = token or self.peek()
        line = token.line if token else (self.tokens[-1].line if self.tokens else 1)
        raise RouteError(f"{self.path}:{line}: {message}")

    def peek(self) -> Token | None:
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self, what: str) -> Token:
        token = self.peek()
        if token is None:
            self.fail(f"file ends where {what} was expected")
        self.position += 1
        return token

    def mark(self, text: str, after: str):
        token = self.take(f"'{text}' {after}")
        if token.text != text:
            self.fail(f"expected '{text}' {after}, found {token.text!r}", token)

    def identifier(self, what: str) -> Token:
        token = self.take(what)
        if not token.identifier:
            self.fail(f"expected {what}, found {token.text!r}", token)
        return token

    def number(self, what: str) -> int:
        token = self.take(what)
        if token.kind != "number":
            self.fail(f"expected {what}, found {token.text!r}", token)
        return int(token.text)

    def at(self, text: str) -> bool:
        token = self.peek()
        return token is not None and token.kind in ("mark", "name") and token.text == text

    # modules

    def modules(self) -> list[Module]:
        found = []
        while self.peek() is not None:
            token = self.take("module")
            if token.text != "module":
                self.fail(f"expected 'module', found {token.text!r}", token)
            found.append(self.module(token))
        return found

    def module(self, start: Token) -> Module:
        module = Module(self.identifier("a module name").value, start.line)
        if self.at("#"):
            self.fail(f"module {module.name}: parameters are not read")
        if self.at("("):
            self.take("(")
            while not self.at(")"):
                token = self.peek()
                if token is not None and token.text in DIRECTIONS:
                    self.fail(f"module {module.name}: port declarations in the header are not read")
                port = self.identifier("a port name")
                if port.value in module.header:
                    self.fail(f"module {module.name}: port {port.value} is listed twice", port)
                module.header.append(port.value)
                if not self.at(")"):
                    self.mark(",", f"between the ports of module {module.name}")
            self.take(")")
        self.mark(";", f"after the header of module {module.name}")

        declared: dict[str, tuple[int, int] | None] = {}
        directions: dict[str, str] = {}
        while True:
            token = self.take(f"endmodule of module {module.name}")
            if token.text == "endmodule":
                break
            if token.text == "module":
                self.fail(f"module {module.name} has no endmodule", token)
            if token.kind == "name" and token.text in (*DIRECTIONS, "wire"):
                self.declaration(module, token, declared, directions)
            elif token.identifier:
                self.instance(module, token)
            elif token.kind == "name" and token.text in KEYWORDS:
                self.fail(f"module {module.name}: '{token.text}' statements are not read", token)
            else:
                self.fail(f"module {module.name}: unexpected {token.text!r}", token)

        missing = [name for name in module.header if name not in directions]
        if missing:
            self.fail(f"module {module.name}: port {missing[0]} has no direction", start)
        stray = [name for name in directions if name not in module.header]
        if stray:
            self.fail(f"module {module.name}: {directions[stray[0]]} {stray[0]} is not in the header",
                      start)
        self.resolve(module, declared, directions)
        return module

    def declaration(self, module: Module, keyword: Token, declared: dict, directions: dict):
        kind = keyword.text
        if kind in DIRECTIONS and self.at("wire"):
            self.take("wire")
        width = None
        if self.at("["):
            self.take("[")
            first = self.number("a bus bound")
            self.mark(":", "inside a bus range")
            second = self.number("a bus bound")
            self.mark("]", "after a bus range")
            width = (first, second)
        while True:
            token = self.identifier(f"a name after '{kind}'")
            name = token.value
            if name in declared and declared[name] != width:
                self.fail(f"module {module.name}: {name} is declared again with another width", token)
            if kind == "wire":
                if name in declared and name not in directions:
                    self.fail(f"module {module.name}: wire {name} is declared twice", token)
            elif name in directions:
                self.fail(f"module {module.name}: port {name} is given a direction twice", token)
            else:
                directions[name] = kind
            declared[name] = width
            if self.at(";"):
                self.take(";")
                return
            self.mark(",", f"or ';' after {name}")

    def instance(self, module: Module, cell: Token):
        if self.at("#"):
            self.fail(f"module {module.name}: parameters of {cell.value} are not read")
        name = self.identifier(f"an instance name after {cell.value}")
        if self.at("["):
            self.fail(f"module {module.name}: instance arrays are not read")
        instance = Instance(name.value, cell.value, name.line)
        if instance.name in module.instances:
            self.fail(f"module {module.name}: instance {instance.name} appears twice", name)

        self.mark("(", f"after instance {instance.name}")
        while not self.at(")"):
            if not self.at("."):
                self.fail(f"instance {instance.name}: connections by position are not read")
            self.take(".")
            pin = self.identifier(f"a pin name of instance {instance.name}")
            if pin.value in instance.pins:
                self.fail(f"instance {instance.name}: pin {pin.value} is connected twice", pin)
            self.mark("(", f"after pin {pin.value} of instance {instance.name}")
            instance.pins[pin.value] = self.connection(instance, pin.value)
            self.mark(")", f"after the net on pin {pin.value} of instance {instance.name}")
            if not self.at(")"):
                self.mark(",", f"between the pins of instance {instance.name}")
        self.take(")")
        if self.at(","):
            self.fail(f"instance {instance.name}: several instances in one statement are not read")
        self.mark(";", f"after instance {instance.name}")
        module.instances[instance.name] = instance

    def connection(self, instance: Instance, pin: str):
        """The net on a pin as (name, bit, line), or None when the pin is left open."""
        if self.at(")"):
            return None
        token = self.take(f"the net on pin {pin}")
        if token.kind == "constant":
            self.fail(f"instance {instance.name}: constant {token.text} on pin {pin}; "
                      "constants come from tie cells", token)
        if token.text == "{":
            self.fail(f"instance {instance.name}: concatenation on pin {pin} is not read", token)
        if not token.identifier:
            self.fail(f"instance {instance.name}: expected a net on pin {pin}, "
                      f"found {token.text!r}", token)
        bit = None
        if self.at("["):
            self.take("[")
            bit = self.number(f"a bit of {token.value}")
            if self.at(":"):
                self.fail(f"instance {instance.name}: part select on pin {pin} is not read")
            self.mark("]", f"after the bit of {token.value}")
        return (token.value, bit, token.line)

    def resolve(self, module: Module, declared: dict, directions: dict):
        """Bits of every declared net, and every connection named by its bit."""
        buses = {name: width for name, width in declared.items() if width is not None}
        for name, width in declared.items():
            bits = [name] if width is None else [f"{name}[{bit}]" for bit in span(width)]
            module.nets.update(bits)
            if name in directions:
                module.ports.update((bit, directions[name]) for bit in bits)
        for name, width in declared.items():
            base, bit = split_bit(name)
            if width is None and base in buses and bit in span(buses[base]):
                raise RouteError(f"{self.path}: module {module.name}: escaped net {name} "
                                 f"is also bit {bit} of bus {base}")

        for instance in module.instances.values():
            for pin, net in instance.pins.items():
                if net is None:
                    continue
                name, bit, line = net
                where = f"{self.path}:{line}: instance {instance.name}, pin {pin}"
                if name not in declared:
                    raise RouteError(f"{where}: net {name} is not declared")
                width = declared[name]
                if width is None and bit is not None:
                    raise RouteError(f"{where}: {name} is no bus")
                if width is not None and bit is None:
                    raise RouteError(f"{where}: the whole bus {name} is on one pin")
                if width is not None and bit not in span(width):
                    raise RouteError(f"{where}: bit {bit} is outside {name}[{width[0]}:{width[1]}]")
                instance.pins[pin] = name if bit is None else f"{name}[{bit}]"


def span(width: tuple[int, int]) -> range:
    low, high = sorted(width)
    return range(low, high + 1)


def split_bit(name: str) -> tuple[str, int | None]:
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    return (match.group(1), int(match.group(2))) if match else (name, None)


def read_netlist(path: Path, top: str | None = None) -> Netlist:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RouteError(f"no netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RouteError(f"{path} cannot be read ({error})") from None

    modules = Reader(path, text).modules()
    if not modules:
        raise RouteError(f"{path} holds no module")
    named: dict[str, Module] = {}
    for module in modules:
        if module.name in named:
            raise RouteError(f"{path}:{module.line}: module {module.name} is defined twice")
        named[module.name] = module

    if top is None:
        used = {instance.cell for module in modules for instance in module.instances.values()}
        candidates = [module.name for module in modules if module.name not in used]
        if len(candidates) != 1:
            raise RouteError(f"{path} has {len(candidates)} top-level candidates "
                             f"({', '.join(candidates) or 'none'}); name one with --top")
        top = candidates[0]
    if top not in named:
        raise RouteError(f"{path} holds no module {top} (modules: {', '.join(named)})")

    module = named[top]
    for instance in module.instances.values():
        if instance.cell in named:
            raise RouteError(f"{path}:{instance.line}: block {top}: instance {instance.name} "
                             f"is of module {instance.cell}; the check reads a flat netlist")
    return Netlist(path, module)


# ---------------------------------------------------------------------------
# pairs file
# ---------------------------------------------------------------------------
def read_pairs(path: Path) -> list[tuple[str, str]]:
    """Each line TRUE FALSE; blank lines and lines opening with # are skipped."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RouteError(f"no pairs file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RouteError(f"{path} cannot be read ({error})") from None

    found, seen = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) == 1:
            raise RouteError(f"{where}: net {fields[0]} has no partner")
        if len(fields) > 2:
            raise RouteError(f"{where}: expected TRUE FALSE, found {line.strip()!r}")
        names = [name.removeprefix("\\") for name in fields]
        for name in names:
            if not name or re.search(r"[(),;{}]", name):
                raise RouteError(f"{where}: {name!r} is no net name")
            if name in seen:
                raise RouteError(f"{where}: net {name} is named twice (first on line {seen[name]})")
            seen[name] = number
        found.append((names[0], names[1]))
    if not found:
        raise RouteError(f"{path} holds no pairs")
    return found


# ---------------------------------------------------------------------------
# connections
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class End:
    """One end of a net: a pin of an instance, or a port when instance is None."""
    instance: str | None
    cell: str | None
    pin: str

    def __str__(self) -> str:
        if self.instance is None:
            return f"port {self.pin}"
        return f"{self.instance}/{self.pin} ({self.cell})"


@dataclass
class Connections:
    netlist: Netlist
    drivers: dict[str, list[End]]
    loads: dict[str, list[End]]
    supplies: dict[str, list[End]]
    partners: dict[tuple[str, str], tuple[str, bool]]

    @property
    def block(self) -> str:
        return self.netlist.module.name

    def partner(self, end: End) -> tuple[str, bool] | None:
        """The partner pin, and whether this pin carries the true rail."""
        return self.partners.get((end.cell, end.pin))


def connect(netlist: Netlist, root: Path = cells.ROOT) -> Connections:
    module = netlist.module
    drivers, loads, supplies = defaultdict(list), defaultdict(list), defaultdict(list)
    for port, direction in module.ports.items():
        end = End(None, None, port)
        if direction == "input":
            drivers[port].append(end)
        elif direction == "output":
            loads[port].append(end)
        else:
            drivers[port].append(end)
            loads[port].append(end)

    described: dict[str, cells.Cell] = {}
    partners = {}
    for instance in module.instances.values():
        signals = [pin for pin in instance.pins if pin not in cells.SUPPLIES]
        for pin, net in instance.pins.items():
            if pin in cells.SUPPLIES and net is not None:
                supplies[net].append(End(instance.name, instance.cell, pin))

        # Fillers and taps carry no signal pin, and need no description.
        if not signals:
            continue
        if instance.cell not in described:
            try:
                _, cell = cells.read_description(instance.cell, root)
            except cells.CellError as error:
                raise RouteError(f"{netlist.path}:{instance.line}: block {module.name}: "
                                 f"instance {instance.name}: {error}") from None
            described[instance.cell] = cell
            for true, false in cell.pairs:
                partners[(instance.cell, true)] = (false, True)
                partners[(instance.cell, false)] = (true, False)
        cell = described[instance.cell]

        inputs = set(cell.inputs) | ({cell.clock} if cell.clock else set())
        for pin in signals:
            if pin not in inputs and pin not in cell.outputs:
                raise RouteError(f"{netlist.path}:{instance.line}: block {module.name}: "
                                 f"instance {instance.name}: {instance.cell} has no pin {pin}")
            net = instance.pins[pin]
            if net is None:
                continue
            end = End(instance.name, instance.cell, pin)
            (drivers if pin in cell.outputs else loads)[net].append(end)

    return Connections(netlist, dict(drivers), dict(loads), dict(supplies), partners)


# ---------------------------------------------------------------------------
# pair rules
# ---------------------------------------------------------------------------
@dataclass
class Verdict:
    true: str
    false: str
    reasons: list[str] = field(default_factory=list)
    detail: str = ""

    @property
    def passed(self) -> bool:
        return not self.reasons


def driver_of(graph: Connections, net: str, reasons: list[str]) -> End | None:
    ends = graph.drivers.get(net, [])
    if graph.netlist.module.ports.get(net) == "inout":
        reasons.append(f"{net} is an inout port, which has no one direction")
        return None
    if not ends:
        reasons.append(f"{net} has no driver")
        return None
    if len(ends) > 1:
        reasons.append(f"{net} has {len(ends)} drivers ({', '.join(map(str, ends))})")
        return None
    return ends[0]


def check_drivers(graph: Connections, true: str, false: str, reasons: list[str]) -> str:
    """Both rails from input ports, or from the two pins of one output pair of one instance."""
    first, second = driver_of(graph, true, reasons), driver_of(graph, false, reasons)
    if first is None or second is None:
        return ""
    if first.instance is None and second.instance is None:
        return "input ports"
    if first.instance is None or second.instance is None:
        reasons.append(f"{true} is driven by {first} and {false} by {second}")
        return ""
    if first.instance != second.instance:
        kinds = "" if first.cell == second.cell else ", of two cell types"
        reasons.append(f"{true} is driven by {first} and {false} by {second}{kinds}")
        return ""
    pairing = graph.partner(first)
    if pairing is None or pairing[0] != second.pin:
        reasons.append(f"{true} and {false} are driven by pins {first.pin} and {second.pin} "
                       f"of {first.instance} ({first.cell}), which are not one pair")
        return ""
    if not pairing[1]:
        reasons.append(f"{true} and {false} are driven by pins {first.pin} and {second.pin} "
                       f"of {first.instance} ({first.cell}), the rails swapped at the driver")
        return ""
    return f"{first.instance} ({first.cell}) {first.pin}/{second.pin}"


def check_loads(graph: Connections, true: str, false: str, reasons: list[str]) -> str:
    """Every rail load has its partner on the partner pin of the same instance."""
    for net in (true, false):
        for end in graph.supplies.get(net, []):
            reasons.append(f"{net} is on supply pin {end}")

    ends = {net: set(graph.loads.get(net, [])) for net in (true, false)}
    swapped = 0
    for net, other in ((true, false), (false, true)):
        for end in sorted(ends[net], key=str):
            if end.instance is None:
                if End(None, None, other) not in ends[other]:
                    reasons.append(f"{net} is an output port and {other} is not")
                continue
            pairing = graph.partner(end)
            if pairing is None:
                reasons.append(f"{net} enters {end}, a pin with no partner")
                continue
            partner = End(end.instance, end.cell, pairing[0])
            if partner not in ends[other]:
                reasons.append(f"{net} enters {end} and {other} does not enter {partner.pin} "
                               f"of {end.instance}")
            elif net == true and not pairing[1]:
                swapped += 1

    count = len(ends[true])
    if len(ends[false]) != count:
        reasons.append(f"{true} and {false} have {count} and {len(ends[false])} loads")
    text = f"{count} load{'s' * (count != 1)}"
    return f"{text}, {swapped} swapped" if swapped else text


def check_pair(graph: Connections, true: str, false: str) -> Verdict:
    verdict = Verdict(true, false)
    missing = [net for net in (true, false) if net not in graph.netlist.module.nets]
    if missing:
        verdict.reasons += [f"{net} is not in the netlist" for net in missing]
        return verdict
    driver = check_drivers(graph, true, false, verdict.reasons)
    loads = check_loads(graph, true, false, verdict.reasons)
    verdict.detail = f"driven by {driver}, {loads}"
    return verdict


def unpaired(graph: Connections, pairs) -> dict[str, list[End]]:
    """Nets on a paired pin of an instance that no pair of the file names."""
    named = {net for pair in pairs for net in pair}
    found = defaultdict(list)
    for net in sorted({*graph.drivers, *graph.loads}):
        if net in named:
            continue
        for end in (*graph.drivers.get(net, []), *graph.loads.get(net, [])):
            if end.instance is not None and graph.partner(end) is not None:
                found[net].append(end)
    return dict(found)


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------
def check(netlist: Path, pairs_file: Path, top: str | None = None,
          root: Path = cells.ROOT) -> tuple[str, bool]:
    """The report of every pair, and whether the block passed."""
    graph = connect(read_netlist(netlist, top), root)
    pairs = read_pairs(pairs_file)
    verdicts = [check_pair(graph, true, false) for true, false in pairs]
    strays = unpaired(graph, pairs)

    names = [f"{true} {false}" for true, false in pairs] + list(strays)
    width = max(map(len, names)) + 2
    lines = [f"block {graph.block} ({netlist}), pairs from {pairs_file}"]
    for verdict in verdicts:
        name = f"{verdict.true} {verdict.false}"
        if verdict.passed:
            lines.append(f"pass  {name:<{width}}{verdict.detail}")
        else:
            lines.append(f"FAIL  {name:<{width}}{'; '.join(verdict.reasons)}")
    for net, ends in strays.items():
        pins = f"pin{'s' * (len(ends) != 1)} {', '.join(map(str, ends))}"
        lines.append(f"FAIL  {net:<{width}}{net} is on paired {pins} and in no pair of {pairs_file}")

    failed = sum(not verdict.passed for verdict in verdicts)
    if failed or strays:
        lines.append(f"block {graph.block}: {failed} of {len(verdicts)} pairs FAIL, "
                     f"{len(strays)} net{'s' * (len(strays) != 1)} on paired pins in no pair")
    else:
        lines.append(f"block {graph.block}: all {len(verdicts)} pairs pass")
    return "\n".join(lines) + "\n", not failed and not strays


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.routed")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("pairs", type=Path)
    parser.add_argument("--top")
    args = parser.parse_args(argv)

    try:
        text, passed = check(args.netlist, args.pairs, args.top)
    except RouteError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
