# ---------------------------------------------------------------------------
# verilog.py -- behavioural Verilog models written from the Liberty
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import itertools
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

    def fail(self, message: str):
        raise VerilogError(f"cell {self.name}: {self.library.path}: {message}")


def load(name: str, library: libread.Library, root: Path = ROOT) -> Model:
    description = cells.load(name, root)
    try:
        liberty = library.cell(name)
    except libread.LibertyError:
        raise VerilogError(f"cell {name}: no cell {name} in the Liberty {library.path}") from None

    def fail(message: str):
        raise VerilogError(f"cell {name}: {library.path}: {message}")

    # signal pins
    pins = {pin.name: pin for pin in liberty.children("pin")}
    expected = (*description.inputs, *description.outputs)
    if set(pins) != set(expected):
        fail(f"pins {', '.join(sorted(pins)) or 'none'} differ from the description's "
             f"{', '.join(expected) or 'none'}")
    for pin in description.inputs:
        if pins[pin].get("direction") != "input":
            fail(f"pin {pin} is not an input")

    # output functions
    outputs = {}
    for pin, described in description.outputs.items():
        if pins[pin].get("direction") != "output":
            fail(f"pin {pin} is not an output")
        text = pins[pin].get("function")
        if text is None:
            fail(f"output {pin} has no function")
        try:
            tree = parse_function(text)
        except FunctionError as error:
            fail(f"output {pin}: {error}")
        unknown = pins_of(tree) - set(description.inputs)
        if unknown:
            fail(f"function {pin} = {text!r} names {', '.join(sorted(unknown))}, "
                 "which is no input pin of the cell")
        reference = parse_function(described)
        for values in itertools.product((0, 1), repeat=len(description.inputs)):
            state = dict(zip(description.inputs, values))
            if cells.value(tree, state) != cells.value(reference, state):
                fail(f"function {pin} = {text!r} differs from the description's {described!r} "
                     f"at {state}")
        outputs[pin] = tree

    # power pins
    supplies = [pin.name for pin in liberty.children("pg_pin")]
    strange = sorted(set(supplies) - set(cells.SUPPLIES))
    if strange:
        fail(f"power pins {', '.join(strange)} are not among {', '.join(cells.SUPPLIES)}")
    supplies = tuple(pin for pin in cells.SUPPLIES if pin in supplies)

    return Model(name, description.kind, description.inputs, outputs, supplies, liberty, library)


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


WRITERS = {"static": static_body, "tie": tie_body, "tap": empty_body, "fill": empty_body}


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
