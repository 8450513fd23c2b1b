# ---------------------------------------------------------------------------
# precharge.py -- every rail pair back at precharge each cycle
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import bisect
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import libread
from .routed import RouteError, connect, read_netlist

MODELS = Path("verilog")
LIBERTY = Path("lib/atr__tt_025C_1v80.lib")
OUT = Path("build/precharge")
CLOCK = "CLK"

# testbench timing, in ns
PERIOD = 8.0
RISE = 0.25
FALL = 0.40

# Exhaustive vectors: 2 ** 16 cycles is the most that a run is allowed.
MOST_INPUT_PAIRS = 16

FS = {"s": 10 ** 15, "ms": 10 ** 12, "us": 10 ** 9, "ns": 10 ** 6, "ps": 10 ** 3, "fs": 1}
NS = 10 ** 6
SHOWN = 2
COMPLEMENTARY = (("0", "1"), ("1", "0"))


class PrechargeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# pair list
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Pair:
    true: str
    false: str
    driver: str | None = None

    @property
    def static(self) -> bool:
        return self.driver is not None

    @property
    def name(self) -> str:
        return f"{self.true} {self.false}"


def read_pairs(path: Path) -> list[Pair]:
    """Each line TRUE FALSE, or TRUE FALSE static CELL for a static pair
    driven by CELL; blank lines and lines opening with # are skipped."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PrechargeError(f"no pairs file {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PrechargeError(f"{path} cannot be read ({error})") from None

    found, seen = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) == 1:
            raise PrechargeError(f"{where}: net {fields[0]} has no partner")
        if len(fields) == 3 or len(fields) > 4 or (len(fields) == 4 and fields[2] != "static"):
            raise PrechargeError(f"{where}: expected TRUE FALSE or TRUE FALSE static CELL, "
                                 f"found {line.strip()!r}")
        names = [name.removeprefix("\\") for name in fields[:2]]
        for name in names:
            if not name or re.search(r"[(),;{}\s]", name):
                raise PrechargeError(f"{where}: {name!r} is no net name")
            if name in seen:
                raise PrechargeError(f"{where}: net {name} is named twice "
                                     f"(first on line {seen[name]})")
            seen[name] = number
        found.append(Pair(names[0], names[1], fields[3] if len(fields) == 4 else None))
    if not found:
        raise PrechargeError(f"{path} holds no pairs")
    return found


# ---------------------------------------------------------------------------
# Liberty limit of static pairs
# ---------------------------------------------------------------------------
def largest_delay(library: libread.Library, cell: str) -> int:
    """The greatest cell_rise or cell_fall entry of any arc of the cell, in fs."""
    try:
        group = library.cell(cell)
    except libread.LibertyError as error:
        raise PrechargeError(str(error)) from None
    tables = [timing.lookup(kind)
              for pin in group.children("pin")
              for timing in pin.children("timing")
              for kind in ("cell_rise", "cell_fall")]
    values = [value for table in tables if table is not None for value in table.flat]
    if not values:
        raise PrechargeError(f"{library.path}: cell {cell} has no cell_rise or cell_fall table")
    return round(max(values) * library.time_unit * FS["s"])


def limits(pairs: list[Pair], liberty: Path) -> dict[str, int]:
    drivers = sorted({pair.driver for pair in pairs if pair.static})
    if not drivers:
        return {}
    try:
        library = libread.read(liberty)
    except libread.LibertyError as error:
        raise PrechargeError(str(error)) from None
    return {cell: largest_delay(library, cell) for cell in drivers}


# ---------------------------------------------------------------------------
# VCD reader
# ---------------------------------------------------------------------------
@dataclass
class Variable:
    name: str
    scope: str
    code: str
    width: int


@dataclass
class Trace:
    path: Path
    unit: int
    variables: dict[str, list[Variable]] = field(default_factory=dict)
    changes: dict[str, tuple[list[int], list[str]]] = field(default_factory=dict)
    end: int = 0

    def variable(self, name: str) -> Variable | None:
        """The one variable of that name; the same net under two codes is refused."""
        found = self.variables.get(name, [])
        codes = {variable.code for variable in found}
        if len(codes) > 1:
            scopes = ", ".join(f"{variable.scope}.{name}" for variable in found)
            raise PrechargeError(f"{self.path}: {name} is dumped as several variables ({scopes})")
        return found[0] if found else None

    def value(self, code: str, time: int) -> str:
        """The value just before `time`, so a change at an edge is not yet seen."""
        times, values = self.changes.get(code, ([], []))
        index = bisect.bisect_left(times, time)
        return values[index - 1] if index else "x"

    def edges(self, code: str, start: int, stop: int) -> list[int]:
        """Times of the changes after start and before stop."""
        times, _ = self.changes.get(code, ([], []))
        return times[bisect.bisect_right(times, start):bisect.bisect_left(times, stop)]


VCD_TOKEN = re.compile(r"\S+")
HEADER = {"$date", "$version", "$comment", "$timescale", "$scope", "$upscope", "$var"}
MARKERS = {"$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"}
KEYWORDS = HEADER | MARKERS | {"$enddefinitions"}
FREE_TEXT = {"$comment", "$date", "$version"}


def vcd_tokens(text: str):
    line = 1
    position = 0
    for match in VCD_TOKEN.finditer(text):
        line += text.count("\n", position, match.start())
        position = match.start()
        yield match.group(), line


def read_vcd(path: Path) -> Trace:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PrechargeError(f"no trace {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PrechargeError(f"{path} cannot be read ({error})") from None

    tokens = vcd_tokens(text)
    trace = Trace(path, 0)
    widths: dict[str, int] = {}
    scopes: list[str] = []

    # Free text runs to $end; elsewhere a keyword before $end means a lost $end.
    def section(keyword: str, line: int) -> list[str]:
        words = []
        for word, _ in tokens:
            if word == "$end":
                return words
            if word in KEYWORDS and keyword not in FREE_TEXT:
                raise PrechargeError(f"{path}:{line}: {keyword} has no $end before {word}")
            words.append(word)
        raise PrechargeError(f"{path}:{line}: file ends inside {keyword}")

    # header
    for word, line in tokens:
        where = f"{path}:{line}"
        if word == "$enddefinitions":
            section(word, line)
            break
        if word not in HEADER:
            raise PrechargeError(f"{where}: unexpected {word!r} in the header")
        words = section(word, line)
        if word == "$timescale":
            if trace.unit:
                raise PrechargeError(f"{where}: a second $timescale")
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words))
            if not match:
                raise PrechargeError(f"{where}: timescale {' '.join(words)!r} is not read")
            trace.unit = int(match.group(1)) * FS[match.group(2)]
        elif word == "$scope":
            if len(words) != 2:
                raise PrechargeError(f"{where}: $scope wants a type and a name")
            scopes.append(words[1])
        elif word == "$upscope":
            if not scopes:
                raise PrechargeError(f"{where}: $upscope outside any scope")
            scopes.pop()
        elif word == "$var":
            if len(words) not in (4, 5) or not words[1].isdigit() or int(words[1]) < 1:
                raise PrechargeError(f"{where}: $var wants a type, a width, a code and a name")
            width, code, name = int(words[1]), words[2], "".join(words[3:]).removeprefix("\\")
            if widths.setdefault(code, width) != width:
                raise PrechargeError(f"{where}: code {code} is declared with two widths")
            variable = Variable(name, ".".join(scopes), code, width)
            trace.variables.setdefault(name, []).append(variable)
    else:
        raise PrechargeError(f"{path}: no $enddefinitions, the header is cut short")
    if not trace.unit:
        raise PrechargeError(f"{path}: no $timescale")
    if scopes:
        raise PrechargeError(f"{path}: scope {'.'.join(scopes)} is never closed")
    if not widths:
        raise PrechargeError(f"{path}: no variables")

    # value changes
    time = None
    for word, line in tokens:
        where = f"{path}:{line}"
        if word.startswith("#"):
            if not word[1:].isdigit():
                raise PrechargeError(f"{where}: time {word!r} is not read")
            stamp = int(word[1:]) * trace.unit
            if time is not None and stamp < time:
                raise PrechargeError(f"{where}: time {word} goes back")
            time = stamp
            continue
        if word == "$comment":
            section(word, line)
            continue
        if word in MARKERS:
            continue
        if word.startswith("$"):
            raise PrechargeError(f"{where}: unexpected {word!r} among the value changes")
        if time is None:
            raise PrechargeError(f"{where}: value change before the first time")
        if word[0] in "bBrR":
            value = word[1:]
            code = next(tokens, (None, line))[0]
            if code is None:
                raise PrechargeError(f"{where}: file ends after value {word}")
            if word[0] in "bB" and not re.fullmatch(r"[01xXzZ]+", value):
                raise PrechargeError(f"{where}: {word!r} is no vector value")
            if word[0] in "rR":
                try:
                    float(value)
                except ValueError:
                    raise PrechargeError(f"{where}: {word!r} is no real value") from None
            value = value.lower()
        elif word[0] in "01xXzZ" and len(word) > 1:
            value, code = word[0].lower(), word[1:]
        else:
            raise PrechargeError(f"{where}: value change {word!r} is not read")
        if code not in widths:
            raise PrechargeError(f"{where}: code {code} is not declared")
        times, values = trace.changes.setdefault(code, ([], []))
        if times and times[-1] == time:
            values[-1] = value
        else:
            times.append(time)
            values.append(value)
    if time is None:
        raise PrechargeError(f"{path}: no time stamp after the header")
    trace.end = time
    return trace


# ---------------------------------------------------------------------------
# judgement
# ---------------------------------------------------------------------------
@dataclass
class Verdict:
    pair: Pair
    failures: list[str] = field(default_factory=list)
    longest: tuple[int, int] | None = None
    limit: int | None = None

    @property
    def passed(self) -> bool:
        return not self.failures


@dataclass
class Cycle:
    rise: int
    fall: int


@dataclass
class Result:
    trace: Path
    clock: str
    vectors: int
    cycles: list[Cycle]
    verdicts: list[Verdict]
    failures: list[str] = field(default_factory=list)
    settle: dict[str, tuple[int, str, int] | None] = field(default_factory=dict)

    @property
    def failed(self) -> int:
        return len(self.failures) + sum(len(verdict.failures) for verdict in self.verdicts)

    @property
    def passed(self) -> bool:
        return self.failed == 0


def ns(time: int) -> str:
    return f"{time / NS:.4f} ns"


def clock_cycles(trace: Trace, clock: str) -> tuple[list[Cycle], list[int]]:
    """Whole cycles (a rising edge and the falling edge after it), and every
    rising edge, each of which ends a precharge phase."""
    variable = trace.variable(clock)
    if variable is None:
        raise PrechargeError(f"{trace.path}: clock {clock} is not in the trace")
    if variable.width != 1:
        raise PrechargeError(f"{trace.path}: clock {clock} is {variable.width} bits wide")
    times, values = trace.changes.get(variable.code, ([], []))
    cycles, rises = [], []
    level = None
    for time, value in zip(times, values):
        if value not in "01":
            raise PrechargeError(f"{trace.path}: clock {clock} is {value} at {ns(time)}")
        if level == "0" and value == "1":
            rises.append(time)
        elif level == "1" and value == "0" and rises:
            cycles.append(Cycle(rises[-1], time))
        level = value
    return cycles, rises


def rail_codes(trace: Trace, pair: Pair, verdict: Verdict) -> tuple[str, str] | None:
    variables = [trace.variable(pair.true), trace.variable(pair.false)]
    for net, variable, other in zip((pair.true, pair.false), variables, variables[::-1]):
        if variable is None:
            partner = pair.false if net == pair.true else pair.true
            if other is None:
                verdict.failures.append(f"{net} is not in the trace")
            else:
                verdict.failures.append(f"{partner} is in the trace without its partner {net}")
        elif variable.width != 1:
            verdict.failures.append(f"{net} is {variable.width} bits wide, not one rail")
    if verdict.failures:
        return None
    return variables[0].code, variables[1].code


def judge_precharged(trace: Trace, codes, verdict: Verdict, cycles: list[Cycle], rises: list[int]):
    ends = [(time, number, "precharge") for number, time in enumerate(rises)]
    ends += [(cycle.fall, number, "evaluation") for number, cycle in enumerate(cycles)]
    nets = (verdict.pair.true, verdict.pair.false)
    for time, number, phase in sorted(ends):
        values = tuple(trace.value(code, time) for code in codes)
        where = f"cycle {number} {phase} end ({ns(time)})"
        unknown = [f"{net} is {value}" for net, value in zip(nets, values) if value not in "01"]
        if unknown:
            verdict.failures.append(f"{where}: {', '.join(unknown)}")
        elif phase == "precharge" and values != ("0", "0"):
            verdict.failures.append(f"{where}: ({values[0]}, {values[1]}), expected (0, 0)")
        elif phase == "evaluation" and values not in COMPLEMENTARY:
            verdict.failures.append(f"{where}: ({values[0]}, {values[1]}), "
                                    "expected exactly one rail high")


def judge_static(trace: Trace, codes, verdict: Verdict, cycles: list[Cycle], rises: list[int],
                 limit: int):
    """From the first capture (the falling edge of the first whole cycle) on,
    no phase end may see x or z, and no window off (0, 1) and (1, 0) may last
    longer than the limit, whether or not it spans a phase end."""
    verdict.limit = limit
    if not cycles:
        return
    capture = cycles[0].fall
    nets = (verdict.pair.true, verdict.pair.false)
    ends = sorted([time for time in rises if time > capture] + [cycle.fall for cycle in cycles[1:]])
    for time in ends:
        values = tuple(trace.value(code, time) for code in codes)
        unknown = [f"{net} is {value}" for net, value in zip(nets, values) if value not in "01"]
        if unknown:
            verdict.failures.append(f"phase end at {ns(time)}: {', '.join(unknown)}")

    # A change at time t is seen from t + 1 fs on.
    points = sorted({capture, *(time for code in codes
                                for time in trace.edges(code, capture, trace.end + 1))})
    windows, opened = [], None
    for time in points:
        values = tuple(trace.value(code, time + 1) for code in codes)
        if values in COMPLEMENTARY and opened is not None:
            windows.append((*opened, time - opened[0]))
            opened = None
        elif values not in COMPLEMENTARY and opened is None:
            opened = (time, values)
    if opened is not None:
        windows.append((*opened, trace.end - opened[0]))

    for start, values, width in windows:
        if verdict.longest is None or width > verdict.longest[1]:
            verdict.longest = (start, width)
        if width > limit:
            verdict.failures.append(f"({values[0]}, {values[1]}) for {ns(width)} from {ns(start)}, "
                                    f"longer than the {ns(limit)} of {verdict.pair.driver}")


def settle_times(trace: Trace, pairs: list[Pair], cycles: list[Cycle], rises: list[int]):
    """The latest rail change after each clock edge and before the next one,
    over the precharged pairs: (delay, net, cycle)."""
    latest: dict[str, tuple[int, str, int] | None] = {"evaluation": None, "precharge": None}
    for pair in pairs:
        if pair.static:
            continue
        for net in (pair.true, pair.false):
            variable = trace.variable(net)
            if variable is None:
                continue
            for number, cycle in enumerate(cycles):
                following = bisect.bisect_right(rises, cycle.fall)
                stop = rises[following] if following < len(rises) else trace.end + 1
                for phase, start, end in (("evaluation", cycle.rise, cycle.fall),
                                          ("precharge", cycle.fall, stop)):
                    edges = trace.edges(variable.code, start, end)
                    if edges:
                        delay = edges[-1] - start
                        if latest[phase] is None or delay > latest[phase][0]:
                            latest[phase] = (delay, net, number)
    return latest


def judge(trace: Trace, pairs: list[Pair], vectors: int, clock: str = CLOCK,
          liberty: Path = LIBERTY) -> Result:
    if vectors < 1:
        raise PrechargeError(f"{vectors} vectors: the check needs at least one cycle")
    bounds = limits(pairs, liberty)
    cycles, rises = clock_cycles(trace, clock)
    result = Result(trace.path, clock, vectors, cycles, [])
    if len(cycles) < vectors:
        result.failures.append(f"the trace holds {len(cycles)} whole cycles of {clock}, "
                               f"fewer than the {vectors} vectors need")

    for pair in pairs:
        verdict = Verdict(pair)
        result.verdicts.append(verdict)
        codes = rail_codes(trace, pair, verdict)
        if codes is None:
            continue
        if pair.static:
            judge_static(trace, codes, verdict, cycles, rises, bounds[pair.driver])
        else:
            judge_precharged(trace, codes, verdict, cycles, rises)
    result.settle = settle_times(trace, pairs, cycles, rises)
    return result


def report(result: Result, block: str | None = None, notes: tuple[str, ...] = ()) -> str:
    width = max(len(verdict.pair.name) for verdict in result.verdicts) + 2
    subject = f"block {block}" if block else f"trace {result.trace}"
    lines = [f"{subject}, trace {result.trace}" if block else subject]
    for verdict in result.verdicts:
        kind = f"static, {verdict.pair.driver}" if verdict.pair.static else "precharged"
        if verdict.passed:
            detail = kind
            if verdict.longest is not None:
                detail += f", longest window {ns(verdict.longest[1])} against {ns(verdict.limit)}"
            lines.append(f"pass  {verdict.pair.name:<{width}}{detail}")
            continue
        count = len(verdict.failures)
        shown = "; ".join(verdict.failures[:SHOWN])
        more = f"; and {count - SHOWN} more" if count > SHOWN else ""
        lines.append(f"FAIL  {verdict.pair.name:<{width}}{kind}, {count} "
                     f"failure{'s' * (count != 1)}: {shown}{more}")
    lines += [f"FAIL  {failure}" for failure in result.failures]

    for phase, edge in (("evaluation", "rises"), ("precharge", "falls")):
        latest = result.settle.get(phase)
        if latest is not None:
            delay, net, cycle = latest
            lines.append(f"latest rail change in {phase}: {ns(delay)} after {result.clock} {edge} "
                         f"({net}, cycle {cycle})")

    lines += [f"note: {note}" for note in notes]

    static = sum(pair.pair.static for pair in result.verdicts)
    lines.append(f"pairs {len(result.verdicts)} ({len(result.verdicts) - static} precharged, "
                 f"{static} static), cycles {len(result.cycles)}, vectors {result.vectors}, "
                 f"failures {result.failed}")
    lines.append(f"{subject}: {'PASS' if result.passed else 'FAIL'}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# testbench
# ---------------------------------------------------------------------------
def verilog_name(name: str) -> str:
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


@dataclass
class Bench:
    block: str
    text: str
    inputs: list[Pair]
    cells: list[str]
    notes: list[str] = field(default_factory=list)

    @property
    def vectors(self) -> int:
        return 2 ** len(self.inputs)


def testbench(netlist: Path, pairs: list[Pair], clock: str = CLOCK, vcd: str = "trace.vcd") -> Bench:
    try:
        design = read_netlist(netlist)
    except RouteError as error:
        raise PrechargeError(str(error)) from None
    module = design.module
    ports = module.ports

    if ports.get(clock) != "input":
        raise PrechargeError(f"{netlist}: block {module.name} has no input port {clock}")
    for pair in pairs:
        for net in (pair.true, pair.false):
            if net not in module.nets:
                raise PrechargeError(f"{netlist}: block {module.name}: net {net} of pair "
                                     f"{pair.name} is not in the netlist")
    inputs = []
    for pair in pairs:
        directions = (ports.get(pair.true), ports.get(pair.false))
        if "input" not in directions:
            continue
        if directions != ("input", "input"):
            other = pair.false if directions[0] == "input" else pair.true
            kind = f"{ports[other]} port" if other in ports else "wire"
            raise PrechargeError(f"{netlist}: block {module.name}: pair {pair.name} joins "
                                 f"an input port to the {kind} {other}")
        if pair.static:
            raise PrechargeError(f"{netlist}: block {module.name}: input pair {pair.name} is "
                                 "marked static, and the testbench drives precharged inputs only")
        inputs.append(pair)
    driven = {clock} | {net for pair in inputs for net in (pair.true, pair.false)}
    loose = [port for port in module.header if ports[port] != "output" and port not in driven]
    if loose:
        raise PrechargeError(f"{netlist}: block {module.name}: {ports[loose[0]]} port {loose[0]} "
                             "is in no pair, so the testbench cannot drive it")
    if not inputs:
        raise PrechargeError(f"{netlist}: block {module.name} has no input pair")
    if len(inputs) > MOST_INPUT_PAIRS:
        raise PrechargeError(f"{netlist}: block {module.name} has {len(inputs)} input pairs, "
                             f"more than the {MOST_INPUT_PAIRS} that exhaustive vectors allow")
    check_drivers(netlist, design, pairs)

    count = len(inputs)
    bus = f"[{count - 1}:0]"
    connections = [f".{verilog_name(clock)}(CLK)"]
    for bit, pair in enumerate(inputs):
        connections.append(f".{verilog_name(pair.true)}(rails[{bit}]), "
                           f".{verilog_name(pair.false)}(rails_n[{bit}])")
    connections += [f".{verilog_name(port)}()" for port in module.header if ports[port] == "output"]
    dumped = [clock] + [net for pair in pairs for net in (pair.true, pair.false)]

    name = f"{module.name}_precharge_tb"
    lines = [
        "// " + "-" * 75,
        f"// {name}.v -- generated by python3 -m atrail.precharge from {netlist}",
        "// " + "-" * 75,
        "`timescale 1ns/1ps",
        "",
        f"module {name};",
        f"    localparam real    PERIOD  = {PERIOD:.2f};",
        f"    localparam real    RISE    = {RISE:.2f};",
        f"    localparam real    FALL    = {FALL:.2f};",
        f"    localparam integer VECTORS = {2 ** count};",
        "",
        f"    reg  {'':<{len(bus)}} CLK     = 1'b0;",
        f"    reg  {bus} rails   = {count}'b0;",
        f"    reg  {bus} rails_n = {count}'b0;",
        f"    integer{'':<{len(bus) - 2}} vector;",
        "",
        f"    {verilog_name(module.name)} dut (",
        *[f"        {connection}{',' if k < len(connections) - 1 else ''}"
          for k, connection in enumerate(connections)],
        "    );",
        "",
        "    initial begin",
        f'        $dumpfile("{vcd}");',
        "        $dumpvars(0,",
        *[f"            dut.{verilog_name(net)}{',' if k < len(dumped) - 1 else ''}"
          for k, net in enumerate(dumped)],
        "        );",
        "    end",
        "",
        "    // The input rails rise RISE after CLK rises and fall FALL after it",
        "    // falls, as an upstream SABL gate's outputs would.",
        "    initial begin",
        "        for (vector = 0; vector < VECTORS; vector = vector + 1) begin",
        "            #(PERIOD / 2) CLK = 1'b1;",
        f"            rails   <= #(RISE) vector[{count - 1}:0];",
        f"            rails_n <= #(RISE) ~vector[{count - 1}:0];",
        "            #(PERIOD / 2) CLK = 1'b0;",
        f"            rails   <= #(FALL) {count}'b0;",
        f"            rails_n <= #(FALL) {count}'b0;",
        "        end",
        "",
        "        // closing precharge, judged at the next rising edge",
        "        #(PERIOD / 2) CLK = 1'b1;",
        "        #(PERIOD / 4) $finish;",
        "    end",
        "endmodule",
    ]
    used = sorted({instance.cell for instance in module.instances.values()})
    return Bench(module.name, "\n".join(lines) + "\n", inputs, used)


def check_drivers(netlist: Path, design, pairs: list[Pair]):
    """Both rails of a static pair come from the cell that the pair list names."""
    static = [pair for pair in pairs if pair.static]
    if not static:
        return
    try:
        graph = connect(design)
    except RouteError as error:
        raise PrechargeError(str(error)) from None
    for pair in static:
        for net in (pair.true, pair.false):
            ends = graph.drivers.get(net, [])
            cells = sorted({end.cell or f"port {end.pin}" for end in ends})
            if cells != [pair.driver]:
                raise PrechargeError(f"{netlist}: block {design.module.name}: static pair "
                                     f"{pair.name} names {pair.driver}, and {net} is driven by "
                                     f"{', '.join(cells) or 'nothing'}")


# ---------------------------------------------------------------------------
# simulation
# ---------------------------------------------------------------------------
def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise PrechargeError(f"{name} is not on PATH")
    return path


def simulate(netlist: Path, pairs: list[Pair], out: Path, models: Path = MODELS,
             clock: str = CLOCK) -> tuple[Bench, Path]:
    out.mkdir(parents=True, exist_ok=True)
    vcd = out / "trace.vcd"
    vcd.unlink(missing_ok=True)
    bench = testbench(netlist, pairs, clock, vcd.name)
    sources = []
    for cell in bench.cells:
        model = models / f"{cell}.v"
        if not model.is_file():
            raise PrechargeError(f"{netlist}: cell {cell} has no model {model}")
        sources.append(model.resolve())
    path = out / f"{bench.block}_precharge_tb.v"
    path.write_text(bench.text)

    binary = out / "trace.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-gspecify", "-s",
                               f"{bench.block}_precharge_tb", "-o", str(binary.resolve()),
                               *map(str, sources), str(netlist.resolve()), str(path.resolve())],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise PrechargeError(f"iverilog failed on {netlist} with the models of {models}:\n"
                             f"{compiled.stderr.strip()}")
    skipped = compiled.stderr.count("Timing checks are not supported")
    if skipped:
        bench.notes.append(f"Icarus applies none of the {skipped} timing checks ($setup, $hold, "
                           "$width) of the models")
    run = subprocess.run([tool("vvp"), "-n", str(binary.resolve())], cwd=out,
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise PrechargeError(f"vvp failed on {path}:\n{(run.stderr or run.stdout).strip()}")
    if not vcd.is_file():
        raise PrechargeError(f"vvp wrote no trace {vcd}")
    return bench, vcd


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.precharge")
    parser.add_argument("netlist", type=Path, nargs="?")
    parser.add_argument("pairs", type=Path)
    parser.add_argument("--vcd", type=Path)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--models", type=Path, default=MODELS)
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--clock", default=CLOCK)
    args = parser.parse_args(argv)

    if (args.vcd is None) == (args.netlist is None):
        parser.error("give either NETLIST or --vcd FILE")
    if args.vcd is not None and args.cycles is None:
        parser.error("--vcd needs --cycles")
    if args.netlist is not None and args.cycles is not None:
        parser.error("--cycles goes with --vcd; a netlist run takes every vector")

    try:
        pairs = read_pairs(args.pairs)
        notes = []
        if args.vcd is not None:
            block, vcd, vectors = None, args.vcd, args.cycles
        else:
            bench, vcd = simulate(args.netlist, pairs, args.out, args.models, args.clock)
            block, vectors, notes = bench.block, bench.vectors, bench.notes
            print(f"simulated {bench.vectors} vectors of {block} at a {PERIOD:g} ns period "
                  f"into {vcd}")
        result = judge(read_vcd(vcd), pairs, vectors, args.clock, args.lib)
    except PrechargeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    text = report(result, block, tuple(notes))
    print(text, end="")
    if args.vcd is None:
        (args.out / "precharge.txt").write_text(text)
    return 0 if result.passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
