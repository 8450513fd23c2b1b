# ---------------------------------------------------------------------------
# summary.py -- area, delay, energy and leakage of cells
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import statistics
import sys
from pathlib import Path

from atrail import cells, libread
from atrail.verilog import LIBERTY, ROOT, entry, shown

COLUMNS = (
    ("cell", None),
    ("area um2", ".4f"),
    ("slew ns", ".4f"),
    ("load pF", ".4f"),
    ("delay ns", ".4f"),
    ("transition ns", ".4f"),
    ("energy fJ", ".3f"),
    ("leakage nW", ".4g"),
)
POINT = ("the middle entry of each table, index_1[(n - 1) / 2] (input transition) "
         "and index_2[(n - 1) / 2] (output load)")


class SummaryError(RuntimeError):
    pass


def tables(cell: libread.Group, group_kind: str, kinds: tuple[str, ...]) -> list[libread.Table]:
    found = []
    for pin in cell.children("pin"):
        if pin.get("direction") != "output":
            continue
        for group in pin.children(group_kind):
            found += [table for table in map(group.lookup, kinds) if table is not None]
    return found


def leakage(library: libread.Library, cell: libread.Group) -> float | None:
    if "cell_leakage_power" in cell.attributes:
        value = cell.number("cell_leakage_power")
    else:
        states = [group.number("value") for group in cell.children("leakage_power")]
        if not states:
            return None
        value = statistics.fmean(states)
    return value * library.leakage_unit / 1e-9


def row(library: libread.Library, name: str, root: Path = ROOT) -> list[float | str | None]:
    kind = cells.load(name, root).kind
    try:
        cell = library.cell(name)
    except libread.LibertyError:
        raise SummaryError(f"cell {name}: no cell {name} in the Liberty {library.path}") from None
    area = cell.number("area")
    figures: list[float | None] = [None] * 5
    if kind == "static":
        delays = tables(cell, "timing", ("cell_rise", "cell_fall"))
        transitions = tables(cell, "timing", ("rise_transition", "fall_transition"))
        energies = tables(cell, "internal_power", ("rise_power", "fall_power"))
        for label, found in (("delay", delays), ("transition", transitions),
                             ("internal power", energies)):
            if not found:
                raise SummaryError(f"cell {name}: {library.path}: no {label} tables")
        first = delays[0]
        if len(first.indices) != 2:
            raise SummaryError(f"cell {name}: {library.path}: {first.kind} is not a 2-D table")
        figures = [
            first.index_1[first.middle[0]] * library.time_unit / 1e-9,
            first.index_2[first.middle[1]] * library.capacitance_unit / 1e-12,
            statistics.fmean(map(entry, delays)) * library.time_unit / 1e-9,
            statistics.fmean(map(entry, transitions)) * library.time_unit / 1e-9,
            statistics.fmean(map(entry, energies)) * library.energy_unit / 1e-15,
        ]
    return [name, area, *figures, leakage(library, cell)]


def render(rows: list[list]) -> list[str]:
    grid = [[heading for heading, _ in COLUMNS]]
    for values in rows:
        grid.append([
            value if form is None else "-" if value is None else format(value, form)
            for value, (_, form) in zip(values, COLUMNS)
        ])
    widths = [max(len(line[column]) for line in grid) for column in range(len(COLUMNS))]
    return [
        "  ".join(text.ljust(width) if column == 0 else text.rjust(width)
                  for column, (text, width) in enumerate(zip(line, widths)))
        for line in grid
    ]


def summary(names: list[str], liberty: Path = LIBERTY, root: Path = ROOT) -> str:
    try:
        library = libread.read(liberty)
    except libread.LibertyError as error:
        raise SummaryError(f"cell {', '.join(names)}: {error}") from None
    rows = [row(library, name, root) for name in names]
    header = f"Liberty {shown(Path(liberty))} (library {library.name}), at {POINT}"
    points = {(values[2], values[3]) for values in rows if values[2] is not None}
    if len(points) == 1:
        slew, load = points.pop()
        header += f": {slew:g} ns, {load:g} pF"
    return "\n".join([header, *render(rows)]) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.summary")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        print(summary(args.cells, args.lib), end="")
    except (SummaryError, libread.LibertyError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
