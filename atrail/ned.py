# ---------------------------------------------------------------------------
# ned.py -- nominal NED deck of a SABL gate
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import math
import statistics
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, corners, models, spice
from .characterise import CharacteriseError, subckt_ports

BUILD = Path("build")
EXTRACTED = BUILD / "extracted"
INVERTER = "atr_inv_1"

# timing, in s
PERIOD = 4e-9
EDGE = 40e-12
START = 0.5e-9
RISE_AFTER = 50e-12
FALL_AFTER = 20e-12
LARGEST_AFTER = PERIOD / 4
DRIVER_GUESS = 20e-12
LOADS_PER_OUTPUT = 4

# input pairs (A, B) in evaluation
TRANSITIONS = {"T1": (0, 0), "T2": (0, 1), "T3": (1, 0), "T4": (1, 1)}

# Every ordered pair of transitions follows once; the first cycle is the
# warm-up.  T1 then T4 opens it, so that every input rail has risen and
# fallen by the end of the second cycle, which is all that the driver
# calibration runs.
SEQUENCE = ("T1", "T4", "T1", "T1", "T2", "T1", "T3", "T2", "T2",
            "T3", "T3", "T4", "T2", "T4", "T4", "T3", "T1")
CALIBRATION_CYCLES = 2

# The second integration takes the charge of one whole cycle well inside
# the sequence, with its window written as numbers rather than from the loop.
CHECK_CYCLE = 8

SIMULATOR = ".option method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17"
TIME_STEP = 1e-12
MAX_STEP = 5e-12
SEED = 1

# an output is risen above this fraction of VDD and low below the other
RISEN = 0.9
LOW = 0.1

PHASES = ("evaluation", "precharge")
PER_CYCLE = ("evaluation", "precharge", "delay", "level", "glitch", "cleared", "clear_delay")


class NedError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    corner: str
    deck: Path
    energies: dict[str, list[float]]
    delays: list[float]
    arrivals: dict[str, list[float]]
    check: tuple[float, float]
    seconds: float = 0.0
    sequence: tuple[str, ...] = SEQUENCE
    clear_delays: list[float] = field(default_factory=list)
    rise_after: float = RISE_AFTER
    fall_after: float = FALL_AFTER

    def means(self, phase: str) -> dict[str, float]:
        return transition_means(self.energies[phase], self.sequence)

    def pairs(self, phase: str) -> dict[tuple[str, str], float]:
        return pair_energies(self.energies[phase], self.sequence)


# ---------------------------------------------------------------------------
# metrics
# ---------------------------------------------------------------------------
def nsd(values) -> float:
    values = list(values)
    return statistics.pstdev(values) / statistics.fmean(values)


def ned(values) -> float:
    values = list(values)
    return (max(values) - min(values)) / max(values)


def pair_energies(energies: list[float], sequence=SEQUENCE) -> dict[tuple[str, str], float]:
    """Energy of each measured cycle, keyed by (previous, current)."""
    if len(energies) != len(sequence):
        raise NedError(f"{len(energies)} energies for a sequence of {len(sequence)} cycles")
    found = {}
    for index in range(1, len(sequence)):
        key = (sequence[index - 1], sequence[index])
        if key in found:
            raise NedError(f"pair {key[0]} then {key[1]} appears twice in the sequence")
        found[key] = energies[index]
    return found


def transition_means(energies: list[float], sequence=SEQUENCE) -> dict[str, float]:
    """Each transition's energy, the mean over its four predecessors."""
    pairs = pair_energies(energies, sequence)
    means = {}
    for transition in TRANSITIONS:
        values = [value for (previous, current), value in pairs.items() if current == transition]
        if len(values) != len(TRANSITIONS):
            raise NedError(f"{transition} follows {len(values)} transitions, "
                           f"not {len(TRANSITIONS)}")
        means[transition] = statistics.fmean(values)
    return means


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def node(pin: str) -> str:
    return pin.lower()


def rising_rails(cell: cells.Cell, transition: str) -> list[str]:
    """The input rails that rise in a transition, one of each pair."""
    values = dict(zip(("A", "B"), TRANSITIONS[transition]))
    pairs = [pair for pair in cell.pairs if pair[0] in cell.inputs]
    if [true for true, _ in pairs] != ["A", "B"]:
        raise NedError(f"cell {cell.name}: input pairs {pairs} are not A and B")
    return [true if values[true] else false for true, false in pairs]


def rising_output(cell: cells.Cell, transition: str) -> str:
    state = {pin: 0 for pin in cell.inputs} | {pin: 1 for pin in rising_rails(cell, transition)}
    high = [output for output, function in sorted(cell.outputs.items())
            if cells.evaluate(function, state)]
    if len(high) != 1:
        raise NedError(f"cell {cell.name}: {transition} raises {', '.join(high) or 'no output'}")
    return high[0]


def clock_rise(cycle: int) -> float:
    """Half-swing point of CLK's rising edge in a cycle."""
    return START + cycle * PERIOD + EDGE / 2


def instance(name: str, subckt: str, ports: list[str], nets: dict[str, str], where: str) -> str:
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NedError(f"{where}: port {', '.join(missing)} of {subckt} has no net in the deck")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {subckt}"


def check_offsets(rise_after: float, fall_after: float, where: str) -> None:
    for name, value in (("rise", rise_after), ("fall", fall_after)):
        if not (math.isfinite(value) and 0 <= value <= LARGEST_AFTER):
            raise NedError(f"{where}: input {name} offset {value * 1e12:g} ps is outside "
                           f"0 to {LARGEST_AFTER * 1e12:g} ps")


def half_picosecond(vector: str, offset: float) -> str:
    """Control line that puts a driver delay half a picosecond off the offset's grid."""
    fraction = round(offset * 1e12 % 1, 6) % 1
    if not fraction:
        return f"let {vector} = (floor({vector} * 1e12) + 0.5) * 1e-12"
    return f"let {vector} = (floor({vector} * 1e12 - {fraction:g}) + 0.5 + {fraction:g}) * 1e-12"


def driver_source(rail: str, cycles: list[int], vdd: float,
                  rise_after: float = RISE_AFTER, fall_after: float = FALL_AFTER) -> str:
    """Ramp into a rail's driver: low while the rail is high, led by the driver's delays."""
    points = [f"0 {vdd:g}"]
    for cycle in cycles:
        rise = clock_rise(cycle) + rise_after
        fall = clock_rise(cycle) + PERIOD / 2 + fall_after
        points += [f"{{{rise - EDGE / 2:.6g}-rise_{rail}}} {vdd:g}",
                   f"{{{rise + EDGE / 2:.6g}-rise_{rail}}} 0",
                   f"{{{fall - EDGE / 2:.6g}-fall_{rail}}} 0",
                   f"{{{fall + EDGE / 2:.6g}-fall_{rail}}} {vdd:g}"]
    return f"vin_{rail} in_{rail} 0 pwl(" + " ".join(points) + ")"


def deck(cell: cells.Cell, corner: corners.Corner, netlist: Path, inverter: Path,
         options: str = SIMULATOR, max_step: float = MAX_STEP,
         rise_after: float = RISE_AFTER, fall_after: float = FALL_AFTER) -> str:
    where = f"cell {cell.name}, corner {corner.name}"
    check_offsets(rise_after, fall_after, where)
    vdd = corner.vdd
    gate_ports = subckt_ports(cell.name, corner.name, netlist)
    inverter_ports = subckt_ports(INVERTER, corner.name, inverter)
    rails = [pin for pair in cell.pairs for pin in pair if pin in cell.inputs]
    risen = {rail: [index for index, name in enumerate(SEQUENCE) if rail in rising_rails(cell, name)]
             for rail in rails}
    for rail, cycles in risen.items():
        if not cycles or cycles[0] >= CALIBRATION_CYCLES:
            raise NedError(f"{where}: rail {rail} does not rise in the calibration cycles")

    stop = clock_rise(len(SEQUENCE)) + EDGE
    lines = [
        f"* {cell.name} NED sequence, {corner.label}",
        models.trimmed_include(corner.process).rstrip(),
        f'.include "{netlist.resolve()}"',
        f'.include "{inverter.resolve()}"',
        f".option seed={SEED}",
        f".temp {corner.temp:g}",
        options,
        ".param " + " ".join(f"rise_{node(rail)}={DRIVER_GUESS:g} fall_{node(rail)}={DRIVER_GUESS:g}"
                             for rail in rails),
        "",
        "* supplies: gate, drivers, loads",
        f"vgate vgate 0 {vdd:g}",
        f"vdrive vdrive 0 {vdd:g}",
        f"vload vload 0 {vdd:g}",
        "",
        "* clock",
        f"vclk clk 0 pulse(0 {vdd:g} {START:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
        "",
        "* input drivers",
    ]
    driver = {"VPWR": "vdrive", "VPB": "vdrive", "VGND": "0", "VNB": "0"}
    for rail in rails:
        lines.append(driver_source(node(rail), risen[rail], vdd, rise_after, fall_after))
        lines.append(instance(f"drive_{node(rail)}", INVERTER, inverter_ports,
                              driver | {"A": f"in_{node(rail)}", "Y": node(rail)}, where))

    lines += ["", "* gate"]
    nets = {"VPWR": "vgate", "VPB": "vgate", "VGND": "0", "VNB": "0", cell.clock: "clk"}
    nets |= {pin: node(pin) for pin in (*cell.inputs, *cell.outputs)}
    lines.append(instance("gate", cell.name, gate_ports, nets, where))

    lines += ["", "* loads"]
    load = {"VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0"}
    for output in sorted(cell.outputs):
        for index in range(LOADS_PER_OUTPUT):
            lines.append(instance(f"load_{node(output)}{index}", INVERTER, inverter_ports,
                                  load | {"A": node(output), "Y": f"{node(output)}_{index}"}, where))

    half = vdd / 2
    lines += ["", ".control", "set numdgt = 12", f"let vdd = {vdd:g}", f"let half = {half:g}"]

    # driver calibration: each driver's delay from its ramp, then the ramps are led by it
    calibration = clock_rise(CALIBRATION_CYCLES) + EDGE
    lines.append(f"tran {TIME_STEP:g} {calibration:.6g} 0 {max_step:g}")
    for rail in rails:
        name = node(rail)
        lines += [f"meas tran rise_{name} trig v(in_{name}) val=$&half fall=1 targ v({name}) val=$&half rise=1",
                  f"meas tran fall_{name} trig v(in_{name}) val=$&half rise=1 targ v({name}) val=$&half fall=1"]
    # Each delay is put half a picosecond off the offset's own picosecond grid,
    # so that no ramp corner lands within a hair of a CLK corner, where the
    # step control gives up.
    for rail in rails:
        name = node(rail)
        lines += [half_picosecond(f"rise_{name}", rise_after),
                  half_picosecond(f"fall_{name}", fall_after),
                  f'echo "@ driver_{name} $&rise_{name} $&fall_{name}"',
                  f"alterparam rise_{name} = $&rise_{name}",
                  f"alterparam fall_{name} = $&fall_{name}"]
    lines += ["reset", "destroy all", f"tran {TIME_STEP:g} {stop:.6g} 0 {max_step:g}"]

    # every cycle: energies, delay, levels, rail arrivals
    for cycle, transition in enumerate(SEQUENCE):
        rise = clock_rise(cycle)
        fall = rise + PERIOD / 2
        after = rise + PERIOD
        output = node(rising_output(cell, transition))
        other = node(next(name for name in cell.outputs if node(name) != output))
        lines += [
            f"* cycle {cycle}, {transition}",
            f"meas tran qe integ i(vgate) from={rise:.6g} to={fall:.6g}",
            f"meas tran qp integ i(vgate) from={fall:.6g} to={after:.6g}",
            f"meas tran delay trig v(clk) val=$&half td={rise - EDGE:.6g} rise=1 "
            f"targ v({output}) val=$&half td={rise - EDGE:.6g} rise=1",
            f"meas tran level find v({output}) at={fall:.6g}",
            f"meas tran glitch max v({other}) from={rise:.6g} to={fall:.6g}",
            f"meas tran cleared find v({output}) at={after - EDGE:.6g}",
            f"meas tran clear_delay trig v(clk) val=$&half td={fall - EDGE:.6g} fall=1 "
            f"targ v({output}) val=$&half td={fall - EDGE:.6g} fall=1",
        ]
        lines += ["let evaluation = -vdd * qe * 1e15", "let precharge = -vdd * qp * 1e15",
                  "let delay = delay * 1e12", "let clear_delay = clear_delay * 1e12"]
        for name in PER_CYCLE:
            lines.append(f'echo "@ {name} $&{name}"')
        for rail in rising_rails(cell, transition):
            name = node(rail)
            lines += [f"meas tran up trig v(clk) val=$&half td={rise - EDGE:.6g} rise=1 "
                      f"targ v({name}) val=$&half td={rise - EDGE:.6g} rise=1",
                      f"meas tran down trig v(clk) val=$&half td={fall - EDGE:.6g} fall=1 "
                      f"targ v({name}) val=$&half td={fall - EDGE:.6g} fall=1",
                      "let up = up * 1e12", "let down = down * 1e12",
                      f'echo "@ arrive_{name} $&up $&down"']

    # second integration: one whole cycle
    begin = clock_rise(CHECK_CYCLE)
    lines += [f"meas tran qcycle integ i(vgate) from={begin:.6g} to={begin + PERIOD:.6g}",
              "let whole = -vdd * qcycle * 1e15",
              f'echo "@ cycle_{CHECK_CYCLE} $&whole"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# run and figures
# ---------------------------------------------------------------------------
def figures_of(cell: cells.Cell, corner: corners.Corner, figures: dict[str, list[float]],
               where: str) -> tuple[dict, list, dict, tuple]:
    """Check the echoed figures and sort them into energies, delays and arrivals."""
    vdd = corner.vdd
    cycles = len(SEQUENCE)
    for name in PER_CYCLE:
        values = figures.get(name, [])
        if len(values) != cycles:
            raise NedError(f"{where}: {len(values)} values of {name}, not {cycles}")
        if not all(math.isfinite(value) for value in values):
            raise NedError(f"{where}: {name} is not finite in every cycle")

    for cycle, transition in enumerate(SEQUENCE):
        label = f"{where}: cycle {cycle} ({transition})"
        if figures["level"][cycle] < RISEN * vdd:
            raise NedError(f"{label}: {rising_output(cell, transition)} reaches only "
                           f"{figures['level'][cycle]:.3f} V by the end of evaluation")
        if figures["glitch"][cycle] > LOW * vdd:
            raise NedError(f"{label}: the other output rises to {figures['glitch'][cycle]:.3f} V")
        if figures["cleared"][cycle] > LOW * vdd:
            raise NedError(f"{label}: {rising_output(cell, transition)} is still at "
                           f"{figures['cleared'][cycle]:.3f} V at the end of precharge")
        for phase in PHASES:
            if not figures[phase][cycle] > 0:
                raise NedError(f"{label}: {phase} energy {figures[phase][cycle]:g} fJ is not positive")

    arrivals = {}
    rails = [pin for pair in cell.pairs for pin in pair if pin in cell.inputs]
    for rail in rails:
        values = figures.get(f"arrive_{node(rail)}", [])
        expected = 2 * sum(rail in rising_rails(cell, name) for name in SEQUENCE)
        if len(values) != expected:
            raise NedError(f"{where}: {len(values)} arrival figures of {rail}, not {expected}")
        arrivals[rail] = values
    check = figures.get(f"cycle_{CHECK_CYCLE}", [])
    if len(check) != 1:
        raise NedError(f"{where}: no single whole-cycle energy of cycle {CHECK_CYCLE}")
    split = figures["evaluation"][CHECK_CYCLE] + figures["precharge"][CHECK_CYCLE]
    energies = {phase: list(figures[phase]) for phase in PHASES}
    return energies, list(figures["delay"]), arrivals, (split, check[0])


def measure(name: str, corner_name: str, netlist: Path | None = None,
            inverter: Path | None = None, runs: Path = BUILD / "ned" / "runs",
            options: str = SIMULATOR, max_step: float = MAX_STEP, label: str | None = None,
            rise_after: float = RISE_AFTER, fall_after: float = FALL_AFTER) -> Result:
    corner = corners.corner(corner_name)
    netlist = netlist or EXTRACTED / f"{name}.spice"
    inverter = inverter or EXTRACTED / f"{INVERTER}.spice"
    label = label or f"{name}.{corner.name}"
    folder = runs / label
    deck_path = folder / f"ned_{label}.sp"
    where = f"cell {name}, corner {corner.name}, deck {deck_path}"
    for path, what in ((netlist, "netlist"), (inverter, "driver and load netlist")):
        if not path.is_file():
            raise NedError(f"{where}: no {what} {path}")

    try:
        cell = cells.load(name)
        text = deck(cell, corner, netlist, inverter, options, max_step, rise_after, fall_after)
    except (cells.CellError, CharacteriseError, ValueError, FileNotFoundError) as error:
        raise NedError(f"{where}: {error}") from error

    job = spice.Job(f"ned_{label}", text, name, corner.name, PER_CYCLE)
    begun = time.monotonic()
    figures = spice.run(job, folder)
    seconds = time.monotonic() - begun

    energies, delays, arrivals, check = figures_of(cell, corner, figures, where)
    return Result(name, corner.name, deck_path, energies, delays, arrivals, check, seconds,
                  clear_delays=list(figures["clear_delay"]), rise_after=rise_after,
                  fall_after=fall_after)


def summary(result: Result) -> dict[str, float]:
    """Every figure of the report, energies in fJ, ratios in %, times in ps."""
    row = {}
    for phase in PHASES:
        means = result.means(phase)
        for transition, value in means.items():
            row[f"{phase}_{transition}"] = value
        row[f"{phase}_mean"] = statistics.fmean(means.values())
        row[f"{phase}_nsd"] = 100 * nsd(means.values())
        row[f"{phase}_ned"] = 100 * ned(means.values())
        row[f"{phase}_pair_ned"] = 100 * ned(result.pairs(phase).values())
    row["delay_min"] = min(result.delays[1:])
    row["delay_max"] = max(result.delays[1:])
    row["clear_delay_min"] = min(result.clear_delays[1:])
    row["clear_delay_max"] = max(result.clear_delays[1:])
    arrivals = [value for values in result.arrivals.values() for value in values]
    row["rise_after_min"] = min(arrivals[0::2])
    row["rise_after_max"] = max(arrivals[0::2])
    row["fall_after_min"] = min(arrivals[1::2])
    row["fall_after_max"] = max(arrivals[1::2])
    row["check_split"], row["check_whole"] = result.check
    row["seconds"] = result.seconds
    return row


def table(result: Result) -> str:
    row = summary(result)
    lines = [f"{result.cell} at {result.corner}: nominal NED sequence (atrail.ned), "
             f"{result.seconds:.1f} s",
             f"{'phase':<11} {'E1 fJ':>8} {'E2 fJ':>8} {'E3 fJ':>8} {'E4 fJ':>8} "
             f"{'mean fJ':>8} {'NSD %':>7} {'NED %':>7} {'pair %':>7}"]
    for phase in PHASES:
        values = " ".join(f"{row[f'{phase}_{name}']:8.3f}" for name in TRANSITIONS)
        lines.append(f"{phase:<11} {values} {row[f'{phase}_mean']:8.3f} "
                     f"{row[f'{phase}_nsd']:7.3f} {row[f'{phase}_ned']:7.3f} "
                     f"{row[f'{phase}_pair_ned']:7.3f}")
    lines += [f"CLK to output {row['delay_min']:.1f} to {row['delay_max']:.1f} ps; "
              f"rails rise {row['rise_after_min']:.1f} to {row['rise_after_max']:.1f} ps "
              f"and fall {row['fall_after_min']:.1f} to {row['fall_after_max']:.1f} ps after CLK"]
    lines.append(f"CLK fall to output fall {row['clear_delay_min']:.1f} to "
                 f"{row['clear_delay_max']:.1f} ps")
    return "\n".join(lines) + "\n"


def write_csv(result: Result, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    row = summary(result)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase", "figure", "value", "unit"])
        for phase in PHASES:
            for transition in TRANSITIONS:
                writer.writerow([phase, f"E{transition[1:]}", f"{row[f'{phase}_{transition}']:.5f}", "fJ"])
            writer.writerow([phase, "mean", f"{row[f'{phase}_mean']:.5f}", "fJ"])
            for figure in ("nsd", "ned", "pair_ned"):
                writer.writerow([phase, figure.upper().replace("PAIR_", "pair "),
                                 f"{row[f'{phase}_{figure}']:.5f}", "%"])
            for (previous, current), value in result.pairs(phase).items():
                writer.writerow([phase, f"{current} after {previous}", f"{value:.5f}", "fJ"])
        writer.writerow(["evaluation", "delay min", f"{row['delay_min']:.2f}", "ps"])
        writer.writerow(["evaluation", "delay max", f"{row['delay_max']:.2f}", "ps"])
    return path


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.ned")
    parser.add_argument("cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--inverter", type=Path)
    parser.add_argument("--out", type=Path, default=BUILD / "ned")
    args = parser.parse_args(argv)

    try:
        result = measure(args.cell, args.corner, args.netlist, args.inverter, args.out / "runs")
    except (NedError, spice.SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table(result), end="")
    path = write_csv(result, args.out / f"{args.cell}.{args.corner}.csv")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
