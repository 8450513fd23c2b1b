# ---------------------------------------------------------------------------
# pairs.py -- capacitance balance of dual-rail net pairs
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from . import cells

EXTRACTED = Path("build/extracted")
PENDING = Path("signoff/pending")
PENDING_KEY = "atrail:pairs:"

# a pair passes within the larger of the two, taken of its larger net
RELATIVE = 0.02
ABSOLUTE = 0.1  # fF


class PairError(RuntimeError):
    pass


@dataclass(frozen=True)
class Comparison:
    first: str
    second: str
    one: float
    other: float

    @property
    def difference(self) -> float:
        return abs(self.one - self.other)

    @property
    def larger(self) -> float:
        return max(self.one, self.other)

    @property
    def limit(self) -> float:
        return max(RELATIVE * self.larger, ABSOLUTE)

    @property
    def percent(self) -> float:
        return 100 * self.difference / self.larger

    @property
    def passed(self) -> bool:
        return self.difference <= self.limit

    @property
    def name(self) -> str:
        return f"{self.first}/{self.second}"


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------
def totals(cell: str, netlist: Path) -> dict[str, float]:
    """Total capacitance of every net of the cell's subcircuit, in fF, by upper-case name."""
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise PairError(f"cell {cell}: no extracted netlist {netlist}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PairError(f"cell {cell}: {netlist} cannot be read ({error})") from None

    found: dict[str, float] = defaultdict(float)
    inside = ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        where = f"cell {cell}: {netlist}:{number}"

        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
            continue
        if not inside or ended:
            continue
        if keyword == ".ends":
            ended = True
            continue

        # A resistor or a continued line means another extraction style, in
        # which one net is split into pieces and its total would come out short.
        if keyword.startswith(("r", "+")):
            raise PairError(f"{where}: unexpected line {line.strip()!r}; "
                            f"the check reads C-only extraction")
        if not keyword.startswith("c"):
            continue

        if len(fields) != 4:
            raise PairError(f"{where}: garbled capacitor {line.strip()!r}")
        first, second, value = fields[1].upper(), fields[2].upper(), fields[3]
        if first == second:
            raise PairError(f"{where}: capacitor {fields[0]} joins {fields[1]} to itself")
        try:
            farads = float(value)
        except ValueError:
            farads = math.nan
        if not math.isfinite(farads):
            raise PairError(f"{where}: value {value!r} of {fields[0]} is not a number")
        if farads <= 0:
            raise PairError(f"{where}: value {value} of {fields[0]} is not positive")
        found[first] += farads * 1e15
        found[second] += farads * 1e15

    if not inside:
        raise PairError(f"cell {cell}: {netlist} holds no .subckt {cell}")
    if not ended:
        raise PairError(f"cell {cell}: {netlist} ends inside .subckt {cell}")
    return dict(found)


def compare(cell: str, netlist: Path, pairs) -> list[Comparison]:
    table = totals(cell, netlist)
    compared = []
    for first, second in pairs:
        for net in (first, second):
            if net.upper() not in table:
                raise PairError(f"cell {cell}: net {net} is missing from {netlist}")
        compared.append(Comparison(first, second, table[first.upper()], table[second.upper()]))
    return compared


# ---------------------------------------------------------------------------
# cell check
# ---------------------------------------------------------------------------
def declared(name: str, root: Path = cells.ROOT) -> tuple[tuple[str, str], ...]:
    """Port pairs, then internal pairs; a cell with nothing to compare fails."""
    try:
        path, kind, ports, balanced = cells.net_pairs(name, root)
    except cells.CellError as error:
        raise PairError(str(error)) from None
    if kind == "sabl" and not balanced:
        raise PairError(f"cell {name}: {path} declares no balanced internal pairs")
    if not ports and not balanced:
        raise PairError(f"cell {name}: {path} declares no net pairs")
    return (*ports, *balanced)


def pending_pairs(path: Path) -> dict[tuple[str, str], str]:
    """Open pairs of the pending list, (cell, FIRST/SECOND) to the row's reason."""
    try:
        text = path.read_text()
    except OSError as error:
        raise PairError(f"pending list {path} cannot be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split(None, 1)
        if not fields or not fields[0].startswith(PENDING_KEY):
            continue
        cell, _, pair = fields[0].removeprefix(PENDING_KEY).partition("/")
        if pair.count("/") != 1 or len(fields) < 2:
            raise PairError(f"{path}:{number}: row {fields[0]} is not {PENDING_KEY}CELL/NET/NET "
                            "followed by its reason")
        found[(cell, pair)] = fields[1].strip()
    return found


def table(name: str, netlist: Path, compared: list[Comparison], open_pairs=frozenset()) -> str:
    lines = [f"{name} ({netlist}), fF",
             f"{'pair':<10}{'first':>8}{'second':>8}{'diff':>8}{'diff %':>8}{'limit':>8}  result"]
    for item in compared:
        result = "pass" if item.passed else "open" if item.name in open_pairs else "FAIL"
        lines.append(f"{item.name:<10}{item.one:8.3f}{item.other:8.3f}{item.difference:8.3f}"
                     f"{item.percent:8.2f}{item.limit:8.3f}  {result}")
    for item in compared:
        if not item.passed:
            listed = " (on the pending list)" if item.name in open_pairs else ""
            lines.append(f"{name}: pair {item.name} fails, {item.difference:.3f} fF apart "
                         f"({item.percent:.2f}%) against {item.limit:.3f} fF{listed}")
    failed = sum(not item.passed and item.name not in open_pairs for item in compared)
    listed = sum(not item.passed and item.name in open_pairs for item in compared)
    if failed:
        lines.append(f"{name}: {failed} of {len(compared)} pairs FAIL, {listed} open")
    elif listed:
        lines.append(f"{name}: {listed} of {len(compared)} pairs open, the rest pass")
    else:
        lines.append(f"{name}: all {len(compared)} pairs pass")
    return "\n".join(lines) + "\n"


def check(name: str, folder: Path = EXTRACTED, root: Path = cells.ROOT,
          open_pairs=frozenset()) -> tuple[str, bool]:
    """The cell's table, and whether every declared pair passed or is open on the pending list."""
    pairs = declared(name, root)
    netlist = folder / f"{name}.spice"
    compared = compare(name, netlist, pairs)
    names = {item.name for item in compared}
    stale = sorted(set(open_pairs) - names)
    if stale:
        raise PairError(f"cell {name}: the pending list names pair {', '.join(stale)}, "
                        "which the cell does not declare")
    passed = [item.name for item in compared if item.passed and item.name in open_pairs]
    if passed:
        raise PairError(f"cell {name}: pair {', '.join(passed)} passes, so its pending row "
                        f"{PENDING_KEY}{name}/{passed[0]} must be removed")
    text = table(name, netlist, compared, open_pairs)
    return text, all(item.passed or item.name in open_pairs for item in compared)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.pairs")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED)
    parser.add_argument("--pending", type=Path, default=PENDING)
    args = parser.parse_args(argv)

    try:
        open_pairs = pending_pairs(args.pending)
    except PairError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    status = 0
    for name in args.cells:
        listed = {pair for cell, pair in open_pairs if cell == name}
        try:
            text, passed = check(name, args.extracted, open_pairs=listed)
        except PairError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 1
            continue
        print(text)
        if not passed:
            status = 1
    return status


if __name__ == "__main__":
    raise SystemExit(main())
