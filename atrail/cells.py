# ---------------------------------------------------------------------------
# cells.py -- cell descriptions: pins, functions and size
# ---------------------------------------------------------------------------
from __future__ import annotations

import itertools
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("static", "tie", "tap", "fill")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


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


def load(name: str, root: Path = ROOT, lef: Path | None = None) -> Cell:
    path = root / "cells" / name / f"{name}.toml"
    if not path.exists():
        raise CellError(f"cell {name}: no description {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"cell {name}: {path}: {error}") from None

    kind = data.get("kind")
    if kind not in KINDS:
        raise CellError(f"cell {name}: {path}: kind {kind!r} is not one of {', '.join(KINDS)}")
    inputs = tuple(data.get("inputs", ()))
    outputs = dict(data.get("outputs", {}))
    for function in outputs.values():
        unknown = set(re.findall(r"[A-Za-z_][A-Za-z_0-9]*", function)) - set(inputs)
        if unknown:
            raise CellError(f"cell {name}: {path}: function {function!r} "
                            f"names {', '.join(sorted(unknown))}, which is no input")

    lef = lef or root / "lef" / f"{name}.lef"
    if not lef.exists():
        raise CellError(f"cell {name}: no LEF {lef}")
    width, height = lef_size(lef)
    return Cell(name, kind, inputs, outputs, width, height)


def evaluate(function: str, state: dict[str, int]) -> int:
    """Value of a Liberty function (! & | ^, parentheses, 0, 1)."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    tokens = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01()^]|\S", expression)
    python = []
    for token in tokens:
        if token in ("not", "and", "or", "(", ")", "0", "1"):
            python.append(token)
        elif token == "^":
            python.append("!=")
        elif token in state:
            python.append(str(state[token]))
        else:
            raise CellError(f"cannot evaluate {function!r}: unknown token {token!r}")
    return int(bool(eval(" ".join(python), {"__builtins__": {}}, {})))
