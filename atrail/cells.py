# ---------------------------------------------------------------------------
# cells.py -- cell descriptions: pins, functions, ties and size
# ---------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("static", "tie", "tap", "fill", "sabl")
FUNCTION_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[01]|[!'&*|+^()]|\S)")
NET_NAME = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")
RAILS = ("VPWR", "VGND")
WELLS = ("VPB", "VNB")
SUPPLIES = RAILS + WELLS


class CellError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    inputs: tuple[str, ...]
    outputs: dict[str, str]
    width: float
    height: float
    ties: dict[str, str] = field(default_factory=dict)
    clock: str | None = None
    pairs: tuple[tuple[str, str], ...] = ()
    balanced: tuple[tuple[str, str], ...] = ()

    @property
    def pins(self) -> tuple[str, ...]:
        """Signal pins: inputs, then the clock, then the outputs."""
        clock = (self.clock,) if self.clock else ()
        return (*self.inputs, *clock, *self.outputs)

    @property
    def area(self) -> float:
        return round(self.width * self.height, 4)

    def states(self):
        """Every input state, as dicts of pin to 0 or 1."""
        for values in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, values))


def lef_size(path: Path) -> tuple[float, float]:
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CellError(f"no SIZE in {path}")
    return float(match.group(1)), float(match.group(2))


def description(name: str, root: Path = ROOT) -> tuple[Path, dict]:
    path = root / "cells" / name / f"{name}.toml"
    if not path.exists():
        raise CellError(f"cell {name}: no description {path}")
    try:
        return path, tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"cell {name}: {path}: {error}") from None


def read_ties(name: str, path: Path, data: dict) -> dict[str, str]:
    """The [ties] table: each well port and the rail that the cell ties it to."""
    table = data.get("ties", {})
    if not isinstance(table, dict):
        raise CellError(f"cell {name}: {path}: ties must be a table of well = \"rail\"")
    for well, rail in table.items():
        if well not in WELLS:
            raise CellError(f"cell {name}: {path}: ties names {well!r}, "
                            f"which is no well ({', '.join(WELLS)})")
        if rail not in RAILS:
            raise CellError(f"cell {name}: {path}: ties {well} to {rail!r}, "
                            f"which is no rail ({', '.join(RAILS)})")
    return dict(table)


def ties(name: str, root: Path = ROOT) -> tuple[Path, dict[str, str]]:
    """The cell's declared ties and the description that holds them."""
    path, data = description(name, root)
    return path, read_ties(name, path, data)


def read_description(name: str, root: Path = ROOT) -> tuple[Path, Cell]:
    """The description read and checked, as a cell of no size."""
    path, data = description(name, root)

    kind = data.get("kind")
    if kind not in KINDS:
        raise CellError(f"cell {name}: {path}: kind {kind!r} is not one of {', '.join(KINDS)}")
    inputs = tuple(data.get("inputs", ()))
    outputs = dict(data.get("outputs", {}))
    for function in outputs.values():
        try:
            unknown = pins_of(parse_function(function)) - set(inputs)
        except FunctionError as error:
            raise CellError(f"cell {name}: {path}: {error}") from None
        if unknown:
            raise CellError(f"cell {name}: {path}: function {function!r} "
                            f"names {', '.join(sorted(unknown))}, which is no input")
    declared = read_ties(name, path, data)
    clock, pairs = read_clock(name, path, data, inputs, outputs)
    balanced = read_balanced(name, path, data, (*inputs, *outputs, clock))
    return path, Cell(name, kind, inputs, outputs, 0.0, 0.0, declared, clock, pairs, balanced)


def load(name: str, root: Path = ROOT, lef: Path | None = None) -> Cell:
    _, cell = read_description(name, root)
    lef = lef or root / "lef" / f"{name}.lef"
    if not lef.exists():
        raise CellError(f"cell {name}: no LEF {lef}")
    width, height = lef_size(lef)
    return dataclasses.replace(cell, width=width, height=height)


def net_pairs(name: str, root: Path = ROOT) -> tuple[Path, str, tuple, tuple]:
    """Description, kind, port pairs and balanced internal pairs, without the LEF."""
    path, cell = read_description(name, root)
    return path, cell.kind, cell.pairs, cell.balanced


def read_clock(name: str, path: Path, data: dict, inputs: tuple, outputs: dict):
    """The clock pin and the dual-rail pairs of a clocked cell, checked."""
    kind = data.get("kind")
    clock, pairs = data.get("clock"), data.get("pairs", [])
    if kind != "sabl":
        if clock is not None or pairs:
            raise CellError(f"cell {name}: {path}: only a sabl cell has a clock and pairs")
        return None, ()
    if not isinstance(clock, str) or not clock:
        raise CellError(f"cell {name}: {path}: a sabl cell needs clock = \"PIN\"")
    if clock in inputs or clock in outputs:
        raise CellError(f"cell {name}: {path}: clock {clock} is also a data pin")
    found, seen = [], []
    for pair in pairs:
        if not (isinstance(pair, list) and len(pair) == 2 and all(isinstance(pin, str) for pin in pair)):
            raise CellError(f"cell {name}: {path}: pair {pair!r} is not two pin names")
        found.append(tuple(pair))
        seen += pair
    signals = set(inputs) | set(outputs)
    if sorted(seen) != sorted(signals) or len(set(seen)) != len(seen):
        raise CellError(f"cell {name}: {path}: pairs must hold every data pin exactly once, "
                        f"not {', '.join(seen) or 'none'}")
    for true, false in found:
        if (true in inputs) != (false in inputs):
            raise CellError(f"cell {name}: {path}: pair {true}, {false} joins an input to an output")
    return clock, tuple(found)


def read_balanced(name: str, path: Path, data: dict, pins) -> tuple[tuple[str, str], ...]:
    """The internal net pairs of a sabl cell that must carry equal capacitance."""
    entries = data.get("balanced", [])
    if data.get("kind") != "sabl":
        if entries:
            raise CellError(f"cell {name}: {path}: only a sabl cell has balanced pairs")
        return ()
    if not isinstance(entries, list):
        raise CellError(f"cell {name}: {path}: balanced must be a list of net pairs, "
                        f"not {entries!r}")

    # SPICE net names are case blind, so T and t are one net
    ports = {pin.upper() for pin in pins if pin} | set(SUPPLIES)
    found, seen = [], set()
    for pair in entries:
        if not (isinstance(pair, list) and len(pair) == 2
                and all(isinstance(net, str) and NET_NAME.fullmatch(net) for net in pair)):
            raise CellError(f"cell {name}: {path}: balanced pair {pair!r} is not two net names")
        if pair[0].upper() == pair[1].upper():
            raise CellError(f"cell {name}: {path}: balanced pair {pair!r} names one net twice")
        for net in pair:
            if net.upper() in ports:
                raise CellError(f"cell {name}: {path}: balanced pair {pair[0]}, {pair[1]} "
                                f"names the port {net}, whose pair belongs in pairs")
            if net.upper() in seen:
                raise CellError(f"cell {name}: {path}: net {net} is in more than one balanced pair")
            seen.add(net.upper())
        found.append(tuple(pair))
    return tuple(found)


# Liberty functions

class FunctionError(ValueError):
    pass


def parse_function(text: str):
    """Expression tree of a Liberty function: ! ' ^ & * space | + ( ) 0 1."""
    tokens = FUNCTION_TOKEN.findall(text)
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ""

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        left = both()
        while peek() in ("|", "+"):
            take()
            left = ("or", left, both())
        return left

    def both():
        left = differ()
        while peek() in ("&", "*") or starts_operand(peek()):
            if peek() in ("&", "*"):
                take()
            left = ("and", left, differ())
        return left

    def differ():
        left = unary()
        while peek() == "^":
            take()
            left = ("xor", left, unary())
        return left

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        operand = primary()
        while peek() == "'":
            take()
            operand = ("not", operand)
        return operand

    def primary():
        token = take() if peek() else ""
        if token == "(":
            inner = either()
            if peek() != ")":
                raise FunctionError(f"unbalanced parentheses in function {text!r}")
            take()
            return inner
        if token in ("0", "1"):
            return ("const", int(token))
        if re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", token):
            return ("pin", token)
        raise FunctionError(f"unexpected {token or 'end'!r} in function {text!r}")

    tree = either()
    if position != len(tokens):
        raise FunctionError(f"unexpected {tokens[position]!r} in function {text!r}")
    return tree


def starts_operand(token: str) -> bool:
    return token in ("(", "!") or bool(re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*|[01]", token))


def pins_of(tree) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(operand) for operand in tree[1:]))


def value(tree, state: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        return state[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - value(tree[1], state)
    left, right = value(tree[1], state), value(tree[2], state)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def evaluate(function: str, state: dict[str, int]) -> int:
    """Value of a Liberty function in one input state."""
    try:
        return value(parse_function(function), state)
    except KeyError as error:
        raise CellError(f"cannot evaluate {function!r}: no value for {error.args[0]}") from None
