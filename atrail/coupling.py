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


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.coupling")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--folder", type=Path, default=EXTRACTED)
    args = parser.parse_args(argv)
    try:
        for name in args.cells:
            print(report(name, args.folder / f"{name}.spice"))
    except (CouplingError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
