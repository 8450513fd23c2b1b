# ---------------------------------------------------------------------------
# characterise.py -- NLDM tables, energy and leakage from ngspice
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import itertools
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, liberty, models, spice

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build")
EXTRACTED = BUILD / "extracted"
RUNS = BUILD / "characterise"

# grid, in s and F: seven geometric steps over each range, as the kit's tables
SLEWS = (0.01e-9, 0.02305e-9, 0.05313e-9, 0.1225e-9, 0.2823e-9, 0.6507e-9, 1.5e-9)
LOADS = (0.0005e-12, 0.001077e-12, 0.002321e-12, 0.005e-12, 0.01077e-12, 0.02321e-12, 0.05e-12)

# edges and windows
RAMP_PER_SLEW = liberty.SLEW_DERATE / ((liberty.SLEW_UPPER - liberty.SLEW_LOWER) / 100)
START = 0.1e-9
SETTLE = 1e-9
# Each edge gets a window of its ramp, 1 ns and 200 kOhm times the load.  The
# pull-up of atr_inv_1 at ss is about 7 kOhm, so a cell five times weaker still
# settles to 1%, and the check on the final level catches one that does not.
SETTLE_RESISTANCE = 200e3
SETTLED = 0.01

# Tolerances far below ngspice's defaults: at reltol 1e-3 the slews move by 10%
# and the smaller energies by more than their own size.
SIMULATOR = ".option method=gear reltol=1e-6 chgtol=1e-18"
STEPS_PER_RAMP = 10

# A tie cell holds no device across the rails, so it leaks less than ngspice
# resolves and the reading's sign is noise.  Write this bound in its place.
LEAKAGE_FLOOR = 1e-15

SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
EDGE_FIELDS = ("delay", "slew", "energy", "capacitance", "level")
SEED = 1


class CharacteriseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    """One output edge at one grid point, in s, J, F and V."""

    delay: float
    slew: float
    energy: float
    capacitance: float
    level: float


@dataclass(frozen=True)
class Side:
    """An input, an output and one state of the other inputs that lets it through."""

    pin: str
    output: str
    state: tuple[tuple[str, int], ...]
    rising: bool  # the output rises as the input rises

    @property
    def text(self) -> str:
        return "&".join(name if value else f"!{name}" for name, value in self.state) or "-"


# netlist

def netlist_path(extracted: Path, name: str) -> Path:
    return extracted / f"{name}.spice"


def subckt_ports(name: str, corner: str | None, path: Path) -> list[str]:
    where = f"cell {name}, corner {corner}" if corner else f"cell {name}"
    if not path.is_file():
        raise CharacteriseError(f"{where}: no extracted netlist {path} "
                                "(run signoff extract signoff/atr.toml)")
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", re.IGNORECASE | re.MULTILINE)
    match = pattern.search(path.read_text())
    if not match:
        raise CharacteriseError(f"{where}: no .subckt {name} in {path}")
    return match.group(1).split()


def port_nodes(cell: cells.Cell, corner: str, path: Path) -> list[str]:
    """The deck's node for each port of the subcircuit, in order."""
    nodes = []
    pins = set(cell.pins)
    ports = subckt_ports(cell.name, corner, path)
    for port in ports:
        if port in SUPPLY_PORTS:
            nodes.append(SUPPLY_PORTS[port])
        elif port in pins:
            nodes.append(node(port))
        else:
            raise CharacteriseError(f"cell {cell.name}, corner {corner}: port {port} of {path} "
                                    "is neither a pin nor a supply")
    missing = sorted(pins - set(ports))
    if missing:
        raise CharacteriseError(f"cell {cell.name}, corner {corner}: {path} has no port {', '.join(missing)}")
    return nodes


def node(pin: str) -> str:
    return f"pin_{pin.lower()}"


# side states

def sides(cell: cells.Cell) -> list[Side]:
    """For each input and output, the states of the other inputs in which the output follows the input."""
    found = []
    for pin, output in itertools.product(cell.inputs, sorted(cell.outputs)):
        others = [other for other in cell.inputs if other != pin]
        for values in itertools.product((0, 1), repeat=len(others)):
            state = dict(zip(others, values))
            low = cells.evaluate(cell.outputs[output], state | {pin: 0})
            high = cells.evaluate(cell.outputs[output], state | {pin: 1})
            if low != high:
                found.append(Side(pin, output, tuple(state.items()), high > low))
    return found


def windows(slews, loads) -> list[float]:
    return [slew * RAMP_PER_SLEW + SETTLE + SETTLE_RESISTANCE * load for slew in slews for load in loads]


# decks

def preamble(title: str, corner: corners.Corner, path: Path) -> list[str]:
    return [
        title,
        models.trimmed_include(corner.process).rstrip(),
        f'.include "{path.resolve()}"',
        f".option seed={SEED}",
        f".temp {corner.temp:g}",
        SIMULATOR,
    ]


def arc_deck(cell: cells.Cell, side: Side, corner: corners.Corner, path: Path,
             slews=None, loads=None) -> str:
    """One arc over every point of a grid, which is the table's unless given."""
    slews, loads = slews or SLEWS, loads or LOADS
    vdd = corner.vdd
    other_loads = {output: LOADS[0] for output in cell.outputs} | {side.output: None}
    lines = preamble(f"* {cell.name} arc {side.pin} to {side.output} when {side.text}, {corner.label}",
                     corner, path)
    lines += [
        f"vsupply vpwr 0 {vdd:g}",
        f".param ramp=1e-10 load=1e-15 window=1e-9 start={START:g}",
        f"vin_{side.pin.lower()} {node(side.pin)} 0 pwl(0 0 {{start}} 0 {{start+ramp}} {vdd:g}"
        f" {{start+window}} {vdd:g} {{start+window+ramp}} 0)",
    ]
    lines += [f"vin_{name.lower()} {node(name)} 0 {vdd * value:g}" for name, value in side.state]
    lines.append(f"xcell {' '.join(port_nodes(cell, corner.name, path))} {cell.name}")
    lines += [f"cload_{name.lower()} {node(name)} 0 " + ("{load}" if load is None else f"{load:g}")
              for name, load in sorted(other_loads.items())]

    source, output = f"vin_{side.pin.lower()}", f"v({node(side.output)})"
    edges = []
    for first in (True, False):
        out_rises = side.rising == first
        edges.append({
            "suffix": "1" if first else "2",
            "at": "start" if first else "second",
            "in": "rise" if first else "fall",
            "out": "rise" if out_rises else "fall",
            "begin": "lower" if out_rises else "upper",
            "finish": "upper" if out_rises else "lower",
            "load": "- loading * vdd * vdd" if out_rises else "",
            "sign": "-" if first else "",
        })

    # ngspice will not index a vector of one element, so each list below ends
    # in a spare copy of its last value, which the loops never reach.
    lines += [
        ".control",
        f"let vdd = {vdd:g}",
        f"let start = {START:g}",
        f"let half = {vdd * liberty.DELAY_THRESHOLD / 100:g}",
        f"let lower = {vdd * liberty.SLEW_LOWER / 100:g}",
        f"let upper = {vdd * liberty.SLEW_UPPER / 100:g}",
        *(f"compose {name} values " + " ".join(f"{value:.6g}" for value in values + [values[-1]])
          for name, values in (("ramps", [slew * RAMP_PER_SLEW for slew in slews]),
                               ("loads", list(loads)), ("windows", windows(slews, loads)))),
        "let i = 0",
        f"while i < {len(slews)}",
        "  let j = 0",
        f"  while j < {len(loads)}",
        "    let ramp = ramps[i]",
        "    let loading = loads[j]",
        f"    let window = windows[i * {len(loads)} + j]",
        "    let second = start + window",
        "    let first_end = second",
        "    let second_end = second + window",
        "    let tstep = ramp / 50",
        f"    let tmax = ramp / {STEPS_PER_RAMP}",
        "    alterparam ramp = $&ramp",
        "    alterparam load = $&loading",
        "    alterparam window = $&window",
        "    reset",
        "    let stop = second_end + tstep",
        "    tran $&tstep $&stop 0 $&tmax",
    ]
    for edge in edges:
        k, at, end = edge["suffix"], edge["at"], ("first_end" if edge["suffix"] == "1" else "second_end")
        lines += [
            f"    meas tran delay{k} trig v({node(side.pin)}) val=$&half td=$&{at} {edge['in']}=1"
            f" targ {output} val=$&half td=$&{at} {edge['out']}=1",
            f"    meas tran begin{k} when {output}=$&{edge['begin']} td=$&{at} {edge['out']}=1",
            f"    meas tran finish{k} when {output}=$&{edge['finish']} td=$&{at} {edge['out']}=1",
            f"    meas tran supply{k} integ i(vsupply) from=$&{at} to=$&{end}",
            f"    meas tran standing{k} find i(vsupply) at=$&{end}",
            f"    meas tran input{k} integ i({source}) from=$&{at} to=$&{end}",
            f"    meas tran held{k} find i({source}) at=$&{end}",
            f"    meas tran level{k} find {output} at=$&{end}",
            f"    let slew{k} = finish{k} - begin{k}",
            f"    let energy{k} = -vdd * (supply{k} - standing{k} * window) {edge['load']}",
            f"    let capacitance{k} = {edge['sign']}(input{k} - held{k} * window) / vdd",
        ]
    record = " ".join(f"$&{name}{k}" for k in ("1", "2") for name in EDGE_FIELDS)
    lines += [
        f'    echo "@ point $&i $&j {record}"',
        "    destroy all",
        "    let j = j + 1",
        "  end",
        "  let i = i + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def state_instance(cell: cells.Cell, index: int, state: dict, nodes: list[str], vdd: float,
                   level=None) -> list[str]:
    """One instance with a supply and input sources of its own, its nodes named s{index}_.

    `level` gives each input's source from its pin and state; by default a
    DC level at the rail.
    """
    level = level or (lambda pin, value: f"{vdd * value:g}")
    renamed = [f"s{index}_{name}" if name != "0" else name for name in nodes]
    lines = [f"vsupply{index} s{index}_vpwr 0 {vdd:g}"]
    lines += [f"vin{index}_{pin.lower()} s{index}_{node(pin)} 0 {level(pin, value)}"
              for pin, value in state.items()]
    return lines + [f"xcell{index} {' '.join(renamed)} {cell.name}"]


def state_sources(index: int, state: dict) -> list[str]:
    """The supply and the high inputs of one state's instance, which all sit at VDD."""
    return [f"vsupply{index}"] + [f"vin{index}_{pin.lower()}" for pin, value in state.items() if value]


def leakage_deck(cell: cells.Cell, states: list[dict], corner: corners.Corner, path: Path) -> str:
    """Every input state as an instance of its own, each with its own sources."""
    vdd = corner.vdd
    nodes = port_nodes(cell, corner.name, path)
    lines = preamble(f"* {cell.name} leakage, {corner.label}", corner, path)

    # The default gmin of 1e-12 S carries a few pW at 1.8 V, as much as a
    # whole state leaks, so the operating point is taken at 1e-15 S.
    lines.append(".option gmin=1e-15")
    prints = []
    for index, state in enumerate(states):
        lines += state_instance(cell, index, state, nodes, vdd)
        power = " ".join(f"- {vdd:g} * i({name})" for name in state_sources(index, state))
        prints += [f"let leakage{index} = {power}", f'echo "@ leakage{index} $&leakage{index}"']
    lines += [".control", "op", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def when(state: dict) -> str | None:
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items()) or None


# jobs

def arc_name(cell: cells.Cell, side: Side, index: int) -> str:
    return f"{cell.name}-{side.pin}-{side.output}-{index}"


def jobs(cell: cells.Cell, corner: corners.Corner, path: Path) -> list[spice.Job]:
    if cell.kind == "sabl":
        from . import clocked
        return clocked.jobs(cell, corner, path)
    if cell.kind not in ("static", "tie"):
        return []
    port_nodes(cell, corner.name, path)
    found = []
    for index, side in enumerate(sides(cell)):
        found.append(spice.Job(arc_name(cell, side, index), arc_deck(cell, side, corner, path),
                               cell.name, corner.name, ("point",), {"side": side}))
    states = list(cell.states())
    found.append(spice.Job(f"{cell.name}-leakage", leakage_deck(cell, states, corner, path), cell.name,
                           corner.name, tuple(f"leakage{index}" for index in range(len(states))),
                           {"states": states}))
    return found


# figures

def deck_of(runs: Path, name: str) -> Path:
    found = sorted(runs.glob(f"worker*/{name}.sp"))
    return found[0] if found else runs / f"{name}.sp"


def points(figures: dict, where: str, slews=None, loads=None) -> dict[tuple[int, int], tuple[Edge, Edge]]:
    """Grid points from the 'point' figures: each once, all of them, all finite."""
    slews, loads = slews or SLEWS, loads or LOADS
    size = 2 + 2 * len(EDGE_FIELDS)
    values = figures.get("point", [])
    if not values or len(values) % size:
        raise CharacteriseError(f"{where}: {len(values)} point figures, not a whole number of {size}")

    found = {}
    for offset in range(0, len(values), size):
        record = values[offset:offset + size]
        if not all(math.isfinite(value) for value in record):
            raise CharacteriseError(f"{where}: a figure that is not finite at point {record[:2]}")
        i, j = record[0], record[1]
        key = (int(i), int(j))
        if key != (i, j) or not (0 <= key[0] < len(slews) and 0 <= key[1] < len(loads)):
            raise CharacteriseError(f"{where}: no grid point {i:g}, {j:g}")
        if key in found:
            raise CharacteriseError(f"{where}: point {key} given twice")
        edges = record[2:]
        found[key] = (Edge(*edges[:len(EDGE_FIELDS)]), Edge(*edges[len(EDGE_FIELDS):]))

    missing = [key for key in itertools.product(range(len(slews)), range(len(loads))) if key not in found]
    if missing:
        raise CharacteriseError(f"{where}: incomplete table, no point "
                                + ", ".join(f"(slew {slews[i]:g}, load {loads[j]:g})" for i, j in missing))
    return found


def check_edge(edge: Edge, rises: bool, vdd: float, where: str):
    rail = vdd if rises else 0.0
    if abs(edge.level - rail) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output is at {edge.level:.4g} V, not within {SETTLED:.0%} "
                                f"of {rail:g} V, when the window closes")
    for name in ("slew", "capacitance"):
        if not getattr(edge, name) > 0:
            raise CharacteriseError(f"{where}: {name} {getattr(edge, name):.6g} is not positive")


def arc_points(figures: dict, side: Side, vdd: float, where: str, slews=None, loads=None) -> dict:
    """{(i, j): {"rise": Edge, "fall": Edge, "input": (rise, fall capacitance)}}, checked."""
    slews, loads = slews or SLEWS, loads or LOADS
    table = {}
    for key, (first, second) in sorted(points(figures, where, slews, loads).items()):
        by_edge = {}
        for edge, rises in ((first, side.rising), (second, not side.rising)):
            place = (f"{where}, output {'rise' if rises else 'fall'} "
                     f"at slew {slews[key[0]]:g} s, load {loads[key[1]]:g} F")
            check_edge(edge, rises, vdd, place)
            by_edge["rise" if rises else "fall"] = edge
        by_edge["input"] = (first.capacitance, second.capacitance)
        table[key] = by_edge
    return table


def leakage(figures: dict, states: list[dict], tie: bool, where: str,
            notes: list[str] | None = None) -> tuple[tuple[str | None, float], ...]:
    found = []
    for index, state in enumerate(states):
        name = when(state) or "-"
        values = figures.get(f"leakage{index}", [])
        if len(values) != 1 or not math.isfinite(values[0]):
            raise CharacteriseError(f"{where}: leakage in state {name} is {values}")
        watts = values[0]
        if tie and abs(watts) < LEAKAGE_FLOOR:
            if notes is not None:
                notes.append(f"{where}: leakage {watts:.3g} W in state {name} is below "
                             f"{LEAKAGE_FLOOR:g} W, written as that bound")
            watts = LEAKAGE_FLOOR
        if not watts > 0:
            raise CharacteriseError(f"{where}: leakage {watts:.6g} W in state {name} is not positive")
        found.append((when(state), watts))
    return tuple(found)


def grid(table: dict, edge: str, field: str) -> tuple[tuple[float, ...], ...]:
    return tuple(tuple(getattr(table[i, j][edge], field) for j in range(len(LOADS)))
                 for i in range(len(SLEWS)))


def worst(tables: list[dict], edge: str, field: str) -> tuple[tuple[float, ...], ...]:
    """Per grid point, the greatest figure over the side states."""
    grids = [grid(table, edge, field) for table in tables]
    return tuple(tuple(max(values) for values in zip(*rows)) for rows in zip(*grids))


def state_arc(side: Side, table: dict, conditional: bool) -> liberty.Arc:
    """The arc of one side state, with its energy."""
    timing = {"cell_rise": grid(table, "rise", "delay"), "rise_transition": grid(table, "rise", "slew"),
              "cell_fall": grid(table, "fall", "delay"), "fall_transition": grid(table, "fall", "slew")}
    power = {"rise_power": grid(table, "rise", "energy"), "fall_power": grid(table, "fall", "energy")}
    return liberty.Arc(side.pin, sense([side]), timing, power, side.state if conditional else ())


def default_arc(group: list[Side], tables: list[dict]) -> liberty.Arc:
    """The unconditional arc over several side states.

    Delay and slew are each the worst over the states, point by point, because
    the state with the slower edge is not always the one with the slower slew.
    It has no energy: every state's energy stands in its own group.
    """
    timing = {"cell_rise": worst(tables, "rise", "delay"), "rise_transition": worst(tables, "rise", "slew"),
              "cell_fall": worst(tables, "fall", "delay"), "fall_transition": worst(tables, "fall", "slew")}
    return liberty.Arc(group[0].pin, sense(group), timing, {})


def sense(group: list[Side]) -> str:
    kinds = {side.rising for side in group}
    if len(kinds) > 1:
        return "non_unate"
    return "positive_unate" if kinds.pop() else "negative_unate"


def assemble(cell: cells.Cell, corner: corners.Corner, arcs: dict[Side, dict],
             leakages: tuple) -> liberty.Cell:
    """A Liberty cell from checked arc tables and leakage."""
    pins = []
    capacitance: dict[str, list[tuple[float, float]]] = {pin: [] for pin in cell.inputs}
    for side, table in arcs.items():
        rises = [table[key]["input"][0] for key in table]
        falls = [table[key]["input"][1] for key in table]
        capacitance[side.pin].append((sum(rises) / len(rises), sum(falls) / len(falls)))

    for pin in cell.inputs:
        if not capacitance[pin]:
            raise CharacteriseError(f"cell {cell.name}, corner {corner.name}: input {pin} has no arc, "
                                    "so its capacitance is not measured")
        rise = max(pair[0] for pair in capacitance[pin])
        fall = max(pair[1] for pair in capacitance[pin])
        pins.append(liberty.Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall))

    for output in sorted(cell.outputs):
        found = []
        for pin in cell.inputs:
            group = [side for side in arcs if side.pin == pin and side.output == output]
            if not group:
                continue
            if len(group) == 1:
                found.append(state_arc(group[0], arcs[group[0]], conditional=False))
                continue
            found += [state_arc(side, arcs[side], conditional=True) for side in group]
            found.append(default_arc(group, [arcs[side] for side in group]))
        pins.append(liberty.Pin(output, "output", function=cell.outputs[output],
                                max_capacitance=LOADS[-1] if found else None,
                                max_transition=SLEWS[-1] if found else None, arcs=tuple(found)))
    return liberty.Cell(cell.name, cell.area, tuple(pins), leakages)


def collect(cell: cells.Cell, corner: corners.Corner, results: dict, cell_jobs: list[spice.Job],
            runs: Path, notes: list[str] | None = None) -> liberty.Cell:
    if cell.kind == "sabl":
        from . import clocked
        figures = clocked.gather(cell, corner, results, cell_jobs,
                                 lambda job: f"cell {cell.name}, corner {corner.name}, "
                                             f"deck {deck_of(runs, job.name)}")
        return clocked.assemble(cell, corner, figures)
    if cell.kind not in ("static", "tie"):
        return liberty.Cell(cell.name, cell.area)
    arcs, leakages = {}, ()
    for job in cell_jobs:
        where = f"cell {cell.name}, corner {corner.name}, deck {deck_of(runs, job.name)}"
        figures = results[job.name]
        if "side" in job.data:
            side = job.data["side"]
            arc = f"{where}, arc {side.pin} to {side.output} when {side.text}"
            arcs[side] = arc_points(figures, side, corner.vdd, arc)
        else:
            leakages = leakage(figures, job.data["states"], cell.kind == "tie", where, notes)
    return assemble(cell, corner, arcs, leakages)


# library

def characterise(chosen: list[cells.Cell], corner: corners.Corner, extracted: Path = EXTRACTED,
                 runs: Path = RUNS, workers: int | None = None,
                 notes: list[str] | None = None) -> liberty.Library:
    """Run every arc and leakage deck of the cells at one corner, in RUNS/CORNER."""
    runs = runs / corner.name
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir(parents=True)

    per_cell = {cell.name: jobs(cell, corner, netlist_path(extracted, cell.name)) for cell in chosen}
    results = spice.run_pool([job for found in per_cell.values() for job in found], runs, workers)
    figures = [collect(cell, corner, results, per_cell[cell.name], runs, notes) for cell in chosen]
    return liberty.Library(corner, SLEWS, LOADS, tuple(figures))


def describe(names: list[str], build: Path = BUILD, root: Path = ROOT) -> list[cells.Cell]:
    """Cell descriptions, sized by the LEF of this build, not the committed one."""
    return [cells.load(name, root=root, lef=build / "lef" / f"{name}.lef")
            for name in sorted(set(names))]


def characterise_corners(names: list[str], chosen: list[corners.Corner], build: Path = BUILD,
                         workers: int | None = None, root: Path = ROOT,
                         notes: list[str] | None = None) -> list[liberty.Library]:
    """Corners side by side, each with its share of the workers."""
    described = describe(names, build, root)
    workers = max(1, workers or os.cpu_count() or 1)
    share = max(1, workers // len(chosen))
    with ThreadPoolExecutor(max_workers=min(len(chosen), workers)) as pool:
        return list(pool.map(lambda corner: characterise(described, corner, build / "extracted",
                                                         build / "characterise", share, notes), chosen))


# data-to-output report

def data_to_output_name(corner: corners.Corner) -> str:
    return f"atr__{corner.label}.data_to_output.txt"


def data_to_output(library: liberty.Library) -> str:
    """The clocked cells' data-to-output tables, one line a point; empty without such a cell."""
    from . import clocked
    rows = []
    for cell in sorted(library.cells, key=lambda cell: cell.name):
        for output, (delays, slews) in sorted(cell.data_to_output.items()):
            for i, slew in enumerate(clocked.DATA_SLEWS):
                for j, load in enumerate(clocked.DATA_LOADS):
                    where = f"cell {cell.name}, corner {library.corner.name}, output {output}"
                    delay = liberty.positive(delays[i][j], f"{where} data-to-output delay", liberty.TIME)
                    transition = liberty.positive(slews[i][j], f"{where} data-to-output slew", liberty.TIME)
                    rows.append(f"{cell.name:<18} {output:<6} {slew / liberty.TIME:<8.4g} "
                                f"{load / liberty.CAPACITANCE:<9.4g} {delay:<9} {transition}")
    if not rows:
        return ""
    name = data_to_output_name(library.corner)
    return "\n".join([
        f"# {name} -- SABL data-to-output delay at {library.corner.label}",
        "# Generated by `make lib` (python3 -m atrail.characterise): do not edit.",
        f"# CLK has risen; the vector's high rails cross half swing {clocked.DATA_AFTER * 1e12:.0f} ps "
        "after CLK does.",
        "# Delay from those rails to the output, both at half swing, and the output's",
        "# 20-80% transition, each the worst over the vectors that raise the output.",
        f"# {'cell':<16} {'output':<6} {'slew_ns':<8} {'load_pf':<9} {'delay_ns':<9} transition_ns",
        *rows]) + "\n"


# command line

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m atrail.characterise",
                                     description="Characterise cells into one Liberty library per corner.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", action="append", choices=sorted(corners.CORNERS), required=True)
    parser.add_argument("--out", type=Path, default=BUILD / "lib")
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    chosen = [corners.corner(name) for name in dict.fromkeys(args.corner)]
    targets = [args.out / corner.liberty for corner in chosen]
    for target in targets + [args.out / data_to_output_name(corner) for corner in chosen]:
        target.unlink(missing_ok=True)

    started, notes = time.monotonic(), []
    try:
        libraries = characterise_corners(args.cells, chosen, args.build, args.jobs, notes=notes)
        texts = [liberty.write(library) for library in libraries]
    except (CharacteriseError, spice.SpiceError, cells.CellError, liberty.LibertyError,
            FileNotFoundError, ValueError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    elapsed = time.monotonic() - started
    for note in sorted(notes):
        print(f"characterise: note: {note}")

    args.out.mkdir(parents=True, exist_ok=True)
    for target, text in zip(targets, texts):
        staged = target.with_suffix(".lib.part")
        staged.write_text(text)
        staged.replace(target)
        print(f"characterise: wrote {target}")
    for library in libraries:
        text = data_to_output(library)
        if text:
            target = args.out / data_to_output_name(library.corner)
            target.write_text(text)
            print(f"characterise: wrote {target}")
    print(f"characterise: {len(set(args.cells))} cells at {', '.join(c.name for c in chosen)} "
          f"in {elapsed:.1f} s with -j {args.jobs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
