# ---------------------------------------------------------------------------
# offset.py -- NED of a SABL gate against its input offset
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import math
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import corners, ned, spice

BUILD = Path("build")
FOLDER = BUILD / "offset"
FIGURE = Path("doc/figures/offset_ned.png")
COMMAND = "python3 -m atrail.offset"

STEPS = 10
ARRIVAL_TOLERANCE = 10.0    # ps

COLUMNS = ("offset", "offset_per_delay", "precharge_delay",
           "evaluation_mean", "evaluation_nsd", "evaluation_ned", "evaluation_pair_ned",
           "precharge_mean", "precharge_nsd", "precharge_ned", "precharge_pair_ned",
           "delay_min", "delay_max", "clear_delay_min", "clear_delay_max",
           "rise_after_min", "rise_after_max", "fall_after_min", "fall_after_max", "seconds")
PLOTTED = ("offset", "precharge_delay", "evaluation_ned", "precharge_ned")


class OffsetError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# precharge delay and offset grid
# ---------------------------------------------------------------------------
def precharge_delay(result: ned.Result, where: str) -> float:
    """Mean CLK fall to output fall over the measured cycles, in ps."""
    values = result.clear_delays[1:]
    expected = len(result.sequence) - 1
    if len(values) != expected:
        raise OffsetError(f"{where}: {len(values)} precharge delays, not {expected}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise OffsetError(f"{where}: a precharge delay is not a positive number")
    return statistics.fmean(values)


def grid(delay: float, where: str = "grid") -> list[float]:
    """Offsets in ps from 0 to twice the precharge delay, in STEPS equal steps.

    Twice the delay is put on the whole picosecond, so that every offset of
    ten steps lies on the tenth of a picosecond, which the deck writes
    exactly.
    """
    if not (math.isfinite(delay) and delay > 0):
        raise OffsetError(f"{where}: precharge delay {delay} ps is not a positive number")
    end = round(2 * delay)
    largest = round(ned.LARGEST_AFTER * 1e12, 6)
    if end > largest:
        raise OffsetError(f"{where}: twice the precharge delay ({end} ps) is past the deck's "
                          f"largest offset of {largest:g} ps")
    return [round(end * step / STEPS, 3) for step in range(STEPS + 1)]


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def check_arrivals(result: ned.Result, where: str) -> None:
    """Every rail must cross half swing within ARRIVAL_TOLERANCE of its offset."""
    wanted = (result.rise_after * 1e12, result.fall_after * 1e12)
    for rail, values in result.arrivals.items():
        for index, value in enumerate(values):
            edge = ("rise", "fall")[index % 2]
            if not abs(value - wanted[index % 2]) <= ARRIVAL_TOLERANCE:
                raise OffsetError(f"{where}: {rail} arrives {value:.1f} ps after the CLK {edge}, "
                                  f"not {wanted[index % 2]:.1f} ps")


def point(cell: str, corner: str, rise_after: float, fall_after: float,
          netlist: Path | None = None, inverter: Path | None = None,
          runs: Path = FOLDER / "runs", label: str | None = None) -> dict:
    """One run of the NED deck at the given offsets (s); figures as atrail.ned gives them."""
    label = label or f"{cell}.{corner}.{rise_after * 1e12:.1f}_{fall_after * 1e12:.1f}ps"
    result = ned.measure(cell, corner, netlist, inverter, runs, label=label,
                         rise_after=rise_after, fall_after=fall_after)
    where = f"cell {cell}, corner {corner}, deck {result.deck}"
    check_arrivals(result, where)
    row = ned.summary(result)
    row["precharge_delay"] = precharge_delay(result, where)
    return row


def reference(cell: str, corner: str, netlist: Path | None = None,
              inverter: Path | None = None, runs: Path = FOLDER / "runs") -> dict:
    """The deck at its own offsets, which gives the precharge delay."""
    return point(cell, corner, ned.RISE_AFTER, ned.FALL_AFTER, netlist, inverter, runs,
                 label=f"{cell}.{corner}.reference")


def sweep(cell: str, corner_names: list[str], workers: int, netlist: Path | None = None,
          inverter: Path | None = None, folder: Path = FOLDER) -> dict[str, tuple[dict, list[dict]]]:
    """Reference run and offset points of each corner, on `workers` threads."""
    for name in corner_names:
        corners.corner(name)
    runs = folder / "runs"
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        references = dict(zip(corner_names, pool.map(
            lambda name: reference(cell, name, netlist, inverter, runs), corner_names)))

        jobs = []
        for name in corner_names:
            delay = references[name]["precharge_delay"]
            for offset in grid(delay, f"cell {cell}, corner {name}"):
                jobs.append((name, offset))

        def one(job):
            name, offset = job
            seconds = offset * 1e-12
            row = point(cell, name, seconds, seconds, netlist, inverter, runs,
                        label=f"{cell}.{name}.{offset:06.1f}ps")
            delay = references[name]["precharge_delay"]
            return name, {"offset": offset, "offset_per_delay": offset / delay,
                          **row, "precharge_delay": delay}

        points = list(pool.map(one, jobs))

    found = {}
    for name in corner_names:
        rows = sorted((row for corner, row in points if corner == name), key=lambda row: row["offset"])
        found[name] = (references[name], rows)
    return found


# ---------------------------------------------------------------------------
# CSV, table and plot
# ---------------------------------------------------------------------------
def write_csv(rows: list[dict], path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{row[name]:.5f}" for name in COLUMNS])
    return path


def read_csv(path: Path) -> list[dict[str, float]]:
    """Rows of a sweep CSV; offsets must rise from 0."""
    if not path.is_file():
        raise OffsetError(f"no sweep CSV {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines:
        raise OffsetError(f"{path}: empty")
    header = lines[0]
    missing = [name for name in PLOTTED if name not in header]
    if missing:
        raise OffsetError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise OffsetError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        try:
            row = {name: float(value) for name, value in zip(header, fields)}
        except ValueError:
            raise OffsetError(f"{path}:{number}: unparsed row {','.join(fields)!r}") from None
        if not all(math.isfinite(row[name]) for name in PLOTTED):
            raise OffsetError(f"{path}:{number}: a plotted value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise OffsetError(f"{path}: {len(rows)} offset points")
    offsets = [row["offset"] for row in rows]
    if offsets[0] != 0 or any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise OffsetError(f"{path}: offsets do not rise from 0")
    return rows


def at_delay(rows: list[dict]) -> dict:
    """The row whose offset is the precharge delay, the middle of the grid."""
    middle = rows[len(rows) // 2]
    if abs(middle["offset_per_delay"] - 1) > 0.01:
        raise OffsetError(f"the middle offset {middle['offset']:.1f} ps is not the precharge delay")
    return middle


def table(cell: str, found: dict[str, tuple[dict, list[dict]]]) -> str:
    lines = []
    for corner, (base, rows) in found.items():
        lines += [f"{cell} at {corner}: precharge delay {base['precharge_delay']:.1f} ps "
                  f"(deck at {ned.RISE_AFTER * 1e12:g} and {ned.FALL_AFTER * 1e12:g} ps: "
                  f"evaluation NED {base['evaluation_ned']:.2f}%, precharge NED "
                  f"{base['precharge_ned']:.2f}%)",
                  f"{'offset ps':>9} {'/delay':>6} {'eNSD %':>7} {'eNED %':>7} {'pNSD %':>7} "
                  f"{'pNED %':>7} {'pair %':>7} {'pre fJ':>7} {'clear ps':>13} {'rails ps':>13}"]
        for row in rows:
            lines.append(
                f"{row['offset']:9.1f} {row['offset_per_delay']:6.2f} "
                f"{row['evaluation_nsd']:7.3f} {row['evaluation_ned']:7.3f} "
                f"{row['precharge_nsd']:7.3f} {row['precharge_ned']:7.3f} "
                f"{row['precharge_pair_ned']:7.3f} {row['precharge_mean']:7.2f} "
                f"{row['clear_delay_min']:6.1f}-{row['clear_delay_max']:<6.1f} "
                f"{min(row['rise_after_min'], row['fall_after_min']):6.1f}-"
                f"{max(row['rise_after_max'], row['fall_after_max']):<6.1f}")
        middle = at_delay(rows)
        lines += [f"precharge NED {rows[0]['precharge_ned']:.2f}% at zero offset, "
                  f"{middle['precharge_ned']:.2f}% at one precharge delay", ""]
    return "\n".join(lines)


def plot(paths: dict[str, Path], figure: Path, command: str = COMMAND, title: str = "") -> Path:
    """Evaluation and precharge NED against offset, one colour a corner."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    sweeps = {corner: read_csv(path) for corner, path in paths.items()}
    axes = pyplot.figure(figsize=(7.0, 4.6)).add_subplot()
    axes.figure.subplots_adjust(bottom=0.17)
    colours = ("tab:blue", "tab:red", "tab:green")
    for colour, (corner, rows) in zip(colours, sweeps.items()):
        offsets = [row["offset"] for row in rows]
        axes.plot(offsets, [row["precharge_ned"] for row in rows], "o-", color=colour,
                  label=f"{corner} precharge")
        axes.plot(offsets, [row["evaluation_ned"] for row in rows], "s--", color=colour,
                  label=f"{corner} evaluation")
        axes.axvline(rows[0]["precharge_delay"], color=colour, linestyle=":", linewidth=1)
    axes.set_xlabel("input offset from each CLK edge (ps); dotted: precharge delay")
    axes.set_ylabel("NED (%)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(title, fontsize=10)
    axes.figure.text(0.99, 0.01, f"written by {command}", fontsize=7, ha="right", va="bottom")

    figure.parent.mkdir(parents=True, exist_ok=True)
    axes.figure.savefig(figure, dpi=120, metadata={"Software": None,
                                                   "Description": f"written by {command}"})
    pyplot.close(axes.figure)
    return figure


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.offset")
    parser.add_argument("cell")
    parser.add_argument("--corner", action="append", help="default: tt and ss")
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--inverter", type=Path)
    parser.add_argument("--out", type=Path, default=FOLDER)
    parser.add_argument("--figure", type=Path, default=FIGURE)
    args = parser.parse_args(argv)
    corner_names = args.corner or list(corners.SIGNOFF_CORNERS)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])

    try:
        found = sweep(args.cell, corner_names, args.jobs, args.netlist, args.inverter, args.out)
        text = table(args.cell, found)
        paths = {corner: write_csv(rows, args.out / f"{args.cell}.{corner}.csv")
                 for corner, (_, rows) in found.items()}
        plot(paths, args.figure, command, f"{args.cell}: NED against input offset")
    except (OffsetError, ned.NedError, spice.SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    (args.out / f"{args.cell}.txt").write_text(f"{command}\n{text}")
    for path in (*paths.values(), args.figure):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
