# ---------------------------------------------------------------------------
# summary.py -- area, delay, energy and leakage of cells
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import statistics
import sys
from pathlib import Path

from atrail import cells, libread
from atrail.between import BetweenError, interpolate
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
    if kind in ("static", "sabl"):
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


# clocked cells at a fan-out of four

FANOUT = 4
FANOUT_CELL = "atr_inv_1"
FIXED_POINT_STEPS = 50
CLOCKED_COLUMNS = (
    ("cell", None),
    ("output", None),
    ("slew ps", ".1f"),
    ("load fF", ".2f"),
    ("CLK rise ps", ".1f"),
    ("CLK clear ps", ".1f"),
    ("data ps", ".1f"),
    ("cycle fJ", ".2f"),
)


def read_data_to_output(path: Path) -> dict[tuple[str, str], dict[tuple[float, float], float]]:
    """{(cell, output): {(slew ns, load pF): delay ns}} from a data-to-output report."""
    if not path.is_file():
        raise SummaryError(f"no data-to-output report {path}")
    found: dict = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        try:
            cell, output, slew, load, delay, _ = parts
            found.setdefault((cell, output), {})[float(slew), float(load)] = float(delay)
        except ValueError:
            raise SummaryError(f"{path}:{number}: unparsed line {line!r}") from None
    return found


def bilinear(points: dict[tuple[float, float], float], slew: float, load: float, where: str) -> float:
    """A full grid of points read at (slew, load), as OpenSTA reads a table."""
    slews, loads = sorted({key[0] for key in points}), sorted({key[1] for key in points})
    if len(points) != len(slews) * len(loads) or len(slews) < 2 or len(loads) < 2:
        raise SummaryError(f"{where}: the points do not make a full grid of at least 2 by 2")

    class Grid:
        kind = "data-to-output"
        indices = (tuple(slews), tuple(loads))
        index_1, index_2 = indices

        @staticmethod
        def at(i, j):
            return points[slews[i], loads[j]]

    try:
        return interpolate(Grid, slew, load)
    except BetweenError as error:
        raise SummaryError(f"{where}: {error}") from None


def timing(pin: libread.Group, clock: str, timing_type: str, where: str) -> libread.Group:
    found = [group for group in pin.children("timing")
             if group.get("related_pin") == clock and group.get("timing_type") == timing_type]
    if len(found) != 1:
        raise SummaryError(f"{where}: {len(found)} {timing_type} groups from {clock}")
    return found[0]


def clocked_rows(library: libread.Library, names: list[str], data: dict, root: Path = ROOT) -> list[list]:
    """Each SABL output driving FANOUT copies of FANOUT_CELL, CLK and data edges as its own."""
    try:
        unit = library.cell(FANOUT_CELL).child("pin", "A").number("capacitance")
    except (libread.LibertyError, AttributeError):
        raise SummaryError(f"{library.path}: no input capacitance of {FANOUT_CELL}") from None
    load = FANOUT * unit
    vdd = float(library.root.get("nom_voltage"))
    rows = []
    for name in names:
        description = cells.load(name, root)
        if description.kind != "sabl":
            continue
        cell = library.cell(name)
        for output in sorted(description.outputs):
            where = f"cell {name}, output {output}, {library.path}"
            pin = cell.child("pin", output)
            if pin is None:
                raise SummaryError(f"{where}: no pin {output}")
            rising = timing(pin, description.clock, "rising_edge", where)
            clear = timing(pin, description.clock, "clear", where)
            power = [group for group in pin.children("internal_power")
                     if group.get("related_pin") == description.clock]
            if len(power) != 1:
                raise SummaryError(f"{where}: {len(power)} internal_power groups from {description.clock}")

            # the output's own transition, driven back into its inputs
            slew = rising.lookup("rise_transition").index_1[0]
            for _ in range(FIXED_POINT_STEPS):
                slew = interpolate(rising.lookup("rise_transition"), slew, load)
            if abs(interpolate(rising.lookup("rise_transition"), slew, load) - slew) > 1e-6:
                raise SummaryError(f"{where}: the transition at {FANOUT} loads does not settle")

            key = (name, output)
            if key not in data:
                raise SummaryError(f"{where}: not in the data-to-output report")
            to_ps, to_ff = library.time_unit / 1e-12, library.capacitance_unit / 1e-15
            energy = (interpolate(power[0].lookup("rise_power"), slew, load)
                      + interpolate(power[0].lookup("fall_power"), slew, load)) * library.energy_unit
            energy += load * library.capacitance_unit * vdd * vdd
            rows.append([name, output, slew * to_ps, load * to_ff,
                         interpolate(rising.lookup("cell_rise"), slew, load) * to_ps,
                         interpolate(clear.lookup("cell_fall"), slew, load) * to_ps,
                         bilinear(data[key], slew * library.time_unit / 1e-9,
                                  load * library.capacitance_unit / 1e-12, where) * 1e3,
                         energy / 1e-15])
    return rows


def clocked_summary(names: list[str], liberty: Path, report: Path, root: Path = ROOT) -> str:
    library = libread.read(liberty)
    rows = clocked_rows(library, names, read_data_to_output(report), root)
    if not rows:
        return ""
    grid = [[heading for heading, _ in CLOCKED_COLUMNS]]
    grid += [[value if form is None else format(value, form) for value, (_, form) in zip(values, CLOCKED_COLUMNS)]
             for values in rows]
    widths = [max(len(line[column]) for line in grid) for column in range(len(CLOCKED_COLUMNS))]
    lines = ["  ".join(text.ljust(width) if column < 2 else text.rjust(width)
                       for column, (text, width) in enumerate(zip(line, widths))) for line in grid]
    header = (f"Clocked cells driving {FANOUT} x {FANOUT_CELL}, CLK and data edges as the output's own "
              f"transition; Liberty {shown(Path(liberty))}, data-to-output {shown(Path(report))}; "
              "cycle energy is rise_power + fall_power + C VDD^2")
    return "\n".join([header, *lines]) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.summary")
    parser.add_argument("--lib", type=Path, default=LIBERTY)
    parser.add_argument("--data", type=Path, help="data-to-output report of the same corner")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    try:
        print(summary(args.cells, args.lib), end="")
        if args.data:
            print(clocked_summary(args.cells, args.lib, args.data), end="")
    except (SummaryError, libread.LibertyError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
