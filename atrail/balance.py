# ---------------------------------------------------------------------------
# balance.py -- balance bench of the SABL gates
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import math
import os
import re
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, flow, models, spice
from .ned import NedError, ned, nsd, pair_energies, transition_means
from .ned import SEQUENCE, TRANSITIONS
from .characterise import CharacteriseError, subckt_ports

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build")
EXTRACTED = BUILD / "extracted"
BENCHES = Path("benches")
INVERTER = "atr_inv_1"
BUFFER = "atr_sabl_and2_1"

# timing, in s
PERIOD = 4e-9
EDGE = 50e-12
START = 1e-9
STEP = 1e-12
MAX_STEP = 5e-12
LOADS_PER_OUTPUT = 4

# The energies differ by a few tenths of a fJ out of some tens.  KLU with
# gear at reltol 1e-3, but charge and current tolerances far below the
# defaults, gives every NED within 0.01 point of a run at reltol 1e-5 in a
# third of its time.
SIMULATOR = ".option klu method=gear reltol=1e-3 abstol=1e-13 chgtol=1e-17"

# Modes: the first cycle of each is the warm-up.  The bench runs T1 to T4
# after T4, so each follows the one before it as in a repeated loop.  The
# matrix sequence holds every ordered pair of transitions once.
MODES = {
    "balance": ("T4", "T1", "T2", "T3", "T4"),
    "matrix": SEQUENCE,
}
DECKS = {"balance": BENCHES / "balance.sp", "matrix": BENCHES / "balance_matrix.sp"}

PHASES = ("evaluation", "precharge")

# an output is risen above this share of VDD and low below the other
RISEN = 0.9
LOW = 0.1

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")


class BalanceError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def sabl_cells() -> list[cells.Cell]:
    names = [name for name in flow.cells() if cells.read_description(name)[1].kind == "sabl"]
    return [cells.load(name) for name in names]


def prefix(cell: cells.Cell) -> str:
    return cell.name.removeprefix("atr_")


def clock_rise(cycle: int) -> float:
    """Half-swing point of the source clock's rising edge in a cycle."""
    return START + cycle * PERIOD


def input_pairs(cell: cells.Cell) -> list[tuple[str, str]]:
    pairs = [pair for pair in cell.pairs if pair[0] in cell.inputs]
    if [true for true, _ in pairs] != ["A", "B"]:
        raise BalanceError(f"cell {cell.name}: input pairs {pairs} are not A and B")
    return pairs


def output_pair(cell: cells.Cell) -> tuple[str, str]:
    pairs = [pair for pair in cell.pairs if pair[0] in cell.outputs]
    if len(pairs) != 1:
        raise BalanceError(f"cell {cell.name}: {len(pairs)} output pairs, not one")
    return pairs[0]


def rising_output(cell: cells.Cell, transition: str) -> str:
    """The output rail that rises in a transition."""
    values = dict(zip(("A", "B"), TRANSITIONS[transition]))
    state = {pin: 0 for pin in cell.inputs}
    for true, false in input_pairs(cell):
        state[true if values[true] else false] = 1
    high = [output for output, function in sorted(cell.outputs.items())
            if cells.evaluate(function, state)]
    if len(high) != 1:
        raise BalanceError(f"cell {cell.name}: {transition} raises {', '.join(high) or 'no output'}")
    return high[0]


def instance(name: str, subckt: str, ports: list[str], nets: dict[str, str]) -> str:
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BalanceError(f"port {', '.join(missing)} of {subckt} has no net in the bench")
    return f"x{name} " + " ".join(nets[port] for port in ports) + f" {subckt}"


def rail_source(name: str, node: str, levels: list[int]) -> str:
    """A data rail into its driver chain, switched in the middle of each precharge."""
    points = [f"0 {{{levels[0]}*vdd}}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] == levels[cycle - 1]:
            continue
        middle = clock_rise(cycle) - PERIOD / 4
        points += [f"{middle - EDGE / 2:.6g} {{{levels[cycle - 1]}*vdd}}",
                   f"{middle + EDGE / 2:.6g} {{{levels[cycle]}*vdd}}"]
    return f"v{name} {node} 0 pwl(" + " ".join(points) + ")"


def chain(name: str, start: str, end: str, ports: list[str]) -> list[str]:
    """Two atr_inv_1 in series on the drivers' supply."""
    supply = {"VPWR": "vdrive", "VPB": "vdrive", "VGND": "0", "VNB": "0"}
    return [instance(f"{name}_1", INVERTER, ports, supply | {"A": start, "Y": f"{name}_m"}),
            instance(f"{name}_2", INVERTER, ports, supply | {"A": f"{name}_m", "Y": end})]


def gate_lines(cell: cells.Cell, sequence: tuple[str, ...], ports: dict[str, list[str]]) -> list[str]:
    """Drivers, buffers, the gate on its own supply, and its loads."""
    name = prefix(cell)
    lines = [f"* {cell.name}"]
    lines.append(f"v{name} {name}_vdd 0 {{vdd}}")

    # upstream buffers: atr_sabl_and2_1 with B from its CLK and B_N low
    driver = {"VPWR": "vdrive", "VPB": "vdrive", "VGND": "0", "VNB": "0"}
    for index, (true, false) in enumerate(input_pairs(cell)):
        values = [TRANSITIONS[transition][index] for transition in sequence]
        buffer = f"{name}_buf{true.lower()}"
        for rail, levels in ((true, values), (false, [1 - value for value in values])):
            data = f"{buffer}_{rail.lower()}"
            lines.append(rail_source(data, f"{data}_in", levels))
            lines += chain(f"{data}_chain", f"{data}_in", data, ports[INVERTER])
        lines += chain(f"{buffer}_clk_chain", "clk", f"{buffer}_clk", ports[INVERTER])
        nets = driver | {"A": f"{buffer}_{true.lower()}", "A_N": f"{buffer}_{false.lower()}",
                         "B": f"{buffer}_clk", "B_N": "0", "CLK": f"{buffer}_clk",
                         "Y": f"{name}_{true.lower()}", "Y_N": f"{name}_{false.lower()}"}
        lines.append(instance(buffer, BUFFER, ports[BUFFER], nets))

    # gate under test
    lines += chain(f"{name}_clk_chain", "clk", f"{name}_clk", ports[INVERTER])
    nets = {"VPWR": f"{name}_vdd", "VPB": f"{name}_vdd", "VGND": "0", "VNB": "0",
            cell.clock: f"{name}_clk"}
    nets |= {pin: f"{name}_{pin.lower()}" for pin in (*cell.inputs, *cell.outputs)}
    lines.append(instance(f"{name}", cell.name, ports[cell.name], nets))

    # fan-out of four on every output rail
    load = {"VPWR": "vload", "VPB": "vload", "VGND": "0", "VNB": "0"}
    for output in output_pair(cell):
        net = f"{name}_{output.lower()}"
        for index in range(LOADS_PER_OUTPUT):
            lines.append(instance(f"{net}_load{index}", INVERTER, ports[INVERTER],
                                  load | {"A": net, "Y": f"{net}_load{index}"}))
    return lines


def measures(cell: cells.Cell, sequence: tuple[str, ...]) -> list[str]:
    """Phase charges and energies, output levels and delays of every cycle."""
    name = prefix(cell)
    true, false = output_pair(cell)
    lines = [f"* {cell.name}: cycle energies in fJ, levels in V, times in ps"]
    for cycle, transition in enumerate(sequence):
        rise = clock_rise(cycle)
        fall = rise + PERIOD / 2
        after = rise + PERIOD
        output = f"{name}_{rising_output(cell, transition).lower()}"
        label = f"{name}_{cycle}"
        lines += [
            f".meas tran {label}_qe integ i(v{name}) from={rise:.6g} to={fall:.6g}",
            f".meas tran {label}_qp integ i(v{name}) from={fall:.6g} to={after:.6g}",
            f".meas tran {label}_evaluation param='-vdd*{label}_qe*1e15'",
            f".meas tran {label}_precharge param='-vdd*{label}_qp*1e15'",
            f".meas tran {label}_y find v({name}_{true.lower()}) at={fall - EDGE:.6g}",
            f".meas tran {label}_y_n find v({name}_{false.lower()}) at={fall - EDGE:.6g}",
            f".meas tran {label}_y_cleared find v({name}_{true.lower()}) at={after - EDGE:.6g}",
            f".meas tran {label}_y_n_cleared find v({name}_{false.lower()}) at={after - EDGE:.6g}",
            f".meas tran {label}_td trig v({name}_clk) val='vdd/2' td={rise - EDGE:.6g} rise=1 "
            f"targ v({output}) val='vdd/2' td={rise - EDGE:.6g} rise=1",
            f".meas tran {label}_delay param='{label}_td*1e12'",
        ]
    return lines


def deck(mode: str, sabl: list[cells.Cell] | None = None, extracted: Path = EXTRACTED) -> str:
    if mode not in MODES:
        raise BalanceError(f"unknown mode {mode!r}; known: {', '.join(MODES)}")
    sequence = MODES[mode]
    sabl = sabl if sabl is not None else sabl_cells()
    if not sabl:
        raise BalanceError("no SABL cell to bench")
    names = {INVERTER, BUFFER, *(cell.name for cell in sabl)}
    try:
        ports = {name: subckt_ports(name, None, extracted / f"{name}.spice") for name in names}
    except CharacteriseError as error:
        raise BalanceError(str(error)) from error

    stop = clock_rise(len(sequence))
    title = "balance bench" if mode == "balance" else "balance bench, energy matrix"
    lines = [
        f"* Atrail {title}: {', '.join(sequence)} on every SABL gate",
        "* generated by python3 -m atrail.balance decks; edit the generator, not this file",
        SIMULATOR,
        "",
        "* supplies of the drivers and the loads; each gate has its own",
        "vdrive vdrive 0 {vdd}",
        "vload vload 0 {vdd}",
        f"vclk clk 0 pulse(0 {{vdd}} {START - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} "
        f"{PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})",
        "",
    ]
    for cell in sabl:
        lines += gate_lines(cell, sequence, ports) + [""]
    for cell in sabl:
        lines += measures(cell, sequence) + [""]
    lines += [f".tran {STEP:.6g} {stop:.6g} 0 {MAX_STEP:.6g}", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def read_figures(text: str, where: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            if "failed" in line.lower():
                raise BalanceError(f"{where}: measure failed: {line.strip()}") from None
            continue
        figures[match.group(1).lower()] = value
    return figures


@dataclass
class Gate:
    cell: str
    mode: str
    energies: dict[str, list[float]]
    delays: list[float]

    @property
    def sequence(self) -> tuple[str, ...]:
        return MODES[self.mode]

    def transition_energies(self, phase: str) -> dict[str, float]:
        """T1 to T4 of the balance mode; each transition's mean over its predecessors in the matrix."""
        values = self.energies[phase]
        if self.mode == "matrix":
            return transition_means(values, self.sequence)
        return {transition: values[cycle] for cycle, transition in enumerate(self.sequence)
                if cycle > 0}

    def matrix(self, phase: str) -> dict[tuple[str, str], float]:
        """Energy of each cycle after the warm-up, by (previous, current)."""
        return pair_energies(self.energies[phase], self.sequence)

    def memory(self, phase: str) -> float:
        """Largest spread of one transition over its predecessors, (max - min) / max."""
        matrix = self.matrix(phase)
        return max(ned([energy for (previous, current), energy in matrix.items()
                        if current == transition])
                   for transition in TRANSITIONS)


def gate_figures(cell: cells.Cell, mode: str, figures: dict[str, float], vdd: float,
                 where: str) -> Gate:
    name = prefix(cell)
    true, false = output_pair(cell)
    energies = {phase: [] for phase in PHASES}
    delays = []
    for cycle, transition in enumerate(MODES[mode]):
        label = f"{name}_{cycle}"
        wanted = [f"{label}_{field}" for field in
                  ("evaluation", "precharge", "y", "y_n", "y_cleared", "y_n_cleared", "delay")]
        missing = [key for key in wanted if key not in figures]
        if missing:
            raise BalanceError(f"{where}: no figure {', '.join(missing)}")
        if not all(math.isfinite(figures[key]) for key in wanted):
            raise BalanceError(f"{where}: a figure of cycle {cycle} is not finite")

        risen = rising_output(cell, transition)
        level = {true: figures[f"{label}_y"], false: figures[f"{label}_y_n"]}
        other = false if risen == true else true
        context = f"{where}: {cell.name} cycle {cycle} ({transition})"
        if level[risen] < RISEN * vdd:
            raise BalanceError(f"{context}: {risen} reaches only {level[risen]:.3f} V in evaluation")
        if level[other] > LOW * vdd:
            raise BalanceError(f"{context}: {other} rises to {level[other]:.3f} V in evaluation")
        for rail, key in ((true, "y_cleared"), (false, "y_n_cleared")):
            if figures[f"{label}_{key}"] > LOW * vdd:
                raise BalanceError(f"{context}: {rail} is at {figures[f'{label}_{key}']:.3f} V "
                                   "at the end of precharge")
        for phase in PHASES:
            value = figures[f"{label}_{phase}"]
            if not value > 0:
                raise BalanceError(f"{context}: {phase} energy {value:g} fJ is not positive")
            energies[phase].append(value)
        delays.append(figures[f"{label}_delay"])
    return Gate(cell.name, mode, energies, delays)


def report(gate: Gate) -> dict[str, float]:
    """The figures that the bench prints, energies in fJ and ratios in %."""
    name = gate.cell.removeprefix("atr_")
    row = {}
    for phase in PHASES:
        energies = gate.transition_energies(phase)
        for transition, value in energies.items():
            row[f"{name}_{phase}_{transition}"] = value
        row[f"{name}_{phase}_mean"] = statistics.fmean(energies.values())
        row[f"{name}_{phase}_nsd"] = 100 * nsd(energies.values())
        row[f"{name}_{phase}_ned"] = 100 * ned(energies.values())
        if gate.mode == "matrix":
            for (previous, current), value in gate.matrix(phase).items():
                row[f"{name}_{phase}_{current}_after_{previous}"] = value
            row[f"{name}_{phase}_pair_ned"] = 100 * ned(gate.matrix(phase).values())
            row[f"{name}_{phase}_memory"] = 100 * gate.memory(phase)
    row[f"{name}_delay_max"] = max(gate.delays[1:])
    return row


def figures_of_log(text: str, mode: str, vdd: float, where: str,
                   sabl: list[cells.Cell] | None = None) -> dict[str, Gate]:
    figures = read_figures(text, where)
    sabl = sabl if sabl is not None else sabl_cells()
    return {cell.name: gate_figures(cell, mode, figures, vdd, where) for cell in sabl}


def write_csv(gate: Gate, corner: str, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    name = gate.cell.removeprefix("atr_")
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "mode", "figure", "value", "unit"])
        for key, value in report(gate).items():
            figure = key.removeprefix(f"{name}_")
            unit = "%" if figure.endswith(("nsd", "ned", "memory")) else \
                "ps" if figure.startswith("delay") else "fJ"
            writer.writerow([gate.cell, corner, gate.mode, figure, f"{value:.5f}", unit])
    return path


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------
def runnable(text: str, corner: corners.Corner, extracted: Path, names: list[str]) -> str:
    """The bench with what signoff supplies: models, temperature, VDD, cells."""
    title, rest = text.split("\n", 1)
    head = [title, models.trimmed_include(corner.process).rstrip(),
            f".param vdd={corner.vdd:g}", f".temp {corner.temp:g}", ".option seed=1"]
    head += [f'.include "{(extracted / f"{name}.spice").resolve()}"' for name in names]
    return "\n".join(head) + "\n" + rest


def run(mode: str, corner_name: str, runs: Path = BUILD / "balance" / "runs",
        extracted: Path = EXTRACTED, text: str | None = None,
        sabl: list[cells.Cell] | None = None) -> tuple[dict[str, Gate], float]:
    """Run a bench, the committed deck unless `text` holds another for the `sabl` gates."""
    corner = corners.corner(corner_name)
    path = DECKS[mode]
    where = f"bench {path}, corner {corner.name}"
    if text is None:
        if not (ROOT / path).is_file():
            raise BalanceError(f"{where}: no deck (python3 -m atrail.balance decks)")
        text = (ROOT / path).read_text()
    sabl = sabl if sabl is not None else sabl_cells()
    names = sorted({INVERTER, BUFFER, *(cell.name for cell in sabl)})
    for name in names:
        if not (extracted / f"{name}.spice").is_file():
            raise BalanceError(f"{where}: no extracted netlist {extracted / f'{name}.spice'}")

    folder = runs / f"{mode}.{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{mode}.sp"
    log = folder / f"{mode}.log"
    deck_path.write_text(runnable(text, corner, extracted, names))
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    begun = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder,
                            env=spice.ngspice_env(), capture_output=True, text=True)
    seconds = time.monotonic() - begun
    output = result.stdout + result.stderr
    log.write_text(output)
    errors = spice.find_errors(output)
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {result.returncode}"
        raise BalanceError(f"{where}: ngspice failed: {detail} (log {log})")
    return figures_of_log(output, mode, corner.vdd, f"{where} (log {log})", sabl), seconds


def matrix_table(gate: Gate, phase: str) -> str:
    """The 4 by 4 energies of a phase: a row per transition, a column per predecessor."""
    matrix = gate.matrix(phase)
    lines = [f"{gate.cell} {phase} energy (fJ), transition after previous",
             f"{'':>4}" + "".join(f"{previous:>10}" for previous in TRANSITIONS)]
    for current in TRANSITIONS:
        lines.append(f"{current:>4}" + "".join(f"{matrix[(previous, current)]:10.3f}"
                                               for previous in TRANSITIONS))
    return "\n".join(lines) + "\n"


def print_report(gates: dict[str, Gate]) -> None:
    for gate in gates.values():
        for key, value in report(gate).items():
            print(f"{key} = {value:.6g}")


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------
def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.balance")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("decks", help="write the bench decks")
    write.add_argument("--out", type=Path, default=ROOT / BENCHES)
    post = commands.add_parser("figures", help="NSD and NED from a bench log (signoff's post)")
    post.add_argument("--mode", choices=sorted(MODES), default="balance")
    post.add_argument("--log", type=Path)
    bench = commands.add_parser("run", help="run the benches and write CSV")
    bench.add_argument("--mode", action="append", choices=sorted(MODES))
    bench.add_argument("--corner", action="append")
    bench.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    bench.add_argument("--out", type=Path, default=BUILD / "balance")
    args = parser.parse_args(argv)

    try:
        if args.command == "decks":
            for mode, path in DECKS.items():
                target = args.out / path.name
                target.parent.mkdir(parents=True, exist_ok=True)
                target.write_text(deck(mode))
                print(f"wrote {target}")
        elif args.command == "figures":
            log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
            if not log.is_file():
                raise BalanceError(f"no bench log {log}")
            try:
                vdd = float(os.environ["SIGNOFF_VDD"])
            except (KeyError, ValueError):
                vdd = math.nan
            if not math.isfinite(vdd) or vdd <= 0:
                raise BalanceError("SIGNOFF_VDD does not hold the corner's supply")
            print_report(figures_of_log(log.read_text(), args.mode, vdd, f"bench log {log}"))
        else:
            runs = [(mode, corner) for mode in args.mode or list(MODES)
                    for corner in args.corner or list(corners.SIGNOFF_CORNERS)]
            with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
                done = list(pool.map(lambda item: run(*item, args.out / "runs"), runs))
            for (mode, corner), (gates, seconds) in zip(runs, done):
                print(f"{mode} at {corner}: {seconds:.1f} s")
                for gate in gates.values():
                    suffix = "" if mode == "balance" else ".matrix"
                    path = write_csv(gate, corner, args.out / f"{gate.cell}.{corner}{suffix}.csv")
                    print(f"wrote {path}")
                    if mode == "matrix":
                        for phase in PHASES:
                            print(matrix_table(gate, phase), end="")
    except (BalanceError, NedError, cells.CellError, spice.SpiceError, ValueError,
            FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
