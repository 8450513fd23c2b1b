# ---------------------------------------------------------------------------
# between.py -- table error between grid points against ngspice
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import bisect
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells, characterise, corners, libread, spice

BUILD = Path("build")

# Geometric middles of two grid cells, one low and one high on the slew axis;
# both axes are off the grid, so each deck gives four points between them.
SLEWS = (0.186e-9, 0.988e-9)
LOADS = (0.0034e-12, 0.034e-12)

# the specification's bound on a Liberty delay or slew against ngspice
LIMIT_PCT = 5.0
LIMIT_PS = 2.0

# table kind: (output edge, field of the edge, scale of the Liberty unit)
KINDS = {
    "cell_rise":       ("rise", "delay"),
    "cell_fall":       ("fall", "delay"),
    "rise_transition": ("rise", "slew"),
    "fall_transition": ("fall", "slew"),
    "rise_power":      ("rise", "energy"),
    "fall_power":      ("fall", "energy"),
}
TIMES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class BetweenError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    """One table entry between grid points against ngspice, in s or J."""

    cell: str
    corner: str
    arc: str
    kind: str
    slew: float
    load: float
    table: float
    simulated: float

    @property
    def error(self) -> float:
        return self.table - self.simulated

    @property
    def error_pct(self) -> float:
        return 100 * self.error / abs(self.simulated) if self.simulated else float("inf")

    @property
    def timed(self) -> bool:
        return self.kind in TIMES

    @property
    def unit(self) -> float:
        return 1e-12 if self.timed else 1e-15

    @property
    def size(self) -> float:
        """How far off, for picking the worst: percent for times, J for energies,
        whose falling-edge values pass through zero."""
        return abs(self.error_pct) if self.timed else abs(self.error)

    @property
    def within(self) -> bool:
        """Delay and slew: within the percentage or the picoseconds. Energy is not bounded here."""
        if not self.timed:
            return True
        return abs(self.error_pct) <= LIMIT_PCT or abs(self.error) <= LIMIT_PS * 1e-12


# interpolation

def interpolate(table: libread.Table, slew: float, load: float) -> float:
    """Bilinear reading inside the index range, as OpenSTA reads a table."""
    if len(table.indices) != 2:
        raise BetweenError(f"{table.kind}: a table of {len(table.indices)} indices, not 2")

    def bracket(index: tuple[float, ...], value: float, axis: str) -> tuple[int, float]:
        if not index[0] <= value <= index[-1]:
            raise BetweenError(f"{table.kind}: {axis} {value:g} lies outside {index[0]:g} to {index[-1]:g}")
        low = min(max(bisect.bisect_right(index, value) - 1, 0), len(index) - 2)
        return low, (value - index[low]) / (index[low + 1] - index[low])

    row, u = bracket(table.index_1, slew, "input transition")
    column, v = bracket(table.index_2, load, "load")
    corner = [[table.at(row + i, column + j) for j in (0, 1)] for i in (0, 1)]
    return ((1 - u) * (1 - v) * corner[0][0] + (1 - u) * v * corner[0][1]
            + u * (1 - v) * corner[1][0] + u * v * corner[1][1])


# Liberty groups

def state_groups(output: libread.Group, side: characterise.Side, several: bool) -> dict[str, libread.Group]:
    """The timing and internal_power groups that the characteriser wrote for one side state."""
    wanted = side.text if several else None
    found = {}
    for kind in ("timing", "internal_power"):
        groups = [group for group in output.children(kind)
                  if group.get("related_pin") == side.pin and group.get("when") == wanted]
        if len(groups) != 1:
            raise BetweenError(f"{len(groups)} {kind} groups from {side.pin} when {wanted or 'any'}")
        found[kind] = groups[0]
    return found


def output_pin(library: libread.Library, cell: str, output: str, where: str) -> libread.Group:
    try:
        pin = library.cell(cell).child("pin", output)
    except libread.LibertyError as error:
        raise BetweenError(f"{where}: {error}") from None
    if pin is None:
        raise BetweenError(f"{where}: no pin {output} in the Liberty")
    return pin


def read_table(group: libread.Group, kind: str, slew: float, load: float,
               library: libread.Library, where: str) -> float:
    """A table of the group at one point, in s or J."""
    table = group.lookup(kind)
    if table is None:
        raise BetweenError(f"{where}: no {kind} table")
    try:
        value = interpolate(table, slew / library.time_unit, load / library.capacitance_unit)
    except BetweenError as error:
        raise BetweenError(f"{where}: {error}") from None
    return value * (library.time_unit if kind in TIMES else library.energy_unit)


def readings(cell: str, corner: str, library: libread.Library, side: characterise.Side,
             several: bool, simulated: dict, where: str) -> list[Reading]:
    """The tables of one side state against its own simulation."""
    output = output_pin(library, cell, side.output, where)
    try:
        groups = state_groups(output, side, several)
    except BetweenError as error:
        raise BetweenError(f"{where}: {error}") from None

    found = []
    for (i, j), edges in sorted(simulated.items()):
        for kind, (edge, field) in KINDS.items():
            group = groups["timing" if kind in TIMES else "internal_power"]
            value = read_table(group, kind, SLEWS[i], LOADS[j], library, where)
            found.append(Reading(cell, corner, f"{side.pin}->{side.output} {side.text}", kind,
                                 SLEWS[i], LOADS[j], value, getattr(edges[edge], field)))
    return found


def default_readings(cell: str, corner: str, library: libread.Library, pin: str, output: str,
                     simulated: list[dict], where: str) -> list[Reading]:
    """The unconditional arc over several states against the worst of their simulations.

    Its tables are the worst of the states at each grid point, and between
    points that reading can stand above every state where the worst changes
    hands, so it is read here as the states are.
    """
    groups = [group for group in output_pin(library, cell, output, where).children("timing")
              if group.get("related_pin") == pin and group.get("when") is None]
    if len(groups) != 1:
        raise BetweenError(f"{where}: {len(groups)} unconditional timing groups from {pin}")

    found = []
    for i, j in sorted(simulated[0]):
        for kind in TIMES:
            edge, field = KINDS[kind]
            worst_state = max(getattr(states[i, j][edge], field) for states in simulated)
            value = read_table(groups[0], kind, SLEWS[i], LOADS[j], library, where)
            found.append(Reading(cell, corner, f"{pin}->{output} any", kind,
                                 SLEWS[i], LOADS[j], value, worst_state))
    return found


# clocked cells: each output's CLK arcs against the worst of its vectors

CLOCKED_FIELDS = {
    "cell_rise":       ("rising_edge", "rdelay"),
    "rise_transition": ("rising_edge", "rslew"),
    "cell_fall":       ("clear", "fdelay"),
    "fall_transition": ("clear", "fslew"),
    "rise_power":      (None, "renergy"),
    "fall_power":      (None, "fenergy"),
}


def clocked_readings(cell: cells.Cell, corner: str, library: libread.Library, output: str,
                     simulated: list[dict], where: str) -> list[Reading]:
    """The rising_edge, clear and power tables of one output against the worst vector."""
    pin = output_pin(library, cell.name, output, where)
    groups = {}
    for timing_type in ("rising_edge", "clear"):
        found = [group for group in pin.children("timing")
                 if group.get("related_pin") == cell.clock and group.get("timing_type") == timing_type]
        if len(found) != 1:
            raise BetweenError(f"{where}: {len(found)} {timing_type} groups from {cell.clock}")
        groups[timing_type] = found[0]
    power = [group for group in pin.children("internal_power") if group.get("related_pin") == cell.clock]
    if len(power) != 1:
        raise BetweenError(f"{where}: {len(power)} internal_power groups from {cell.clock}")
    groups[None] = power[0]

    readings_found = []
    for i, j in sorted(simulated[0]):
        for kind, (group, field) in CLOCKED_FIELDS.items():
            worst_vector = max(points[i, j][field] for points in simulated)
            value = read_table(groups[group], kind, SLEWS[i], LOADS[j], library, where)
            readings_found.append(Reading(cell.name, corner, f"{cell.clock}->{output} any", kind,
                                          SLEWS[i], LOADS[j], value, worst_vector))
    return readings_found


def clocked_plans(cell: cells.Cell, corner: corners.Corner, library: libread.Library, netlist: Path) -> list:
    from . import clocked
    plans = []
    for index, vector in enumerate(clocked.vectors(cell)):
        output = clocked.evaluated(cell, vector)
        deck = clocked.clock_deck(cell, output, vector, corner, netlist, SLEWS, LOADS)
        job = spice.Job(f"{cell.name}-clock-{output}-{index}-{corner.name}", deck, cell.name, corner.name,
                        ("point",))
        plans.append((job, cell, corner, library, (output, vector)))
    return plans


def clocked_collect(plans: list, results: dict, runs: Path) -> list[Reading]:
    from . import clocked
    merged = {}
    for job, cell, corner, library, (output, vector) in plans:
        where = (f"cell {cell.name}, corner {corner.name}, deck {characterise.deck_of(runs, job.name)}, "
                 f"Liberty {library.path}, CLK to {output} when {clocked.state_text(vector)}")
        points = clocked.grid_points(results[job.name], clocked.RECORD, where, SLEWS, LOADS)
        for key, point in points.items():
            clocked.check_point(point, corner.vdd, f"{where} at slew {SLEWS[key[0]]:g} s, "
                                f"load {LOADS[key[1]]:g} F", "rdelay", "fdelay")
        key = (cell.name, corner.name, output)
        merged.setdefault(key, (cell, library, []))[2].append(points)
    found = []
    for (_, corner, output), (cell, library, simulated) in merged.items():
        where = f"cell {cell.name}, corner {corner}, Liberty {library.path}, CLK to {output} over its vectors"
        found += clocked_readings(cell, corner, library, output, simulated, where)
    return found


# runs

def measure(names: list[str], chosen: list[corners.Corner], build: Path = BUILD,
            workers: int | None = None, root: Path = characterise.ROOT,
            runs: Path | None = None) -> list[Reading]:
    described = characterise.describe(names, build, root)
    runs = runs or build / "between" / "runs"
    if runs.exists():
        shutil.rmtree(runs)

    plans, clocked_jobs = [], []
    for corner in chosen:
        path = build / "lib" / corner.liberty
        try:
            library = libread.read(path)
        except (libread.LibertyError, OSError) as error:
            raise BetweenError(f"corner {corner.name}: cannot read the Liberty {path}: {error}") from None
        for cell in described:
            netlist = characterise.netlist_path(build / "extracted", cell.name)
            if cell.kind == "sabl":
                clocked_jobs += clocked_plans(cell, corner, library, netlist)
                continue
            if cell.kind != "static":
                continue
            found = characterise.sides(cell)
            for index, side in enumerate(found):
                several = sum(other.pin == side.pin and other.output == side.output for other in found) > 1
                deck = characterise.arc_deck(cell, side, corner, netlist, SLEWS, LOADS)
                job = spice.Job(f"{characterise.arc_name(cell, side, index)}-{corner.name}", deck,
                                cell.name, corner.name, ("point",))
                plans.append((job, cell, corner, library, side, several))
    if not plans and not clocked_jobs:
        raise BetweenError(f"no static or clocked cell among {', '.join(names)}, "
                           "so no table to read between points")

    results = spice.run_pool([plan[0] for plan in plans + clocked_jobs], runs, workers)
    found, merged = clocked_collect(clocked_jobs, results, runs), {}
    for job, cell, corner, library, side, several in plans:
        where = (f"cell {cell.name}, corner {corner.name}, deck {characterise.deck_of(runs, job.name)}, "
                 f"Liberty {library.path}, arc {side.pin} to {side.output} when {side.text}")
        simulated = characterise.arc_points(results[job.name], side, corner.vdd, where, SLEWS, LOADS)
        found += readings(cell.name, corner.name, library, side, several, simulated, where)
        if several:
            key = (cell.name, corner.name, side.pin, side.output)
            merged.setdefault(key, (library, []))[1].append(simulated)

    for (cell, corner, pin, output), (library, simulated) in merged.items():
        where = f"cell {cell}, corner {corner}, Liberty {library.path}, arc {pin} to {output} over its states"
        found += default_readings(cell, corner, library, pin, output, simulated, where)
    return found


# report

def worst(found: list[Reading]) -> dict[str, Reading]:
    """For each table kind, the reading furthest off; the first on a tie."""
    result = {}
    for reading in found:
        held = result.get(reading.kind)
        if held is None or reading.size > held.size:
            result[reading.kind] = reading
    return result


def format_report(found: list[Reading]) -> str:
    lines = [
        "# Liberty tables between grid points against ngspice (make between, atrail.between)",
        f"# delay and slew within {LIMIT_PCT:g}% or {LIMIT_PS:g} ps; energy reported, not bounded here",
        "# tables and errors in ps for times, fJ for energies",
        f"{'cell':<12} {'corner':<6} {'arc':<12} {'table':<16} {'slew ns':>8} {'load pF':>8} "
        f"{'Liberty':>10} {'ngspice':>10} {'error':>9} {'error %':>8}  verdict",
    ]
    for reading in found:
        lines.append(
            f"{reading.cell:<12} {reading.corner:<6} {reading.arc:<12} {reading.kind:<16} "
            f"{reading.slew * 1e9:8.4g} {reading.load * 1e12:8.4g} {reading.table / reading.unit:10.5g} "
            f"{reading.simulated / reading.unit:10.5g} {reading.error / reading.unit:9.3f} "
            f"{reading.error_pct:8.2f}  " + ("ok" if reading.within else "MISS"))
    lines += ["", "# worst of each table kind: by percent for times, by fJ for energies"]
    for kind, reading in sorted(worst(found).items()):
        lines.append(f"worst {kind:<16} {reading.error / reading.unit:9.3f} {reading.error_pct:8.2f} %  "
                     f"{reading.cell} {reading.corner} {reading.arc} at {reading.slew * 1e9:.4g} ns, "
                     f"{reading.load * 1e12:.4g} pF")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m atrail.between",
                                     description="Read each Liberty table between grid points against ngspice.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", choices=sorted(corners.CORNERS), required=True)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("-j", "--jobs", type=int)
    args = parser.parse_args(argv)

    chosen = [corners.corner(name) for name in dict.fromkeys(args.corner)]
    try:
        found = measure(args.cells, chosen, args.build, args.jobs)
    except (BetweenError, characterise.CharacteriseError, spice.SpiceError, cells.CellError,
            libread.LibertyError, ValueError) as error:
        print(f"between: error: {error}", file=sys.stderr)
        return 1

    text = format_report(found)
    out = args.build / "between"
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.txt").write_text(text)
    print(text, end="")
    missed = [reading for reading in found if not reading.within]
    if missed:
        print(f"between: {len(missed)} delay or slew readings miss {LIMIT_PCT:g}% or {LIMIT_PS:g} ps",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
