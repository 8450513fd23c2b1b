# ---------------------------------------------------------------------------
# block.py -- dual-rail block netlist from its network description
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import cells

ROOT = cells.ROOT
FALSE_RAIL = "_n"
SWAP = "!"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")
BLOCK_KEYS = {"block", "clock", "inputs", "outputs", "static_outputs", "gates", "static"}
GATE_KINDS = ("sabl",)
STATIC_KINDS = ("static", "tie")

# Verilog words that a generated name could hit
KEYWORDS = frozenset("""
    always and assign begin buf bufif0 bufif1 case cmos deassign default defparam
    disable edge else end endcase endfunction endmodule endprimitive endspecify
    endtable endtask event for force forever fork function highz0 highz1 if
    initial inout input integer join large macromodule medium module nand negedge
    nmos nor not notif0 notif1 or output parameter pmos posedge primitive pull0
    pull1 pulldown pullup rcmos real realtime reg release repeat rnmos rpmos rtran
    rtranif0 rtranif1 scalared small specify specparam strong0 strong1 supply0
    supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg
    vectored wait wand weak0 weak1 while wire wor xnor xor logic bit byte int
""".split())


class BlockError(RuntimeError):
    pass


@dataclass(frozen=True)
class Connection:
    """A dual-rail signal on one pin pair, its rails swapped or not."""
    signal: str
    swapped: bool = False

    @property
    def rails(self) -> tuple[str, str]:
        """Nets on the pair's true and false pin."""
        true, false = self.signal, self.signal + FALSE_RAIL
        return (false, true) if self.swapped else (true, false)


@dataclass(frozen=True)
class Gate:
    cell: str
    instance: str
    clock: str
    inputs: tuple[tuple[tuple[str, str], Connection], ...]
    outputs: tuple[tuple[tuple[str, str], Connection], ...]

    def pins(self, clock: str) -> list[tuple[str, str]]:
        """Every pin and its net, in the cell's pin order, with the block's clock."""
        found = []
        for pair, connection in self.inputs:
            found += zip(pair, connection.rails)
        found.append((self.clock, clock))
        for pair, connection in self.outputs:
            found += zip(pair, connection.rails)
        return found


@dataclass(frozen=True)
class Static:
    cell: str
    instance: str
    pins: tuple[tuple[str, str], ...]
    inputs: tuple[str, ...]
    use: str


@dataclass(frozen=True)
class Network:
    path: Path
    name: str
    clock: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    static_outputs: tuple[str, ...]
    gates: tuple[Gate, ...]
    statics: tuple[Static, ...]

    @property
    def signals(self) -> list[str]:
        """Every dual-rail signal: the inputs, then each gate's outputs in order."""
        driven = [connection.signal for gate in self.gates for _, connection in gate.outputs]
        return [*self.inputs, *driven]

    @property
    def pairs(self) -> list[tuple[str, str]]:
        return [(signal, signal + FALSE_RAIL) for signal in self.signals]

    def counts(self) -> Counter:
        return Counter(cell.cell for cell in (*self.gates, *self.statics))


# ---------------------------------------------------------------------------
# description
# ---------------------------------------------------------------------------
def read(path: Path, root: Path = ROOT) -> Network:
    """The network description, read and checked."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlockError(f"no network description {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"{path} cannot be read ({error})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: garbled description ({error})") from None

    unknown = sorted(set(data) - BLOCK_KEYS)
    if unknown:
        raise BlockError(f"{path}: unknown key {', '.join(unknown)}")
    name = identifier(path, "block", data.get("block"))
    clock = identifier(path, "clock", data.get("clock"))
    inputs = names(path, "inputs", data.get("inputs"))
    outputs = names(path, "outputs", data.get("outputs"))
    static_outputs = names(path, "static_outputs", data.get("static_outputs", []), empty=True)

    entries = data.get("gates")
    if not isinstance(entries, list) or not entries:
        raise BlockError(f"{path}: gates must be a list of gate tables")
    gates = tuple(read_gate(path, index, entry, root) for index, entry in enumerate(entries, 1))
    entries = data.get("static", [])
    if not isinstance(entries, list):
        raise BlockError(f"{path}: static must be a list of cell tables")
    statics = tuple(read_static(path, index, entry, root) for index, entry in enumerate(entries, 1))

    network = Network(path, name, clock, inputs, outputs, static_outputs, gates, statics)
    check_names(network)
    check_signals(network)
    check_static(network)
    chain(network)
    return network


def identifier(path: Path, where: str, value) -> str:
    if not isinstance(value, str) or not IDENTIFIER.fullmatch(value):
        raise BlockError(f"{path}: {where} must be a name, not {value!r}")
    if value.lower() in KEYWORDS:
        raise BlockError(f"{path}: {where} {value!r} is a Verilog keyword")
    return value


def names(path: Path, key: str, value, empty: bool = False) -> tuple[str, ...]:
    if not isinstance(value, list) or (not value and not empty):
        raise BlockError(f"{path}: {key} must be a list of signal names")
    return tuple(identifier(path, key, item) for item in value)


def connection(where: str, pin: str, value) -> Connection:
    if not isinstance(value, str):
        raise BlockError(f"{where}: pin pair {pin} must name a signal, not {value!r}")
    swapped = value.startswith(SWAP)
    signal = value.removeprefix(SWAP)
    if not IDENTIFIER.fullmatch(signal) or signal.lower() in KEYWORDS:
        raise BlockError(f"{where}: pin pair {pin} names {value!r}, which is no signal name")
    return Connection(signal, swapped)


def cell_description(where: str, name, kinds: tuple[str, ...], root: Path) -> cells.Cell:
    if not isinstance(name, str) or not IDENTIFIER.fullmatch(name):
        raise BlockError(f"{where}: cell must be a cell name, not {name!r}")
    try:
        _, cell = cells.read_description(name, root)
    except cells.CellError as error:
        raise BlockError(f"{where}: unknown cell {name} ({error})") from None
    if cell.kind not in kinds:
        raise BlockError(f"{where}: cell {name} is a {cell.kind} cell, "
                         f"where only a {' or '.join(kinds)} cell fits")
    return cell


def entry_name(path: Path, kind: str, index: int, entry) -> tuple[str, str]:
    """The instance name, and where it sits for messages."""
    if not isinstance(entry, dict):
        raise BlockError(f"{path}: {kind} {index} is not a table")
    instance = entry.get("instance")
    if not isinstance(instance, str) or not IDENTIFIER.fullmatch(instance):
        raise BlockError(f"{path}: {kind} {index}: instance must be a name, not {instance!r}")
    if instance.lower() in KEYWORDS:
        raise BlockError(f"{path}: {kind} {instance}: instance name is a Verilog keyword")
    return instance, f"{path}: {kind} {instance}"


def read_gate(path: Path, index: int, entry, root: Path) -> Gate:
    instance, where = entry_name(path, "gate", index, entry)
    cell = cell_description(where, entry.get("cell"), GATE_KINDS, root)

    # one key for each pin pair, named after its true pin
    inputs, outputs = [], []
    for pair in cell.pairs:
        true = pair[0]
        if true not in entry:
            raise BlockError(f"{where}: no signal on pin pair {true}/{pair[1]} of {cell.name}")
        found = connection(where, true, entry[true])
        (inputs if true in cell.inputs else outputs).append((pair, found))
    unknown = sorted(set(entry) - {"cell", "instance"} - {pair[0] for pair in cell.pairs})
    if unknown:
        raise BlockError(f"{where}: {', '.join(unknown)} is no pin pair of {cell.name} "
                         f"({', '.join(pair[0] for pair in cell.pairs)})")
    return Gate(cell.name, instance, cell.clock, tuple(inputs), tuple(outputs))


def read_static(path: Path, index: int, entry, root: Path) -> Static:
    instance, where = entry_name(path, "static cell", index, entry)
    cell = cell_description(where, entry.get("cell"), STATIC_KINDS, root)

    unknown = sorted(set(entry) - {"cell", "instance", "pins", "use"})
    if unknown:
        raise BlockError(f"{where}: unknown key {', '.join(unknown)}")
    use = entry.get("use")
    if not isinstance(use, str) or not use.strip():
        raise BlockError(f"{where}: use must say what the cell is for")
    pins = entry.get("pins")
    if not isinstance(pins, dict):
        raise BlockError(f"{where}: pins must be a table of PIN = \"net\"")
    expected = (*cell.inputs, *cell.outputs)
    if sorted(pins) != sorted(expected):
        raise BlockError(f"{where}: pins {', '.join(sorted(pins)) or 'none'} are not "
                         f"the pins of {cell.name} ({', '.join(expected)})")
    for pin, net in pins.items():
        if not isinstance(net, str) or not IDENTIFIER.fullmatch(net):
            raise BlockError(f"{where}: pin {pin} must name a net, not {net!r}")
    return Static(cell.name, instance, tuple((pin, pins[pin]) for pin in expected),
                  cell.inputs, use.strip())


# ---------------------------------------------------------------------------
# checks
# ---------------------------------------------------------------------------
def check_names(network: Network):
    """Instances, rails, the clock and static ports share one Verilog name space."""
    path = network.path
    owners: dict[str, str] = {}

    def claim(name: str, owner: str):
        # names are compared case blind because the extracted netlists are
        if name.lower() in owners:
            raise BlockError(f"{path}: {owner} takes the name {name}, "
                             f"already taken by {owners[name.lower()]}")
        owners[name.lower()] = owner

    claim(network.name, "the block")
    claim(network.clock, "the clock")
    for key in ("inputs", "outputs"):
        signals = getattr(network, key)
        repeated = sorted(name for name, count in Counter(signals).items() if count > 1)
        if repeated:
            raise BlockError(f"{path}: {key} names {', '.join(repeated)} more than once")
    for signal in network.inputs:
        claim(signal, f"input {signal}")
        claim(signal + FALSE_RAIL, f"the false rail of input {signal}")
    for signal in network.static_outputs:
        claim(signal, f"static output {signal}")
    for gate in network.gates:
        claim(gate.instance, f"gate {gate.instance}")
    for static in network.statics:
        claim(static.instance, f"static cell {static.instance}")

    # signals driven twice are reported by the signal check, so only new ones claim
    seen = set(network.inputs)
    for gate in network.gates:
        for _, driven in gate.outputs:
            if driven.signal in seen:
                continue
            seen.add(driven.signal)
            claim(driven.signal, f"signal {driven.signal} of gate {gate.instance}")
            claim(driven.signal + FALSE_RAIL,
                  f"the false rail of signal {driven.signal} of gate {gate.instance}")


def check_signals(network: Network):
    path = network.path
    drivers: dict[str, str] = {signal: "input" for signal in network.inputs}
    for gate in network.gates:
        for _, driven in gate.outputs:
            if driven.signal in drivers:
                other = drivers[driven.signal]
                first = "the block's input" if other == "input" else f"gate {other}"
                raise BlockError(f"{path}: gate {gate.instance}: signal {driven.signal} "
                                 f"is driven twice, also by {first}")
            drivers[driven.signal] = gate.instance

    used = set()
    for gate in network.gates:
        for _, taken in gate.inputs:
            if taken.signal not in drivers:
                raise BlockError(f"{path}: gate {gate.instance}: signal {taken.signal} "
                                 "is never driven")
            used.add(taken.signal)
    for signal in network.outputs:
        if signal not in drivers:
            raise BlockError(f"{path}: output {signal} is never driven by a gate")
        if drivers[signal] == "input":
            raise BlockError(f"{path}: output {signal} is an input of the block, "
                             "not driven by a gate")
    for signal in network.inputs:
        if signal not in used:
            raise BlockError(f"{path}: input {signal} is used by no gate")
    for signal, driver in drivers.items():
        if driver != "input" and signal not in used and signal not in network.outputs:
            raise BlockError(f"{path}: gate {driver}: signal {signal} is neither "
                             "used by a gate nor an output")


def check_static(network: Network):
    """Static cells run from the clock and drive static outputs, off every rail."""
    path = network.path
    rails = {net for pair in network.pairs for net in pair}
    outputs = set(network.static_outputs)
    drivers: dict[str, str] = {}
    for static in network.statics:
        where = f"{path}: static cell {static.instance}"
        for pin, net in static.pins:
            if net in rails:
                raise BlockError(f"{where}: pin {pin} is on {net}, a rail of a dual-rail pair")
            if pin in static.inputs:
                if net != network.clock and net not in drivers and net not in outputs:
                    raise BlockError(f"{where}: pin {pin} is on {net}, which is neither "
                                     f"the clock {network.clock} nor a static output")
                continue
            if net not in outputs:
                raise BlockError(f"{where}: pin {pin} drives {net}, which is not "
                                 "in static_outputs")
            if net in drivers:
                raise BlockError(f"{where}: static output {net} is driven twice, "
                                 f"also by static cell {drivers[net]}")
            drivers[net] = static.instance

    for static in network.statics:
        for pin, net in static.pins:
            if net != network.clock and net not in drivers:
                raise BlockError(f"{path}: static cell {static.instance}: "
                                 f"net {net} on pin {pin} is never driven")
    for net in network.static_outputs:
        if net not in drivers:
            raise BlockError(f"{path}: static output {net} is never driven")


def chain(network: Network) -> list[str]:
    """The longest run of gates in series, first gate first.

    Of equal runs the first gate in the description, and then the first pin
    pair, wins, so the answer does not hang on dictionary order.
    """
    driver = {driven.signal: gate for gate in network.gates for _, driven in gate.outputs}
    longest: dict[str, list[str]] = {}
    open_gates: list[str] = []

    def visit(gate: Gate) -> list[str]:
        if gate.instance in longest:
            return longest[gate.instance]
        if gate.instance in open_gates:
            loop = open_gates[open_gates.index(gate.instance):]
            raise BlockError(f"{network.path}: gate {gate.instance}: loop through gates "
                             f"{' '.join(loop)}")
        open_gates.append(gate.instance)
        best: list[str] = []
        for _, taken in gate.inputs:
            if taken.signal in driver:
                found = visit(driver[taken.signal])
                if len(found) > len(best):
                    best = found
        open_gates.pop()
        longest[gate.instance] = [*best, gate.instance]
        return longest[gate.instance]

    best: list[str] = []
    for gate in network.gates:
        found = visit(gate)
        if len(found) > len(best):
            best = found
    return best


# ---------------------------------------------------------------------------
# outputs
# ---------------------------------------------------------------------------
def shown(path: Path) -> str:
    """A path as the command line would give it from the project root."""
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def command(network: Network, out: Path) -> str:
    return f"python3 -m atrail.block {shown(network.path)} --out {shown(out)}"


def banner(name: str, text: str, comment: str) -> str:
    rule = f"{comment} {'-' * 75}"
    return f"{rule}\n{comment} {name} -- {text}\n{rule}\n"


def verilog(network: Network, out: Path) -> str:
    inputs = [(signal, signal + FALSE_RAIL) for signal in network.inputs]
    outputs = [(signal, signal + FALSE_RAIL) for signal in network.outputs]
    internal = [pair for pair in network.pairs if pair not in inputs and pair not in outputs]
    groups = [(network.clock,), *inputs, *outputs, *((net,) for net in network.static_outputs)]

    lines = [banner(f"{network.name}.v", f"generated by {command(network, out)}", "//").rstrip(),
             "`timescale 1ns/1ps",
             "`default_nettype none",
             "",
             f"module {network.name} ("]
    lines += [f"    {', '.join(group)}," for group in groups[:-1]]
    lines += [f"    {', '.join(groups[-1])}", ");"]

    # ports, then the internal pairs
    lines.append(f"    input  wire {network.clock};")
    lines += [f"    input  wire {true}, {false};" for true, false in inputs]
    lines += [f"    output wire {true}, {false};" for true, false in outputs]
    lines += [f"    output wire {net};" for net in network.static_outputs]
    lines.append("")
    lines += [f"    wire        {true}, {false};" for true, false in internal]

    # SABL gates
    cell_width = max(len(cell.cell) for cell in (*network.gates, *network.statics))
    name_width = max(len(cell.instance) for cell in (*network.gates, *network.statics))
    lines.append("")
    for gate in network.gates:
        lines.append(instance_line(gate.cell, gate.instance, gate.pins(network.clock),
                                   cell_width, name_width))

    # static cells, each with what it is for
    for static in network.statics:
        lines.append("")
        lines += [f"    // {line}" for line in wrap(static.use, 72)]
        lines.append(instance_line(static.cell, static.instance, list(static.pins),
                                   cell_width, name_width))
    lines += ["endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def instance_line(cell: str, instance: str, pins, cell_width: int, name_width: int) -> str:
    connections = ", ".join(f".{pin}({net})" for pin, net in pins)
    return f"    {cell:<{cell_width}} {instance:<{name_width}} ({connections});"


def wrap(text: str, width: int) -> list[str]:
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line] if line else lines


def pair_list(network: Network, out: Path) -> str:
    text = banner(f"{network.name}.pairs", f"generated by {command(network, out)}", "#")
    return text + "".join(f"{true} {false}\n" for true, false in network.pairs)


def texts(network: Network, out: Path) -> dict[str, str]:
    """Every generated file, by name, as it would be written into out."""
    return {f"{network.name}.v": verilog(network, out),
            f"{network.name}.pairs": pair_list(network, out)}


def write(network: Network, out: Path) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, text in texts(network, out).items():
        (out / name).write_text(text)
        written.append(out / name)
    return written


def summary(network: Network) -> str:
    counts = network.counts()
    longest = chain(network)
    lines = [f"{network.name} ({network.path})",
             f"{'cell':<18}{'count':>6}"]
    lines += [f"{cell:<18}{counts[cell]:6d}" for cell in sorted(counts)]
    lines.append(f"{len(network.pairs)} net pairs, longest chain {len(longest)} gates: "
                 f"{' '.join(longest)}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.block")
    parser.add_argument("description", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        network = read(args.description)
        written = write(network, args.out)
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(summary(network), end="")
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
