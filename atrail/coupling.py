# ---------------------------------------------------------------------------
# coupling.py -- extracted coupling of the SABL input and internal pairs
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from . import cells

EXTRACTED = Path("build/extracted")
NEIGHBOURS = ("VPWR", "VPB", "VGND", "VNB", "CLK", "Y", "Y_N")
PAIRS = (("Y", "Y_N"), ("S", "S_N"), ("T", "T_N"))


class CouplingError(RuntimeError):
    pass


def capacitances(netlist: Path) -> dict[tuple[str, str], float]:
    """Every capacitor of the netlist, in fF, keyed by its two nets in upper case."""
    if not netlist.is_file():
        raise CouplingError(f"no netlist {netlist}")
    found: dict[tuple[str, str], float] = defaultdict(float)
    for number, line in enumerate(netlist.read_text().splitlines(), 1):
        fields = line.split()
        if fields and fields[0].upper().startswith("C"):
            try:
                ends = tuple(sorted(field.upper() for field in fields[1:3]))
                value = float(fields[3])
            except (IndexError, ValueError):
                raise CouplingError(f"{netlist}:{number}: unparsed capacitor {line.strip()!r}") from None
            if len(ends) != 2 or not value >= 0:
                raise CouplingError(f"{netlist}:{number}: unparsed capacitor {line.strip()!r}")
            found[ends] += value * 1e15
    if not found:
        raise CouplingError(f"{netlist}: no capacitance")
    return dict(found)


def between(table: dict, first: str, second: str) -> float:
    return table.get(tuple(sorted((first, second))), 0.0)


def total(table: dict, net: str) -> float:
    return sum(value for ends, value in table.items() if net in ends)


def report(name: str, netlist: Path) -> str:
    table = capacitances(netlist)
    cell = cells.load(name)
    rails = [pin for pair in cell.pairs for pin in pair if pin in cell.inputs]

    lines = [f"{name} ({netlist}), fF",
             f"{'rail':<6}" + "".join(f"{net:>8}" for net in NEIGHBOURS) + f"{'total':>8}"]
    for rail in rails:
        values = [between(table, rail, net) for net in NEIGHBOURS]
        lines.append(f"{rail:<6}" + "".join(f"{value:8.3f}" for value in values)
                     + f"{total(table, rail):8.3f}")

    lines.append(f"{'pair':<10}{'first':>8}{'second':>8}{'diff %':>8}")
    for first, second in PAIRS:
        one, other = total(table, first), total(table, second)
        for net, value in ((first, one), (second, other)):
            if not value:
                raise CouplingError(f"{netlist}: no capacitance on {net}")
        lines.append(f"{first + '/' + second:<10}{one:8.3f}{other:8.3f}"
                     f"{100 * (one - other) / other:8.2f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# one pair against every other net
# ---------------------------------------------------------------------------
def neighbours(table: dict, first: str, second: str) -> list[tuple[str, float, float]]:
    """(net, to first, to second) for every other net, largest difference first."""
    nets = {net for ends in table for net in ends} - {first, second}
    rows = [(net, between(table, first, net), between(table, second, net)) for net in nets]
    rows = [row for row in rows if row[1] or row[2]]
    return sorted(rows, key=lambda row: (-abs(row[1] - row[2]), row[0]))


def pair_report(name: str, netlist: Path, first: str, second: str) -> str:
    table = capacitances(netlist)
    first, second = first.upper(), second.upper()
    one, other = total(table, first), total(table, second)
    for net, value in ((first, one), (second, other)):
        if not value:
            raise CouplingError(f"cell {name}: no capacitance on {net} in {netlist}")

    lines = [f"{name} ({netlist}), fF",
             f"{'net':<10}{first:>8}{second:>8}{'diff':>8}"]
    for net, to_first, to_second in neighbours(table, first, second):
        lines.append(f"{net:<10}{to_first:8.3f}{to_second:8.3f}{to_first - to_second:8.3f}")
    joined = between(table, first, second)
    lines.append(f"{'between':<10}{joined:8.3f}{joined:8.3f}{0:8.3f}")
    lines.append(f"{'total':<10}{one:8.3f}{other:8.3f}{one - other:8.3f}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.coupling")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--folder", type=Path, default=EXTRACTED)
    parser.add_argument("--pair", nargs=2, action="append", metavar=("FIRST", "SECOND"),
                        help="list each net's coupling to the two nets of a pair")
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            netlist = args.folder / f"{name}.spice"
            if args.pair:
                for first, second in args.pair:
                    print(pair_report(name, netlist, first, second))
            else:
                print(report(name, netlist))
    except (CouplingError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
