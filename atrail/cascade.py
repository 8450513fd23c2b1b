# ---------------------------------------------------------------------------
# cascade.py -- longest SABL chain of the routed block, simulated
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import functools
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import block, cells, corners, libread, models, spice
from .between import BetweenError, interpolate
from .characterise import CharacteriseError, subckt_ports
from .summary import SummaryError, bilinear

ROOT          = cells.ROOT
BUILD         = Path("build")
NETWORK       = Path("block/network.toml")
CONSTRAINTS   = Path("block/constraint.sdc")
BLOCK_RESULTS = BUILD / "block" / "results" / "atr130" / "atr_sbox" / "base"
SPEF          = BLOCK_RESULTS / "6_final.spef"
ODB           = BUILD / "block" / "6_final.odb"
EXTRACTED     = BUILD / "extracted"
LIBERTY       = Path("lib")

CLOCK_BUFFER  = "atr_clkbuf_4"
STAND_IN      = "atr_sabl_and2_1"
SUPPLIES      = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
MAX_INPUTS    = 12

# deck timing, in s
INPUTS_AT     = 0.3e-9
INPUT_EDGE    = 50e-12
CLOCK_AT      = 1.5e-9
CLOCK_EDGE    = 50e-12
AFTER_FALL    = 2e-9
TIME_STEP     = 1e-12
MAX_STEP      = 10e-12
# reltol 1e-4 moved the chain delay at tt by 2.1 ps against 1e-5 with
# abstol 1e-14 and chgtol 1e-17, at a third of the run time
SIMULATOR     = ".option method=gear reltol=1e-4"

# an output is risen above this fraction of VDD and low below the other
RISEN = 0.9
LOW   = 0.1

# ngspice takes no zero resistor
LEAST_RESISTANCE = 1e-3

# The skew comes from OpenSTA's clock latencies, so OpenSTA's latency and slew
# at the first gate must agree with the simulated tree. The tt and ss
# latencies lie 44% apart.
CLOCK_AGREEMENT = 0.25


class CascadeError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# SPEF
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Pin:
    instance: str | None
    pin: str
    direction: str
    cell: str | None

    @property
    def node(self) -> str:
        return self.pin if self.instance is None else f"{self.instance}:{self.pin}"


@dataclass
class Net:
    name: str
    total: float
    pins: list[Pin] = field(default_factory=list)
    ground: list[tuple[str, float]] = field(default_factory=list)
    coupling: list[tuple[str, str, float]] = field(default_factory=list)
    resistors: list[tuple[str, str, float]] = field(default_factory=list)

    @property
    def loads(self) -> list[Pin]:
        return [pin for pin in self.pins if pin.instance is not None and pin.direction == "I"]

    @property
    def output_port(self) -> bool:
        return any(pin.instance is None and pin.direction == "O" for pin in self.pins)


@dataclass
class Parasitics:
    path: Path
    design: str
    nets: dict[str, Net]

    def net(self, name: str) -> Net:
        if name not in self.nets:
            raise CascadeError(f"{self.path}: no net {name} in the SPEF")
        return self.nets[name]

    def owners(self) -> dict[str, str]:
        """The net of every node: pins, ports and internal nodes."""
        found = {}
        for net in self.nets.values():
            for pin in net.pins:
                found[pin.node] = net.name
            for node, _ in net.ground:
                found.setdefault(node, net.name)
            for first, second, _ in net.resistors:
                found.setdefault(first, net.name)
                found.setdefault(second, net.name)
        return found

    def instances(self) -> dict[str, tuple[str, dict[str, str]]]:
        """Each instance's cell and the net on each of its pins."""
        found: dict[str, tuple[str, dict[str, str]]] = {}
        for net in self.nets.values():
            for pin in net.pins:
                if pin.instance is None:
                    continue
                cell, pins = found.setdefault(pin.instance, (pin.cell, {}))
                if cell != pin.cell:
                    raise CascadeError(f"{self.path}: instance {pin.instance} is both "
                                       f"{cell} and {pin.cell}")
                pins[pin.pin] = net.name
        return found


SPEF_UNITS = {"T_UNIT": {"NS": 1e-9, "PS": 1e-12},
              "C_UNIT": {"PF": 1e-12, "FF": 1e-15},
              "R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}
SECTIONS = ("*CONN", "*CAP", "*RES")


def read_spef(path: Path) -> Parasitics:
    """Ports, connections and RC of every net of an OpenROAD SPEF."""
    if not path.is_file():
        raise CascadeError(f"no SPEF {path} (make block writes it)")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CascadeError(f"{path} cannot be read ({error})") from None

    def fail(number: int, message: str):
        raise CascadeError(f"{path}:{number}: garbled SPEF, {message}")

    names: dict[str, str] = {}
    units: dict[str, float] = {}
    design = None
    nets: dict[str, Net] = {}
    net: Net | None = None
    section = None
    mode = None

    def name(token: str, number: int) -> str:
        if token.startswith("*"):
            if token not in names:
                fail(number, f"{token} is not in the name map")
            return names[token]
        return token

    def node(token: str, number: int) -> str:
        head, colon, tail = token.partition(":")
        mapped = name(head, number)
        return f"{mapped}:{tail}" if colon else mapped

    def value(token: str, number: int) -> float:
        try:
            number_value = float(token)
        except ValueError:
            fail(number, f"{token!r} is not a number")
        if not math.isfinite(number_value) or number_value < 0:
            fail(number, f"{token!r} is not a value of zero or more")
        return number_value

    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or line.startswith("//"):
            continue
        keyword = fields[0]

        # header, name map and ports
        if net is None:
            if keyword == "*DESIGN":
                design = " ".join(fields[1:]).strip('"')
            elif keyword.lstrip("*") in SPEF_UNITS:
                unit = keyword.lstrip("*")
                if len(fields) != 3 or fields[2].upper() not in SPEF_UNITS[unit]:
                    fail(number, f"unknown {unit} {' '.join(fields[1:])!r}")
                units[unit] = value(fields[1], number) * SPEF_UNITS[unit][fields[2].upper()]
            elif keyword in ("*NAME_MAP", "*PORTS"):
                mode = keyword
            elif keyword == "*D_NET":
                if len(fields) != 3:
                    fail(number, f"unparsed line {line.strip()!r}")
                for unit in ("C_UNIT", "R_UNIT"):
                    if unit not in units:
                        fail(number, f"no *{unit} before the first net")
                net = Net(name(fields[1], number), value(fields[2], number) * units["C_UNIT"])
                if net.name in nets:
                    fail(number, f"net {net.name} appears twice")
                section = None
            elif mode == "*NAME_MAP" and re.fullmatch(r"\*\d+", keyword):
                if len(fields) != 2:
                    fail(number, f"unparsed name map line {line.strip()!r}")
                names[keyword] = fields[1].replace("\\", "")
            elif mode == "*PORTS" and len(fields) == 2 and fields[1] in ("I", "O", "B"):
                continue
            elif keyword.startswith("*") and keyword.isupper():
                continue
            else:
                fail(number, f"unparsed line {line.strip()!r}")
            continue

        # one net
        if keyword in SECTIONS:
            section = keyword
        elif keyword == "*END":
            listed = sum(item for _, item in net.ground) + sum(item for *_, item in net.coupling)
            if abs(listed - net.total) > 0.01 * net.total + 1e-18:
                fail(number, f"net {net.name} lists {listed * 1e15:.4f} fF against "
                     f"its total of {net.total * 1e15:.4f} fF")
            nets[net.name] = net
            net, section = None, None
        elif section == "*CONN" and keyword in ("*P", "*I"):
            if len(fields) < 3 or fields[2] not in ("I", "O", "B"):
                fail(number, f"unparsed connection {line.strip()!r}")
            cell = fields[fields.index("*D") + 1] if "*D" in fields[:-1] else None
            if keyword == "*P":
                net.pins.append(Pin(None, name(fields[1], number), fields[2], None))
            else:
                instance, colon, pin = fields[1].partition(":")
                if not colon or cell is None:
                    fail(number, f"instance pin without a pin name or cell {line.strip()!r}")
                net.pins.append(Pin(name(instance, number), pin, fields[2], cell))
        elif section == "*CAP" and len(fields) == 3:
            net.ground.append((node(fields[1], number), value(fields[2], number) * units["C_UNIT"]))
        elif section == "*CAP" and len(fields) == 4:
            net.coupling.append((node(fields[1], number), node(fields[2], number),
                                 value(fields[3], number) * units["C_UNIT"]))
        elif section == "*RES" and len(fields) == 4:
            net.resistors.append((node(fields[1], number), node(fields[2], number),
                                  value(fields[3], number) * units["R_UNIT"]))
        else:
            fail(number, f"unparsed line {line.strip()!r} in net {net.name}")

    if net is not None:
        raise CascadeError(f"{path}: garbled SPEF, net {net.name} has no *END")
    if not nets:
        raise CascadeError(f"{path}: garbled SPEF, no *D_NET")
    return Parasitics(path, design or "", nets)


# ---------------------------------------------------------------------------
# block constraints
# ---------------------------------------------------------------------------
PERIOD = re.compile(r"^\s*set\s+period\s+([0-9.eE+-]+)\s*$", re.M)
CLOCK = re.compile(r"^\s*create_clock\b.*-period\s+(\S+)", re.M)
OUTPUT_LOAD = re.compile(r"^\s*set_load\s+([0-9.eE+-]+)\s+\[all_outputs\]\s*$", re.M)


def read_constraints(path: Path) -> tuple[float, float]:
    """The clock period in s and the load on every output port in F."""
    if not path.is_file():
        raise CascadeError(f"no block constraints {path}")
    text = path.read_text()
    clock = CLOCK.search(text)
    if not clock:
        raise CascadeError(f"{path}: no create_clock with a -period")
    period = clock[1]
    if period == "$period":
        found = PERIOD.search(text)
        if not found:
            raise CascadeError(f"{path}: create_clock takes $period, which is never set")
        period = found[1]
    load = OUTPUT_LOAD.search(text)
    if not load:
        raise CascadeError(f"{path}: no set_load on [all_outputs]")
    try:
        values = float(period) * 1e-9, float(load[1]) * 1e-12
    except ValueError:
        raise CascadeError(f"{path}: period {period!r} or load {load[1]!r} is not a number") from None
    if not all(value > 0 for value in values):
        raise CascadeError(f"{path}: period and output load must be positive")
    return values


# ---------------------------------------------------------------------------
# chain
# ---------------------------------------------------------------------------
def drivers(network: block.Network) -> dict[str, block.Gate]:
    return {driven.signal: gate for gate in network.gates for _, driven in gate.outputs}


def longest_chains(network: block.Network) -> list[tuple[str, ...]]:
    """Every run of gates in series of the greatest gate count."""
    driver = drivers(network)
    found: dict[str, set[tuple[str, ...]]] = {}

    def ending(gate: block.Gate) -> set[tuple[str, ...]]:
        if gate.instance not in found:
            runs: set[tuple[str, ...]] = set()
            for _, taken in gate.inputs:
                if taken.signal in driver:
                    runs |= ending(driver[taken.signal])
            if runs:
                length = max(map(len, runs))
                runs = {run for run in runs if len(run) == length}
            found[gate.instance] = {(*run, gate.instance) for run in runs} or {(gate.instance,)}
        return found[gate.instance]

    every = set().union(*(ending(gate) for gate in network.gates))
    length = max(map(len, every))
    return sorted(run for run in every if len(run) == length)


def driven_rails(network: block.Network, chain: tuple[str, ...]) -> list[str]:
    gates = {gate.instance: gate for gate in network.gates}
    return [rail for instance in chain for _, driven in gates[instance].outputs
            for rail in driven.rails]


def choose(network: block.Network, chains: list[tuple[str, ...]],
           load: dict[str, float]) -> tuple[str, ...]:
    """Of equally long chains, the one whose gates drive the most load, then by name."""
    if not chains:
        raise CascadeError(f"{network.path}: no chain of gates")
    lengths = {len(chain) for chain in chains}
    if len(lengths) != 1:
        raise CascadeError(f"{network.path}: chains of {sorted(lengths)} gates to choose from")

    def weight(chain: tuple[str, ...]) -> float:
        rails = driven_rails(network, chain)
        missing = [rail for rail in rails if rail not in load]
        if missing:
            raise CascadeError(f"{network.path}: no load for net {', '.join(missing)}")
        return sum(load[rail] for rail in rails)

    heaviest = max(map(weight, chains))
    return min(chain for chain in chains if weight(chain) >= heaviest * (1 - 1e-9))


# ---------------------------------------------------------------------------
# vectors
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Vector:
    index: int
    inputs: dict[str, int]
    rails: dict[str, int]
    rising: tuple[tuple[str, str, str], ...]   # each gate's rising pin, its net and the other net

    @property
    def label(self) -> str:
        return " ".join(f"{signal}={value}" for signal, value in self.inputs.items())


@functools.cache
def functions(cell: str, root: Path = ROOT) -> dict[str, str]:
    return dict(cells.load(cell, root).outputs)


def evaluate(network: block.Network, inputs: dict[str, int], root: Path = ROOT) -> dict[str, int]:
    """Every rail of the network in evaluation, from valid input pairs."""
    rails: dict[str, int] = {}
    for signal, value in inputs.items():
        rails[signal], rails[signal + block.FALSE_RAIL] = value, 1 - value
    pending = list(network.gates)
    while pending:
        progressed = False
        for gate in list(pending):
            pins = {}
            for pair, taken in gate.inputs:
                if not all(rail in rails for rail in taken.rails):
                    break
                pins.update({pin: rails[rail] for pin, rail in zip(pair, taken.rails)})
            else:
                outputs = functions(gate.cell, root)
                for pair, driven in gate.outputs:
                    for pin, rail in zip(pair, driven.rails):
                        rails[rail] = cells.evaluate(outputs[pin], pins)
                pending.remove(gate)
                progressed = True
        if not progressed:
            raise CascadeError(f"{network.path}: gates {' '.join(gate.instance for gate in pending)} "
                               "never see valid inputs")
    return rails


def rising_pins(network: block.Network, chain: tuple[str, ...], rails: dict[str, int],
                root: Path = ROOT) -> tuple[tuple[str, str, str], ...] | None:
    """Each chain gate's rising output, or None where a gate does not wait for the chain.

    A gate waits for the gate before it when its rising rail stays low with
    that gate's pair held at the spacer.
    """
    gates = {gate.instance: gate for gate in network.gates}
    found = []
    previous = None
    for instance in chain:
        gate = gates[instance]
        outputs = functions(gate.cell, root)
        pins = {pin: rails[rail] for pair, taken in gate.inputs for pin, rail in zip(pair, taken.rails)}
        for pair, driven in gate.outputs:
            high = [(pin, rail, other) for pin, rail, other
                    in zip(pair, driven.rails, driven.rails[::-1]) if rails[rail]]
            if len(high) != 1:
                raise CascadeError(f"{network.path}: gate {instance} raises {len(high)} rails "
                                   f"of {driven.signal}")
            pin = high[0][0]
            if previous is not None:
                spacer = dict(pins)
                for pair_in, taken in gate.inputs:
                    if taken.signal in previous:
                        spacer.update({name: 0 for name in pair_in})
                if cells.evaluate(outputs[pin], spacer):
                    return None
            found.append(high[0])
        previous = {driven.signal for _, driven in gate.outputs}
    return tuple(found)


def vectors(network: block.Network, chain: tuple[str, ...], held: list[str],
            root: Path = ROOT) -> list[Vector]:
    """One input vector for each distinct set of held rails that lets the chain through."""
    if len(network.inputs) > MAX_INPUTS:
        raise CascadeError(f"{network.path}: {len(network.inputs)} inputs, more than the "
                           f"{MAX_INPUTS} whose vectors are enumerated")
    seen: dict[tuple, Vector] = {}
    for index in range(2 ** len(network.inputs)):
        inputs = {signal: index >> bit & 1 for bit, signal in enumerate(network.inputs)}
        rails = evaluate(network, inputs, root)
        rising = rising_pins(network, chain, rails, root)
        if rising is None:
            continue
        key = (tuple(rails[net] for net in held), tuple(pin for pin, _, _ in rising))
        seen.setdefault(key, Vector(index, inputs, rails, rising))
    if not seen:
        raise CascadeError(f"{network.path}: no input vector carries the chain "
                           f"{' '.join(chain)}")
    return list(seen.values())


# ---------------------------------------------------------------------------
# Liberty and data-to-output figures
# ---------------------------------------------------------------------------
def pin_capacitance(library: libread.Library, cell: str, pin: str) -> float:
    """An input pin's capacitance in F."""
    try:
        group = library.cell(cell).child("pin", pin)
        if group is None:
            raise libread.LibertyError(f"no pin {pin}")
        return group.number("capacitance") * library.capacitance_unit
    except libread.LibertyError as error:
        raise CascadeError(f"cell {cell}, pin {pin}: {library.path}: {error}") from None


def net_load(net: Net, library: libread.Library, port_load: float) -> float:
    """Wire, load pins and port of one net, in F."""
    load = net.total + (port_load if net.output_port else 0.0)
    return load + sum(pin_capacitance(library, pin.cell, pin.pin) for pin in net.loads)


def clock_arc(library: libread.Library, cell: str, output: str, clock: str) -> tuple:
    """cell_rise and rise_transition of an output's rising_edge arc."""
    where = f"cell {cell}, output {output}, {library.path}"
    try:
        pin = library.cell(cell).child("pin", output)
    except libread.LibertyError as error:
        raise CascadeError(f"{where}: {error}") from None
    if pin is None:
        raise CascadeError(f"{where}: no pin {output}")
    groups = [group for group in pin.children("timing")
              if group.get("related_pin") == clock and group.get("timing_type") == "rising_edge"]
    if len(groups) != 1:
        raise CascadeError(f"{where}: {len(groups)} rising_edge arcs from {clock}")
    tables = tuple(groups[0].lookup(kind) for kind in ("cell_rise", "rise_transition"))
    if None in tables:
        raise CascadeError(f"{where}: the rising_edge arc lacks cell_rise or rise_transition")
    return tables


def setup(library: libread.Library, cell: str) -> float:
    """The greatest setup_rising of a cell's data pins, in s."""
    found = []
    for pin in library.cell(cell).children("pin"):
        for group in pin.children("timing"):
            if group.get("timing_type") != "setup_rising":
                continue
            for kind in ("rise_constraint", "fall_constraint"):
                table = group.lookup(kind)
                if table is None or len(table.flat) != 1:
                    raise CascadeError(f"cell {cell}, pin {pin.name}, {library.path}: "
                                       f"{kind} of its setup is not a scalar")
                found.append(table.flat[0] * library.time_unit)
    if not found:
        raise CascadeError(f"cell {cell}, {library.path}: no setup_rising")
    return max(found)


def clock_low_width(library: libread.Library, names: set[str]) -> float:
    """The longest min_pulse_width_low of the cells' clock pins, in s."""
    widths = []
    for name in sorted(names):
        for pin in library.cell(name).children("pin"):
            if pin.get("clock") == "true":
                widths.append(pin.number("min_pulse_width_low") * library.time_unit)
    if not widths:
        raise CascadeError(f"{library.path}: no clock pin with min_pulse_width_low among "
                           f"{', '.join(sorted(names))}")
    return max(widths)


def read_data_to_output(path: Path) -> dict[tuple[str, str], dict[tuple[float, float], tuple[float, float]]]:
    """{(cell, output): {(slew ns, load pF): (delay ns, transition ns)}}."""
    if not path.is_file():
        raise CascadeError(f"no data-to-output report {path}")
    found: dict = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            cell, output, *numbers = line.split()
            slew, load, delay, transition = map(float, numbers)
        except ValueError:
            raise CascadeError(f"{path}:{number}: unparsed line {line!r}") from None
        found.setdefault((cell, output), {})[slew, load] = (delay, transition)
    if not found:
        raise CascadeError(f"{path}: no data-to-output figures")
    return found


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    output: str
    load: float          # F


@dataclass(frozen=True)
class Estimate:
    delays: tuple[float, ...]        # s, one a stage
    transitions: tuple[float, ...]   # s

    @property
    def total(self) -> float:
        return sum(self.delays)


def estimate(stages: list[Stage], clock_slew: float, clock_arcs: dict, data: dict,
             time_unit: float = 1e-9, capacitance_unit: float = 1e-12) -> Estimate:
    """First stage from its CLK arc, the rest from their data-to-output delays.

    clock_arcs maps (cell, output) to the Liberty tables (cell_rise,
    rise_transition), read in the library's units; data maps (cell, output)
    to the data-to-output points in ns and pF.
    """
    delays, transitions = [], []
    slew = clock_slew
    for number, stage in enumerate(stages):
        key = (stage.cell, stage.output)
        where = f"stage {number + 1} ({stage.instance}, {stage.cell} {stage.output})"
        if number == 0:
            if key not in clock_arcs:
                raise CascadeError(f"{where}: no CLK arc")
            try:
                delay, transition = (interpolate(table, slew / time_unit, stage.load / capacitance_unit)
                                     * time_unit for table in clock_arcs[key])
            except BetweenError as error:
                raise CascadeError(f"{where}: {error}") from None
        else:
            if key not in data:
                raise CascadeError(f"{where}: not in the data-to-output report")
            points = data[key]
            try:
                delay, transition = (bilinear({point: values[column] for point, values in points.items()},
                                              slew / 1e-9, stage.load / 1e-12, where) * 1e-9
                                     for column in (0, 1))
            except SummaryError as error:
                raise CascadeError(str(error)) from None
        delays.append(delay)
        transitions.append(transition)
        slew = transition
    return Estimate(tuple(delays), tuple(transitions))


# ---------------------------------------------------------------------------
# evaluation and period arithmetic
# ---------------------------------------------------------------------------
def evaluation_needed(chain_delay: float, setup_time: float, skew: float) -> float:
    """Chain, capture setup and skew; a negative stand-in setup counts as none.

    The stand-in's setup is taken against the rising edge of a gate that
    evaluates, so a negative value says nothing of the capturing cell.
    """
    return chain_delay + max(setup_time, 0.0) + skew


def difference(estimated: float, simulated: float) -> float:
    """Relative difference of the estimate from the simulation, in %."""
    if not simulated > 0:
        raise CascadeError(f"simulated chain delay {simulated:g} s is not positive")
    return 100 * (estimated - simulated) / simulated


def shortest_period(evaluation: float, precharge: float) -> float:
    return 2 * max(evaluation, precharge)


# ---------------------------------------------------------------------------
# clock tree in OpenSTA
# ---------------------------------------------------------------------------
def clock_pins(network: block.Network) -> list[str]:
    return [f"{gate.instance}/{gate.clock}" for gate in network.gates]


def clock_tree(network: block.Network, liberty: Path, odb: Path, spef: Path, constraints: Path,
               folder: Path, where: str, time_unit: float = 1e-9) -> dict[str, tuple[float, float, float]]:
    """Rise slew, rise arrival and fall arrival at every SABL clock pin, in s.

    OpenSTA reports in the time unit of the Liberty that it read first.
    """
    for path, what in ((liberty, "Liberty"), (odb, "routed database"), (spef, "SPEF"),
                       (constraints, "block constraints")):
        if not path.is_file():
            raise CascadeError(f"{where}: no {what} {path}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "clock_tree.tcl"
    lines = [f"read_liberty {liberty.resolve()}",
             f"read_db {odb.resolve()}",
             f"read_sdc {constraints.resolve()}",
             "set_propagated_clock [all_clocks]",
             f"read_spef {spef.resolve()}"]
    for pin in clock_pins(network):
        lines.append(f'set found [get_pins {{{pin}}}]')
        lines.append(f'puts "@ {pin} [get_property $found slew_max_rise] '
                     f'[get_property $found arrival_max_rise] [get_property $found arrival_max_fall]"')
    script.write_text("\n".join(lines) + "\n")
    log = folder / "clock_tree.log"
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", script.name],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise CascadeError(f"{where}: openroad is not on PATH") from None
    text = result.stdout + result.stderr
    log.write_text(text)
    # Warnings fail as well, because the clean log has none and a SPEF net
    # that OpenSTA cannot find would only warn.
    complaint = re.search(r"(?im)^\s*\[?(error|critical|warning)\b.*$", text)
    if result.returncode != 0 or complaint:
        detail = complaint[0].strip() if complaint else f"exit code {result.returncode}"
        raise CascadeError(f"{where}: OpenROAD failed on the clock tree: {detail} (log {log})")

    found = {}
    for line in text.splitlines():
        if not line.startswith("@ "):
            continue
        parts = line.split()
        try:
            found[parts[1]] = tuple(float(value) * time_unit for value in parts[2:5])
        except (ValueError, IndexError):
            raise CascadeError(f"{where}: unparsed clock pin line {line!r} (log {log})") from None
        if len(parts) != 5:
            raise CascadeError(f"{where}: unparsed clock pin line {line!r} (log {log})")
    missing = [pin for pin in clock_pins(network) if pin not in found]
    if missing:
        raise CascadeError(f"{where}: OpenROAD gave no timing for {', '.join(missing)} (log {log})")
    return found


def agree(simulated: float, timed: float, what: str, where: str) -> None:
    """A simulated clock figure within CLOCK_AGREEMENT of OpenSTA's."""
    if not abs(simulated - timed) <= CLOCK_AGREEMENT * abs(timed):
        raise CascadeError(f"{where}: simulated {what} {simulated * 1e12:.1f} ps is more than "
                           f"{CLOCK_AGREEMENT:.0%} from OpenSTA's {timed * 1e12:.1f} ps")


def skew(tree: dict[str, tuple[float, float, float]]) -> float:
    """The larger spread of the rise and the fall arrivals."""
    rises = [rise for _, rise, _ in tree.values()]
    falls = [fall for _, _, fall in tree.values()]
    return max(max(rises) - min(rises), max(falls) - min(falls))


# ---------------------------------------------------------------------------
# simulated circuit
# ---------------------------------------------------------------------------
@dataclass
class Circuit:
    chain: tuple[str, ...]
    instances: dict[str, str]          # simulated instance: cell
    wired: list[str]                   # nets simulated with their RC
    held: list[str]                    # rails held by a source
    clock_nets: list[str]
    pins: dict[str, dict[str, str]]    # every routed instance: pin: net
    cells: dict[str, str]              # every routed instance: cell


def check_routed(network: block.Network, parasitics: Parasitics, chain: tuple[str, ...]) -> None:
    """The chain's gates are routed as the network describes them."""
    routed = parasitics.instances()
    gates = {gate.instance: gate for gate in network.gates}
    for instance in chain:
        gate = gates[instance]
        if instance not in routed:
            raise CascadeError(f"{parasitics.path}: gate {instance} of the chain is on no net")
        cell, pins = routed[instance]
        if cell != gate.cell:
            raise CascadeError(f"{parasitics.path}: gate {instance} is {cell}, "
                               f"where {network.path} has {gate.cell}")
        for pin, net in gate.pins(network.clock):
            if pin != gate.clock and pins.get(pin) != net:
                raise CascadeError(f"{parasitics.path}: pin {instance}/{pin} is on "
                                   f"{pins.get(pin, 'no net')}, where {network.path} has {net}")


def clock_nets(network: block.Network, parasitics: Parasitics) -> list[str]:
    """The clock port's net and every net that a clock buffer drives from it."""
    found = [parasitics.net(network.clock).name]
    for net in found:
        for pin in parasitics.net(net).loads:
            if pin.cell != CLOCK_BUFFER:
                continue
            outputs = [other for other in parasitics.nets.values() for driver in other.pins
                       if driver.instance == pin.instance and driver.direction == "O"]
            if len(outputs) != 1:
                raise CascadeError(f"{parasitics.path}: clock buffer {pin.instance} drives "
                                   f"{len(outputs)} nets")
            if outputs[0].name not in found:
                found.append(outputs[0].name)
    if len(found) == 1:
        raise CascadeError(f"{parasitics.path}: no {CLOCK_BUFFER} on the clock {network.clock}")
    return found


def plan(network: block.Network, parasitics: Parasitics, chain: tuple[str, ...]) -> Circuit:
    """Chain gates, their fan-out gates and the clock tree, with the nets around them."""
    routed = parasitics.instances()
    chain_rails = driven_rails(network, chain)
    for rail in chain_rails:
        parasitics.net(rail)
    clocks = clock_nets(network, parasitics)

    simulated = {instance: routed[instance][0] for instance in chain}
    for rail in chain_rails:
        for pin in parasitics.net(rail).loads:
            simulated.setdefault(pin.instance, pin.cell)
    for net in clocks:
        for pin in parasitics.net(net).pins:
            if pin.cell == CLOCK_BUFFER:
                simulated.setdefault(pin.instance, pin.cell)

    wired = list(clocks)
    for instance in simulated:
        for pin, net in sorted(routed[instance][1].items()):
            driver = any(item.instance == instance and item.pin == pin and item.direction == "O"
                         for item in parasitics.net(net).pins)
            if driver and net not in wired:
                wired.append(net)

    rails = {rail for pair in network.pairs for rail in pair}
    held = set()
    for instance in simulated:
        for pin, net in routed[instance][1].items():
            if net in wired:
                continue
            if net not in rails:
                raise CascadeError(f"{parasitics.path}: pin {instance}/{pin} is on {net}, "
                                   "which is neither a rail of the network nor driven in the deck")
            held.add(net)
    return Circuit(chain, simulated, wired, sorted(held), clocks,
                   {name: pins for name, (_, pins) in routed.items()},
                   {name: cell for name, (cell, _) in routed.items()})


def spice_node(node: str) -> str:
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", node.replace(":", "__"))


def connected(net: Net, parasitics: Parasitics) -> None:
    """Every pin of a wired net is joined to the others through its resistors."""
    nodes = [pin.node for pin in net.pins]
    links: dict[str, set[str]] = {}
    for first, second, _ in net.resistors:
        links.setdefault(first, set()).add(second)
        links.setdefault(second, set()).add(first)
    reached, frontier = {nodes[0]}, [nodes[0]]
    while frontier:
        for other in links.get(frontier.pop(), ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    apart = [node for node in nodes if node not in reached]
    if apart:
        raise CascadeError(f"{parasitics.path}: garbled SPEF, {', '.join(apart)} of net "
                           f"{net.name} is not joined to {nodes[0]} by any resistor")


def wires(circuit: Circuit, parasitics: Parasitics, library: libread.Library,
          port_load: float) -> list[str]:
    """Resistors and capacitors of the wired nets, and the loads outside the deck."""
    owners = parasitics.owners()
    wired = set(circuit.wired)
    lines, coupled = [], set()
    count = itertools.count()
    for name in circuit.wired:
        net = parasitics.net(name)
        connected(net, parasitics)
        lines.append(f"* net {name}")
        for first, second, ohms in net.resistors:
            lines.append(f"r{next(count)} {spice_node(first)} {spice_node(second)} "
                         f"{max(ohms, LEAST_RESISTANCE):.6g}")
        for node, farads in net.ground:
            if farads > 0:
                lines.append(f"c{next(count)} {spice_node(node)} 0 {farads:.6g}")

        # coupling to a net outside the deck goes to ground, which holds it still
        for first, second, farads in net.coupling:
            if farads <= 0:
                continue
            own, other = (first, second) if owners.get(first) == name else (second, first)
            if owners.get(own) != name:
                raise CascadeError(f"{parasitics.path}: garbled SPEF, coupling {first} to "
                                   f"{second} listed under net {name} touches neither of its nodes")
            if owners.get(other) in wired:
                key = tuple(sorted((own, other)))
                if key in coupled:
                    continue
                coupled.add(key)
                lines.append(f"c{next(count)} {spice_node(own)} {spice_node(other)} {farads:.6g}")
            else:
                lines.append(f"c{next(count)} {spice_node(own)} 0 {farads:.6g}")

        for pin in net.loads:
            if pin.instance not in circuit.instances:
                farads = pin_capacitance(library, pin.cell, pin.pin)
                lines.append(f"c{next(count)} {spice_node(pin.node)} 0 {farads:.6g}"
                             f"  $ {pin.instance}/{pin.pin}")
        if net.output_port:
            ports = [pin for pin in net.pins if pin.instance is None]
            lines.append(f"c{next(count)} {spice_node(ports[0].node)} 0 {port_load:.6g}  $ port load")
    return lines


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Timing:
    evaluation: float       # s, the block's evaluation half

    @property
    def clock_fall(self) -> float:
        return CLOCK_AT + self.evaluation

    @property
    def stop(self) -> float:
        return self.clock_fall + AFTER_FALL


def held_source(net: str, value: int, vdd: float) -> str:
    node = spice_node(f"held:{net}")
    if not value:
        return f"v_{node} {node} 0 0"
    return (f"v_{node} {node} 0 pwl(0 0 {INPUTS_AT:.6g} 0 "
            f"{INPUTS_AT + INPUT_EDGE:.6g} {vdd:g})")


def instance_line(name: str, cell: str, ports: list[str], pins: dict[str, str],
                  circuit: Circuit, where: str) -> str:
    nodes = []
    for port in ports:
        if port in SUPPLIES:
            nodes.append(SUPPLIES[port])
        elif port in pins and pins[port] in circuit.wired:
            nodes.append(spice_node(f"{name}:{port}"))
        elif port in pins and pins[port] in circuit.held:
            nodes.append(spice_node(f"held:{pins[port]}"))
        else:
            raise CascadeError(f"{where}: port {port} of {name} ({cell}) has no net in the deck")
    return f"x{name} " + " ".join(nodes) + f" {cell}"


def figure_names(count: int) -> tuple[str, ...]:
    names = ["clock_rise", "clock_20", "clock_80"]
    for number in range(count):
        names += [f"{kind}_{number}" for kind in
                  ("arrive", "level", "glitch", "clock_fall", "clear", "final")]
    return tuple(names)


def subckts(cells_used: set[str], netlists: list[Path], corner: str,
            where: str) -> dict[str, list[str]]:
    """The port order of each cell, from the first netlist that defines it."""
    texts = {path: path.read_text() for path in netlists}
    ports = {}
    for cell in sorted(cells_used):
        paths = [path for path, text in texts.items()
                 if re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.I | re.M)]
        if not paths:
            raise CascadeError(f"{where}: no .subckt {cell} in {', '.join(map(str, netlists))}")
        try:
            ports[cell] = subckt_ports(cell, corner, paths[0])
        except CharacteriseError as error:
            raise CascadeError(f"{where}: {error}") from None
    return ports


def deck(circuit: Circuit, vector: Vector, corner: corners.Corner, header: str,
         netlists: list[Path], ports: dict[str, list[str]], wiring: list[str],
         timing: Timing, where: str) -> str:
    vdd = corner.vdd
    chain = " ".join(circuit.chain)
    lines = [f"* cascade of {chain}, {corner.label}, vector {vector.index} ({vector.label})",
             header.rstrip(),
             *(f'.include "{path.resolve()}"' for path in netlists),
             SIMULATOR,
             "",
             "* supply and clock port",
             f"vpwr vpwr 0 {vdd:g}",
             f"vclock {spice_node(circuit.clock_nets[0])} 0 pwl(0 0 {CLOCK_AT:.6g} 0 "
             f"{CLOCK_AT + CLOCK_EDGE:.6g} {vdd:g} {timing.clock_fall:.6g} {vdd:g} "
             f"{timing.clock_fall + CLOCK_EDGE:.6g} 0)",
             "",
             "* held rails, valid from precharge on"]
    lines += [held_source(net, vector.rails[net], vdd) for net in circuit.held]
    lines += ["", "* routed nets", *wiring, "", "* gates and clock buffers"]
    for name, cell in sorted(circuit.instances.items()):
        lines.append(instance_line(name, cell, ports[cell], circuit.pins[name], circuit, where))

    # figures
    half, low = vdd / 2, LOW * vdd
    first_clock = spice_node(f"{circuit.chain[0]}:CLK")
    lines += ["", ".control", "set numdgt = 12",
              f"tran {TIME_STEP:g} {timing.stop:.6g} 0 {MAX_STEP:g}",
              f"meas tran clock_rise when v({first_clock})={half:g} rise=1",
              f"meas tran clock_20 when v({first_clock})={0.2 * vdd:g} rise=1",
              f"meas tran clock_80 when v({first_clock})={0.8 * vdd:g} rise=1"]
    for number, (instance, (pin, rail, other)) in enumerate(zip(circuit.chain, vector.rising)):
        output = spice_node(f"{instance}:{pin}")
        other_pin = next(name for name, net in circuit.pins[instance].items() if net == other)
        lines += [
            f"meas tran arrive_{number} when v({output})={half:g} rise=1",
            f"meas tran level_{number} find v({output}) at={timing.clock_fall - TIME_STEP:.6g}",
            f"meas tran glitch_{number} max v({spice_node(f'{instance}:{other_pin}')}) "
            f"from={CLOCK_AT:.6g} to={timing.clock_fall:.6g}",
            f"meas tran clock_fall_{number} when v({spice_node(f'{instance}:CLK')})={half:g} fall=1",
            f"meas tran clear_{number} when v({output})={low:g} fall=1",
            f"meas tran final_{number} find v({output}) at={timing.stop - TIME_STEP:.6g}",
        ]
    lines += [f'echo "@ {name} $&{name}"' for name in figure_names(len(circuit.chain))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# runs and figures
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Run:
    vector: Vector
    deck: Path
    clock_rise: float
    clock_slew: float
    arrivals: tuple[float, ...]
    clears: tuple[float, ...]

    @property
    def delay(self) -> float:
        return self.arrivals[-1] - self.clock_rise


def check_run(circuit: Circuit, vector: Vector, figures: dict[str, list[float]],
              vdd: float, where: str) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """Every chain output rises, its partner stays low, and both clear."""
    def one(name: str) -> float:
        values = figures.get(name, [])
        if len(values) != 1 or not math.isfinite(values[0]):
            raise CascadeError(f"{where}: no single finite figure {name}")
        return values[0]

    arrivals, clears = [], []
    for number, (instance, (pin, _, other)) in enumerate(zip(circuit.chain, vector.rising)):
        label = f"{where}: {instance} {pin}"
        if one(f"level_{number}") < RISEN * vdd:
            raise CascadeError(f"{label} reaches only {one(f'level_{number}'):.3f} V by the end "
                               "of evaluation")
        if one(f"glitch_{number}") > LOW * vdd:
            raise CascadeError(f"{label}: the other rail {other} rises to "
                               f"{one(f'glitch_{number}'):.3f} V")
        if one(f"final_{number}") > LOW * vdd:
            raise CascadeError(f"{label} is still at {one(f'final_{number}'):.3f} V at the end "
                               "of precharge")
        if number and one(f"arrive_{number}") <= arrivals[-1]:
            raise CascadeError(f"{label} rises before the gate ahead of it")
        arrivals.append(one(f"arrive_{number}"))
        clears.append(one(f"clear_{number}") - one(f"clock_fall_{number}"))
    if arrivals[0] <= one("clock_rise"):
        raise CascadeError(f"{where}: {circuit.chain[0]} rises before its CLK")
    return tuple(arrivals), tuple(clears)


def simulate(circuit: Circuit, chosen: list[Vector], corner: corners.Corner, header: str,
             netlists: list[Path], wiring: list[str], timing: Timing, folder: Path,
             jobs: int) -> list[Run]:
    for stale in folder.glob("worker*"):
        shutil.rmtree(stale)
    work = []
    first = circuit.instances[circuit.chain[0]]
    ports = subckts(set(circuit.instances.values()), netlists, corner.name,
                    f"cell {first}, corner {corner.name}")
    for vector in chosen:
        name = f"cascade_{corner.name}_{vector.index}"
        where = f"cell {first}, corner {corner.name}, deck {name}.sp"
        text = deck(circuit, vector, corner, header, netlists, ports, wiring, timing, where)
        work.append(spice.Job(name, text, first, corner.name,
                              figure_names(len(circuit.chain)), {"vector": vector}))
    figures = spice.run_pool(work, folder, jobs)

    runs = []
    for job in work:
        vector = job.data["vector"]
        found = figures[job.name]
        deck_path = next(folder.glob(f"worker*/{job.name}.sp"))
        where = f"cell {job.cell}, corner {corner.name}, deck {deck_path}"
        arrivals, clears = check_run(circuit, vector, found, corner.vdd, where)
        runs.append(Run(vector, deck_path, found["clock_rise"][0],
                        found["clock_80"][0] - found["clock_20"][0], arrivals, clears))
    return runs


def latest(runs: list[Run]) -> Run:
    """The run whose last output rises latest after its CLK, the lower vector on a tie."""
    return max(runs, key=lambda run: (run.delay, -run.vector.index))


def stages(network: block.Network, circuit: Circuit, vector: Vector,
           loads: dict[str, float]) -> list[Stage]:
    gates = {gate.instance: gate for gate in network.gates}
    return [Stage(instance, gates[instance].cell, pin, loads[rail])
            for instance, (pin, rail, _) in zip(circuit.chain, vector.rising)]


@dataclass
class Result:
    corner: str
    chain: tuple[str, ...]
    runs: list[Run]
    worst: Run
    estimate: Estimate
    stages: list[Stage]
    skew: float
    setup: float
    clock_slew: float
    clock_arrival: float
    low_width: float
    evaluation: float
    figures: dict[str, float]


def measure(corner_name: str, header: Path | None = None, netlists: list[Path] | None = None,
            run: Path | None = None, jobs: int = 1, network_path: Path = NETWORK,
            spef: Path = SPEF, odb: Path = ODB, constraints: Path = CONSTRAINTS,
            liberty: Path | None = None, data_path: Path | None = None) -> Result:
    corner = corners.corner(corner_name)
    supply = os.environ.get("SIGNOFF_VDD")
    if supply is not None and not math.isclose(float(supply), corner.vdd, rel_tol=1e-6):
        raise CascadeError(f"corner {corner.name}: SIGNOFF_VDD {supply} V is not the corner's "
                           f"{corner.vdd:g} V")
    liberty = liberty or LIBERTY / corner.liberty
    data_path = data_path or LIBERTY / f"atr__{corner.label}.data_to_output.txt"
    run = run or BUILD / "cascade" / corner.name
    where = f"cell atr_sbox, corner {corner.name}"

    # inputs
    try:
        network = block.read(network_path)
    except block.BlockError as error:
        raise CascadeError(f"{where}: {error}") from None
    parasitics = read_spef(spef)
    period, port_load = read_constraints(constraints)
    try:
        library = libread.read(liberty)
    except (libread.LibertyError, OSError) as error:
        raise CascadeError(f"{where}: {liberty}: {error}") from None
    data = read_data_to_output(data_path)

    # chain and vectors
    rails = [rail for pair in network.pairs for rail in pair]
    loads = {rail: net_load(parasitics.net(rail), library, port_load) for rail in rails}
    chain = choose(network, longest_chains(network), loads)
    check_routed(network, parasitics, chain)
    circuit = plan(network, parasitics, chain)
    chosen = vectors(network, chain, circuit.held)

    # clock tree, setup stand-in, precharge width
    tree = clock_tree(network, liberty, odb, spef, constraints, run / "openroad", where,
                      library.time_unit)
    spread = skew(tree)
    setup_time = setup(library, STAND_IN)
    sabl = {gate.cell for gate in network.gates}
    low_width = clock_low_width(library, sabl)

    # simulation
    if header is None:
        header_text = models.trimmed_include(corner.process) + f".temp {corner.temp:g}\n"
    else:
        if not header.is_file():
            raise CascadeError(f"{where}: no model header {header}")
        header_text = header.read_text()
    if netlists is None:
        netlists = [EXTRACTED / f"{cell}.spice" for cell in sorted(set(circuit.instances.values()))]
    for path in netlists:
        if not path.is_file():
            raise CascadeError(f"{where}: no netlist {path}")
    wiring = wires(circuit, parasitics, library, port_load)
    timing = Timing(period / 2)
    runs = simulate(circuit, chosen, corner, header_text, netlists, wiring, timing, run, jobs)
    worst = latest(runs)

    # estimate of the same vector
    first = next(gate for gate in network.gates if gate.instance == circuit.chain[0])
    chain_stages = stages(network, circuit, worst.vector, loads)
    arcs = {(first.cell, chain_stages[0].output):
            clock_arc(library, first.cell, chain_stages[0].output, first.clock)}
    clock_slew, clock_arrival, _ = tree[f"{first.instance}/{first.clock}"]
    agree(worst.clock_rise - CLOCK_AT - CLOCK_EDGE / 2, clock_arrival,
          f"CLK latency at {first.instance}", f"{where}, deck {worst.deck}")
    agree(worst.clock_slew, clock_slew, f"CLK slew at {first.instance}",
          f"{where}, deck {worst.deck}")
    estimated = estimate(chain_stages, clock_slew, arcs, data, library.time_unit,
                         library.capacitance_unit)

    evaluation = evaluation_needed(worst.delay, setup_time, spread)
    precharge = max(low_width, max(max(run.clears) for run in runs)) + spread
    figures = {
        "chain_delay_ps": worst.delay * 1e12,
        "clock_skew_ps": spread * 1e12,
        "setup_ps": setup_time * 1e12,
        "evaluation_needed_ps": evaluation * 1e12,
        "evaluation_half_ps": period / 2 * 1e12,
        "estimate_ps": estimated.total * 1e12,
        "estimate_difference_pct": difference(estimated.total, worst.delay),
        "precharge_needed_ps": precharge * 1e12,
        "shortest_period_ps": shortest_period(evaluation, precharge) * 1e12,
        "vectors": float(len(runs)),
        "worst_vector": float(worst.vector.index),
    }
    return Result(corner.name, chain, runs, worst, estimated, chain_stages, spread, setup_time,
                  clock_slew, clock_arrival, low_width, evaluation, figures)


def report(result: Result) -> str:
    """The runs and the estimate, for the run folder."""
    worst = result.worst
    lines = [f"cascade of {' '.join(result.chain)} at {result.corner}",
             f"{len(result.runs)} vectors; latest: {worst.vector.index} ({worst.vector.label})",
             f"{'vector':>6} {'delay ps':>9} {'clear ps':>9}  rising rails"]
    for run in sorted(result.runs, key=lambda item: item.vector.index):
        rails = " ".join(rail for _, rail, _ in run.vector.rising)
        lines.append(f"{run.vector.index:6d} {run.delay * 1e12:9.1f} {max(run.clears) * 1e12:9.1f}  {rails}")
    lines.append(f"{'stage':<28} {'load fF':>8} {'sim ps':>8} {'est ps':>8} {'est tr ps':>9}")
    previous = worst.clock_rise
    for stage, arrival, delay, transition in zip(result.stages, worst.arrivals,
                                                 result.estimate.delays, result.estimate.transitions):
        lines.append(f"{stage.instance + ' ' + stage.output:<28} {stage.load * 1e15:8.2f} "
                     f"{(arrival - previous) * 1e12:8.1f} {delay * 1e12:8.1f} {transition * 1e12:9.1f}")
        previous = arrival
    latency = worst.clock_rise - CLOCK_AT - CLOCK_EDGE / 2
    lines.append(f"CLK at {result.chain[0]}: latency {latency * 1e12:.1f} ps and slew "
                 f"{worst.clock_slew * 1e12:.1f} ps simulated, {result.clock_arrival * 1e12:.1f} ps "
                 f"and {result.clock_slew * 1e12:.1f} ps in OpenSTA")
    lines.append(f"CLK low width {result.low_width * 1e12:.1f} ps (Liberty), skew "
                 f"{result.skew * 1e12:.2f} ps, setup stand-in {result.setup * 1e12:.2f} ps")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.cascade")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--header", type=Path, default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", type=Path, action="append")
    parser.add_argument("--run", type=Path, default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--network", type=Path, default=NETWORK)
    parser.add_argument("--spef", type=Path, default=SPEF)
    parser.add_argument("--odb", type=Path, default=ODB)
    args = parser.parse_args(argv)
    if not args.corner:
        parser.error("--corner is needed outside signoff")
    netlists = args.netlist
    if netlists is None and os.environ.get("SIGNOFF_NETLIST"):
        netlists = [Path(os.environ["SIGNOFF_NETLIST"])]

    try:
        result = measure(args.corner, args.header, netlists, args.run, args.jobs,
                         args.network, args.spef, args.odb)
    except (CascadeError, spice.SpiceError, ValueError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = report(result)
    folder = args.run or BUILD / "cascade" / result.corner
    (folder / "cascade.txt").write_text(text)
    print(text, end="", file=sys.stderr)
    for name, value in result.figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
