# ---------------------------------------------------------------------------
# verilog.py -- behavioural Verilog models written from the Liberty
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from atrail import cells, corners, libread
from atrail.cells import FunctionError, parse_function, pins_of

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / corners.corner("tt").liberty
OUT = Path("build/verilog")
TYPICAL = corners.corner("tt").label
OPERATORS = {"and": " & ", "or": " | ", "xor": " ^ "}


class VerilogError(RuntimeError):
    pass


def expression(tree, parent: str | None = None) -> str:
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return f"1'b{tree[1]}"
    if kind == "not":
        return f"~{expression(tree[1], 'not')}"
    text = OPERATORS[kind].join(expression(operand, kind) for operand in tree[1:])
    return text if parent in (None, kind) else f"({text})"


# Cells

@dataclass
class Model:
    """One cell as its description and its Liberty give it."""

    name: str
    kind: str
    inputs: tuple[str, ...]
    outputs: dict[str, tuple]
    supplies: tuple[str, ...]
    liberty: libread.Group
    library: libread.Library
    clock: str | None = None

    def fail(self, message: str):
        raise VerilogError(f"cell {self.name}: {self.library.path}: {message}")


def load(name: str, library: libread.Library, root: Path = ROOT) -> Model:
    # A model needs no size, so the committed LEF, which a new cell lacks, is not read.
    _, description = cells.read_description(name, root)
    try:
        liberty = library.cell(name)
    except libread.LibertyError:
        raise VerilogError(f"cell {name}: no cell {name} in the Liberty {library.path}") from None

    def fail(message: str):
        raise VerilogError(f"cell {name}: {library.path}: {message}")

    # signal pins
    clock = (description.clock,) if description.kind == "sabl" else ()
    inputs = (*description.inputs, *clock)
    pins = {pin.name: pin for pin in liberty.children("pin")}
    expected = (*inputs, *description.outputs)
    if set(pins) != set(expected):
        fail(f"pins {', '.join(sorted(pins)) or 'none'} differ from the description's "
             f"{', '.join(expected) or 'none'}")
    for pin in inputs:
        if pins[pin].get("direction") != "input":
            fail(f"pin {pin} is not an input")
    for pin in clock:
        if pins[pin].get("clock") != "true":
            fail(f"pin {pin} is not marked clock : true")

    # output functions
    outputs = {}
    for pin, described in description.outputs.items():
        if pins[pin].get("direction") != "output":
            fail(f"pin {pin} is not an output")
        text = pins[pin].get("function")
        if text is None:
            fail(f"output {pin} has no function")
        label = f"function {pin} = {text!r}"
        if clock:
            text = next_state(fail, liberty, pin, text, description.clock)
            label = f"next_state {text!r} of output {pin}"
        try:
            tree = parse_function(text)
        except FunctionError as error:
            fail(f"output {pin}: {error}")
        unknown = pins_of(tree) - set(description.inputs)
        if unknown:
            fail(f"{label} names {', '.join(sorted(unknown))}, "
                 "which is no input pin of the cell")
        reference = parse_function(described)
        for state in description.states():
            if cells.value(tree, state) != cells.value(reference, state):
                fail(f"{label} differs from the description's {described!r} at {state}")
        outputs[pin] = tree

    # power pins
    supplies = [pin.name for pin in liberty.children("pg_pin")]
    strange = sorted(set(supplies) - set(cells.SUPPLIES))
    if strange:
        fail(f"power pins {', '.join(strange)} are not among {', '.join(cells.SUPPLIES)}")
    supplies = tuple(pin for pin in cells.SUPPLIES if pin in supplies)

    return Model(name, description.kind, inputs, outputs, supplies, liberty, library,
                 description.clock)


def next_state(fail, liberty: libread.Group, pin: str, function: str, clock: str) -> str:
    """The next state of the ff that a clocked output reads, once its clock and
    clear are checked."""
    states = {group.name: group for group in liberty.children("ff")}
    flop = states.get(function.strip())
    if flop is None:
        fail(f"output {pin} has function {function!r}, which names no ff state "
             f"({', '.join(states) or 'no ff in the cell'})")

    where = f"ff ({', '.join(flop.names)}) of output {pin}"
    for attribute in ("clocked_on", "next_state", "clear"):
        if flop.get(attribute) is None:
            fail(f"{where} has no {attribute}")
    if "preset" in flop.attributes:
        fail(f"{where} has a preset, which a SABL gate does not have")

    for attribute, expected in (("clocked_on", {0: 0, 1: 1}), ("clear", {0: 1, 1: 0})):
        text = flop.get(attribute)
        try:
            tree = parse_function(text)
        except FunctionError as error:
            fail(f"{where}: {error}")
        if (pins_of(tree) != {clock}
                or any(cells.value(tree, {clock: level}) != value
                       for level, value in expected.items())):
            wanted = clock if attribute == "clocked_on" else f"!{clock}"
            fail(f"{where} has {attribute} {text!r}, not {wanted!r}")
    return flop.get("next_state")


# Delays

def entry(table: libread.Table) -> float:
    return table.at(*table.middle)


def greatest(tables: list[libread.Table]) -> float:
    return max(entry(table) for table in tables)


def arc_delays(model: Model, pin: str, related: str) -> tuple[float, float, str]:
    """Greatest rise and fall delay in ns over the arcs from `related` to `pin`,
    and the index values of the entry."""
    output = model.liberty.child("pin", pin)
    arcs = [timing for timing in output.children("timing")
            if related in timing.get("related_pin", "").split()]
    if not arcs:
        model.fail(f"no timing arc {related} -> {pin}")

    delays = {}
    for kind in ("cell_rise", "cell_fall"):
        tables = [arc.lookup(kind) for arc in arcs]
        if None in tables:
            model.fail(f"arc {related} -> {pin} has no {kind}")
        delays[kind] = greatest(tables) * model.library.time_unit / 1e-9
        if delays[kind] < 0:
            model.fail(f"{kind} of {related} -> {pin} is negative "
                       f"({delays[kind]:.4f} ns) at the middle entry")
    first = arcs[0].lookup("cell_rise")
    return delays["cell_rise"], delays["cell_fall"], point(model.library, first)


def point(library: libread.Library, table: libread.Table) -> str:
    """Input transition and output load of a table's middle entry."""
    if len(table.indices) != 2:
        return ""
    slew = table.index_1[table.middle[0]] * library.time_unit / 1e-9
    load = table.index_2[table.middle[1]] * library.capacitance_unit / 1e-12
    return f"{slew:g} ns, {load:g} pF"


# Clocked arcs

def clock_arcs(model: Model, pin: str, timing_type: str) -> list[libread.Group]:
    arcs = [timing for timing in model.liberty.child("pin", pin).children("timing")
            if model.clock in timing.get("related_pin", "").split()
            and timing.get("timing_type") == timing_type]
    if not arcs:
        model.fail(f"no {timing_type} arc {model.clock} -> {pin}")
    return arcs


def audit_arcs(model: Model) -> None:
    """Fail on any arc that the SABL model has no place for."""
    for pin in model.liberty.children("pin"):
        if pin.name == model.clock:
            taken = ()
        elif pin.name in model.outputs:
            taken = ("rising_edge", "clear")
        else:
            taken = ("setup_rising", "hold_rising")
        for timing in pin.children("timing"):
            related = timing.get("related_pin", "")
            kind = timing.get("timing_type", "combinational")
            if related.split() != [model.clock] or kind not in taken:
                model.fail(f"the SABL model takes no {kind} arc {related or 'from nowhere'} "
                           f"-> {pin.name}")


def clocked_delay(model: Model, pin: str, timing_type: str,
                  kind: str) -> tuple[float, libread.Table]:
    """Greatest delay in ns over the clock's arcs of one type, and its table."""
    tables = [arc.lookup(kind) for arc in clock_arcs(model, pin, timing_type)]
    if None in tables:
        model.fail(f"{timing_type} arc {model.clock} -> {pin} has no {kind}")
    table = max(tables, key=entry)
    delay = entry(table) * model.library.time_unit / 1e-9
    if delay < 0:
        model.fail(f"{kind} of {timing_type} arc {model.clock} -> {pin} is negative "
                   f"({delay:.4f} ns) at the middle entry")
    return delay, table


def constraint(model: Model, pin: str, timing_type: str, kind: str) -> float:
    """Greatest entry in ns of a scalar or 2 by 2 constraint against the clock."""
    limits = []
    for arc in clock_arcs(model, pin, timing_type):
        table = arc.lookup(kind)
        if table is None:
            model.fail(f"{timing_type} arc {model.clock} -> {pin} has no {kind}")
        if table.shape not in ((), (2, 2)):
            shape = " by ".join(map(str, table.shape))
            model.fail(f"{kind} of {timing_type} arc {model.clock} -> {pin} is {shape}, "
                       "neither a scalar nor 2 by 2")
        limits.append(max(table.flat))
    return max(limits) * model.library.time_unit / 1e-9


def pulse_width(model: Model, attribute: str) -> float:
    text = model.liberty.child("pin", model.clock).get(attribute)
    if text is None:
        model.fail(f"clock {model.clock} has no {attribute}")
    try:
        width = float(text) * model.library.time_unit / 1e-9
    except ValueError:
        model.fail(f"{attribute} {text!r} of clock {model.clock} is not a number")
    if width <= 0:
        model.fail(f"{attribute} of clock {model.clock} is {width:g} ns")
    return width


# Module bodies, one writer per cell kind

def static_body(model: Model) -> list[str]:
    lines = [f"    assign {pin} = {expression(tree)};" for pin, tree in model.outputs.items()]

    paths = []
    for pin, tree in model.outputs.items():
        for related in (name for name in model.inputs if name in pins_of(tree)):
            rise, fall, where = arc_delays(model, pin, related)
            paths.append((f"({related} => {pin})", f"({rise:.3f}, {fall:.3f});", where))
    if not paths:
        return lines
    widths = [max(len(row[column]) for row in paths) for column in range(2)]
    lines += [
        "",
        "    specify",
        "        // (rise, fall) in ns: the greatest cell_rise and cell_fall over",
        "        // the arcs of each path, at the middle entry of each table,",
        "        // index_1[(n - 1) / 2] (input transition) and index_2[(n - 1) / 2]",
        "        // (output load), rounded down when n is even",
        *(f"        {path:<{widths[0]}} = {delays:<{widths[1]}}  // {where}" if where
          else f"        {path:<{widths[0]}} = {delays}"
          for path, delays, where in paths),
        "    endspecify",
    ]
    return lines


def sabl_body(model: Model) -> list[str]:
    clock = model.clock
    data = [pin for pin in model.inputs if pin != clock]
    if not data or not model.outputs:
        model.fail("a sabl cell needs data inputs and outputs")
    audit_arcs(model)

    name_width = max(len(pin) for pin in model.outputs)
    lines = [f"    assign {pin:<{name_width}} = {clock} & ({expression(tree)});"
             for pin, tree in model.outputs.items()]

    # clock to output
    paths = []
    for pin in model.outputs:
        rise, rise_table = clocked_delay(model, pin, "rising_edge", "cell_rise")
        fall, fall_table = clocked_delay(model, pin, "clear", "cell_fall")
        where = point(model.library, rise_table)
        if point(model.library, fall_table) != where:
            where = f"rise at {where}, fall at {point(model.library, fall_table)}"
        paths.append((f"({clock} => {pin})", f"({rise:.3f}, {fall:.3f});", where))

    # setup and hold
    checks = []
    for pin in data:
        for timing_type, task in (("setup_rising", "$setup"), ("hold_rising", "$hold")):
            for kind, edge in (("rise_constraint", "posedge"), ("fall_constraint", "negedge")):
                limit = constraint(model, pin, timing_type, kind)
                events = [f"{edge} {pin}", f"posedge {clock}"]
                if task == "$hold":
                    events.reverse()
                note = f"{limit:.4f} ns in the Liberty" if limit < 0 else ""
                checks.append((f"{task}({', '.join(events)},", f"{max(limit, 0):.3f});", note))

    # clock pulse widths
    widths = [(f"$width({edge} {clock},", f"{pulse_width(model, attribute):.3f});", "")
              for edge, attribute in (("posedge", "min_pulse_width_high"),
                                      ("negedge", "min_pulse_width_low"))]

    clamped = any(note for _, _, note in checks)
    lines += [
        "",
        "    specify",
        "        // (rise, fall) in ns: the greatest cell_rise over the rising_edge",
        "        // arcs and cell_fall over the clear arcs of each output, at the",
        "        // middle entry of each table, index_1[(n - 1) / 2] (clock transition)",
        "        // and index_2[(n - 1) / 2] (output load), rounded down when n is even",
        *columns(paths, " = "),
        "        // no paths from the data rails: the Liberty has no data-to-output arc",
        "",
        "        // limits in ns: the greatest entry of setup_rising and hold_rising,",
        "        // rise_constraint for a rising rail and fall_constraint for a falling one",
        *(["        // $setup and $hold take no negative limit, so those are written as 0"]
          if clamped else []),
        *columns(checks, " "),
        "",
        "        // min_pulse_width_high and min_pulse_width_low in ns",
        *columns(widths, " "),
        "    endspecify",
    ]
    return lines


def columns(rows: list[tuple[str, str, str]], joint: str) -> list[str]:
    """Specify lines with their parts and trailing comments aligned."""
    first = max(len(row[0]) for row in rows)
    second = max(len(row[1]) for row in rows)
    return [f"        {left:<{first}}{joint}{right:<{second}}  // {note}" if note
            else f"        {left:<{first}}{joint}{right}"
            for left, right, note in rows]


def tie_body(model: Model) -> list[str]:
    lines = []
    for pin, tree in model.outputs.items():
        if tree[0] != "const":
            model.fail(f"tie output {pin} has a function that is not a constant")
        lines.append(f"    assign {pin} = {expression(tree)};")
    return lines


def empty_body(model: Model) -> list[str]:
    if model.outputs or model.inputs:
        model.fail(f"a {model.kind} cell has signal pins")
    return []


WRITERS = {"static": static_body, "tie": tie_body, "tap": empty_body, "fill": empty_body,
           "sabl": sabl_body}


# Files

def shown(path: Path) -> str:
    """The path relative to the repository, or its name alone."""
    path = path.resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def module_text(model: Model) -> str:
    writer = WRITERS.get(model.kind)
    if writer is None:
        model.fail(f"no Verilog writer for cell kind {model.kind!r}")
    body = writer(model)

    signals = [*model.inputs, *model.outputs]
    ports = [f"    {', '.join(signals)}"] if signals else []
    if model.supplies:
        comma = ", " if signals else ""
        ports += ["`ifdef USE_POWER_PINS", f"    {comma}{', '.join(model.supplies)}", "`endif"]

    declarations = [f"    input  {pin};" for pin in model.inputs]
    declarations += [f"    output {pin};" for pin in model.outputs]
    if model.supplies:
        declarations += ["`ifdef USE_POWER_PINS",
                         *(f"    inout  {pin};" for pin in model.supplies),
                         "`endif"]

    rule = "// " + "-" * 75
    lines = [
        rule,
        f"// {model.name}.v -- generated from the Liberty by make verilog (atrail.verilog)",
        rule,
        f"// Liberty {shown(model.library.path)}, library {model.library.name}",
        "",
        "`timescale 1ns/1ps",
        "",
        "`celldefine",
        f"module {model.name} (",
        *ports,
        ");",
        *declarations,
        *([""] + body if body else []),
        "endmodule",
        "`endcelldefine",
    ]
    return "\n".join(lines) + "\n"


def read_library(path: Path) -> libread.Library:
    library = libread.read(path)
    if TYPICAL not in library.name:
        raise VerilogError(f"{path}: library {library.name} is not the typical corner "
                           f"{TYPICAL}; specify delays come from the typical Liberty")
    return library


def write(names: list[str], liberty: Path = LIBERTY, out: Path = OUT,
          root: Path = ROOT) -> list[Path]:
    try:
        library = read_library(Path(liberty))
    except (libread.LibertyError, VerilogError) as error:
        raise VerilogError(f"cell {', '.join(names)}: {error}") from None
    texts = {name: module_text(load(name, library, root)) for name in names}

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, content in texts.items():
        path = out / f"{name}.v"
        path.write_text(content)
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.verilog")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        for path in write(args.cells, args.lib, args.out):
            print(path)
    except (VerilogError, libread.LibertyError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
