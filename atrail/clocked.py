# ---------------------------------------------------------------------------
# clocked.py -- SABL clock arcs, constraints and pulse widths
# ---------------------------------------------------------------------------
"""Decks and figures of the clocked (SABL) cells.

Each output rail is an ff cleared while CLK is low: a rising_edge arc and a
clear arc from CLK, setup and hold of every data rail against the rising
edge, and CLK pulse widths.  The data-to-output delay (an input pair that
arrives after CLK has risen) is measured beside them for the cascade timing.
"""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from . import cells, corners, liberty, spice
from .characterise import (LOADS, RAMP_PER_SLEW, SETTLED, SIMULATOR, SLEWS, CharacteriseError,
                           leakage, node, port_nodes, state_instance, state_sources)
from .characterise import preamble as static_preamble

# timing of the decks, in s
PRECHARGE = 0.5e-9
DATA_AFTER = 0.2e-9
EVALUATION = 1e-9

# Each phase of a grid deck lasts its edge, 1.5 ns and 40 kOhm times the
# load: five times the output inverter's pull-up at ss, and the check on the
# final level catches an edge that has not settled.  The 1.5 ns are set by
# the energy: with the data held high the network tops recharge slowly, and
# the precharge energy of AND2 at ss reads 22.7, 33.8, 36.7 and 38.1 fJ over
# phases of 0.5, 1, 2 and 4 ns.
PHASE = 1.5e-9
PHASE_RESISTANCE = 40e3

# Constraints and pulse widths are scalars, taken with 50 ps edges on CLK and
# data and the middle load of the tables.
CONSTRAINT_SLEW = 0.05e-9
CONSTRAINT_LOAD = LOADS[3]
BISECTION_STEPS = 12
PUSH_OUT = 0.01
GLITCH = 0.1
RISEN = 0.9
SETUP_RANGE = (-0.5e-9, 0.5e-9)
HOLD_RANGE = (-0.5e-9, 0.8e-9)
WIDTH_LONGEST = 2e-9

# The clocked decks run at reltol 1e-5, which halves their time.  On the
# extracted AND2 at tt it moved no delay by more than 0.03%, no slew by more
# than 0.3% and no energy by more than 0.5% against the static decks' 1e-6.
CLOCKED_SIMULATOR = SIMULATOR.replace("reltol=1e-6", "reltol=1e-5")

# data-to-output grid: every other slew and load of the tables
DATA_SLEWS = SLEWS[1::2]
DATA_LOADS = LOADS[1::2]

RECORD = ("rdelay", "rslew", "rlevel", "renergy", "fdelay", "fslew", "flevel", "fenergy", "other")
DATA_RECORD = ("delay", "slew", "level", "other")


@dataclass(frozen=True)
class Search:
    """One bisection: a constraint of a data rail, or a CLK pulse width."""

    kind: str              # setup, hold, high or low
    pin: str               # the rail that switches, or the clock
    rises: bool            # the rail rises (its partner falls)
    before: tuple[tuple[str, int], ...]
    after: tuple[tuple[str, int], ...]

    @property
    def text(self) -> str:
        edge = "rise" if self.rises else "fall"
        text = f"{self.kind} {self.pin} {edge} from {state_text(dict(self.before))}"
        if self.after != self.before:
            text += f" to {state_text(dict(self.after))}"
        return text


def preamble(title: str, corner: corners.Corner, path: Path) -> list[str]:
    lines = static_preamble(title, corner, path)
    if SIMULATOR not in lines:
        raise CharacteriseError(f"{title}: no simulator options in the preamble")
    return [CLOCKED_SIMULATOR if line == SIMULATOR else line for line in lines]


def state_text(state: dict) -> str:
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items()) or "-"


# ---------------------------------------------------------------------------
# dual-rail vectors
# ---------------------------------------------------------------------------
def input_pairs(cell: cells.Cell) -> list[tuple[str, str]]:
    return [pair for pair in cell.pairs if pair[0] in cell.inputs]


def vectors(cell: cells.Cell) -> list[dict[str, int]]:
    """Every legal input vector: one rail of each pair high."""
    found = []
    pairs = input_pairs(cell)
    for values in itertools.product((0, 1), repeat=len(pairs)):
        state = {}
        for (true, false), value in zip(pairs, values):
            state[true], state[false] = value, 1 - value
        found.append({pin: state[pin] for pin in cell.inputs})
    return found


def spacer(cell: cells.Cell) -> dict[str, int]:
    return {pin: 0 for pin in cell.inputs}


def evaluated(cell: cells.Cell, state: dict) -> str:
    """The one output rail that rises in this vector."""
    high = [output for output, function in sorted(cell.outputs.items())
            if cells.evaluate(function, state)]
    if len(high) != 1:
        raise CharacteriseError(f"cell {cell.name}: vector {state_text(state)} raises "
                                f"{', '.join(high) or 'no output'}, not exactly one rail")
    return high[0]


def partner(cell: cells.Cell, pin: str) -> str:
    for true, false in cell.pairs:
        if pin in (true, false):
            return false if pin == true else true
    raise CharacteriseError(f"cell {cell.name}: pin {pin} is in no pair")


def searches(cell: cells.Cell) -> list[Search]:
    """Constraint searches: each rail, edge and kind, in every vector that the flip changes."""
    found = []
    for pin, rises in itertools.product(cell.inputs, (True, False)):
        mate = partner(cell, pin)
        for vector in vectors(cell):
            if vector[pin] != (0 if rises else 1):
                continue
            flipped = vector | {pin: 1 - vector[pin], mate: vector[pin]}
            if evaluated(cell, vector) == evaluated(cell, flipped):
                continue
            for kind in ("setup", "hold"):
                found.append(Search(kind, pin, rises, tuple(vector.items()), tuple(flipped.items())))
    for vector in vectors(cell):
        found.append(Search("high", cell.clock, True, tuple(vector.items()), tuple(vector.items())))
        before = next(state for state in vectors(cell) if evaluated(cell, state) != evaluated(cell, vector))
        found.append(Search("low", cell.clock, False, tuple(before.items()), tuple(vector.items())))
    return found


# ---------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------
def sources(cell: cells.Cell, corner: corners.Corner, clock: str, data: dict[str, str]) -> list[str]:
    """The supply, CLK and each data rail, a PWL text or a level."""
    lines = [f"vsupply vpwr 0 {corner.vdd:g}", f"vclk {node(cell.clock)} 0 {clock}"]
    for pin in cell.inputs:
        lines.append(f"vin_{pin.lower()} {node(pin)} 0 {data[pin]}")
    return lines


def instance(cell: cells.Cell, corner: corners.Corner, path: Path, loads: dict[str, str]) -> list[str]:
    lines = [f"xcell {' '.join(port_nodes(cell, corner.name, path))} {cell.name}"]
    lines += [f"cload_{output.lower()} {node(output)} 0 {loads[output]}" for output in sorted(cell.outputs)]
    return lines


def levels(corner: corners.Corner) -> list[str]:
    vdd = corner.vdd
    return [
        f"let vdd = {vdd:g}",
        f"let half = {vdd * liberty.DELAY_THRESHOLD / 100:g}",
        f"let lower = {vdd * liberty.SLEW_LOWER / 100:g}",
        f"let upper = {vdd * liberty.SLEW_UPPER / 100:g}",
    ]


def composed(name: str, values: list[float]) -> str:
    # ngspice will not index a vector of one element, so each list ends in a
    # spare copy of its last value, which the loops never reach
    return f"compose {name} values " + " ".join(f"{value:.6g}" for value in values + [values[-1]])


def grid_control(corner: corners.Corner, slews, loads, windows: list[float], timing: list[str],
                 measures: list[str], record: tuple[str, ...]) -> list[str]:
    """A .control block that runs the deck at every grid point and echoes its record.

    `timing` sets rise, fall, finish and tmax from ramp and window; each
    point's window is its entry of `windows` plus its ramp.
    """
    return [".control", *levels(corner),
            composed("ramps", [slew * RAMP_PER_SLEW for slew in slews]),
            composed("loads", list(loads)),
            composed("windows", windows),
            "let i = 0",
            f"while i < {len(slews)}",
            "  let j = 0",
            f"  while j < {len(loads)}",
            "    let ramp = ramps[i]",
            "    let loading = loads[j]",
            "    let window = windows[j] + ramp",
            "    let tstep = ramp / 50",
            *(f"    {line}" for line in timing),
            "    alterparam ramp = $&ramp",
            "    alterparam load = $&loading",
            "    alterparam window = $&window",
            "    reset",
            "    let end = finish + tstep",
            "    tran $&tstep $&end 0 $&tmax",
            *(f"    {line}" for line in measures),
            '    echo "@ point $&i $&j ' + " ".join(f"$&{name}" for name in record) + '"',
            "    destroy all",
            "    let j = j + 1",
            "  end",
            "  let i = i + 1",
            "end",
            ".endc", ".end"]


def clock_deck(cell: cells.Cell, output: str, state: dict, corner: corners.Corner, path: Path,
               slews=None, loads=None) -> str:
    """Rising_edge and clear arcs of one output in one vector, over a grid.

    The data stand at the vector throughout, as the ff form assumes; the
    operating point with CLK low is the precharged state.
    """
    slews, loads = slews or SLEWS, loads or LOADS
    vdd = corner.vdd
    out, rest = f"v({node(output)})", f"v({node(partner(cell, output))})"
    clock = (f"pwl(0 0 {{first}} 0 {{first+ramp}} {vdd:g} {{first+ramp+window}} {vdd:g} "
             f"{{first+2*ramp+window}} 0)")
    lines = preamble(f"* {cell.name} CLK to {output} when {state_text(state)}, {corner.label}", corner, path)
    lines.append(f".param ramp=1e-10 load=1e-15 window=1e-9 first={PRECHARGE:g}")
    lines += sources(cell, corner, clock, {pin: f"{vdd * value:g}" for pin, value in state.items()})
    lines += instance(cell, corner, path, {name: ("{load}" if name == output else f"{LOADS[0]:g}")
                                           for name in cell.outputs})
    timing = [f"let rise = {PRECHARGE:g}",
              "let fall = rise + ramp + window",
              "let finish = fall + ramp + window",
              "let tmax = ramp / 10"]
    measures = [
        f"meas tran rdelay trig v({node(cell.clock)}) val=$&half td=$&rise rise=1"
        f" targ {out} val=$&half td=$&rise rise=1",
        f"meas tran rbegin when {out}=$&lower td=$&rise rise=1",
        f"meas tran rfinish when {out}=$&upper td=$&rise rise=1",
        f"meas tran rlevel find {out} at=$&fall",
        "meas tran rsupply integ i(vsupply) from=$&rise to=$&fall",
        "meas tran rstanding find i(vsupply) at=$&fall",
        f"meas tran fdelay trig v({node(cell.clock)}) val=$&half td=$&fall fall=1"
        f" targ {out} val=$&half td=$&fall fall=1",
        f"meas tran fbegin when {out}=$&upper td=$&fall fall=1",
        f"meas tran ffinish when {out}=$&lower td=$&fall fall=1",
        f"meas tran flevel find {out} at=$&finish",
        "meas tran fsupply integ i(vsupply) from=$&fall to=$&finish",
        "meas tran fstanding find i(vsupply) at=$&finish",
        f"meas tran other max {rest} from=$&rise to=$&finish",
        "let rslew = rfinish - rbegin",
        "let fslew = ffinish - fbegin",
        "let renergy = -vdd * (rsupply - rstanding * (fall - rise)) - loading * vdd * vdd",
        "let fenergy = -vdd * (fsupply - fstanding * (finish - fall))",
    ]
    lines += grid_control(corner, slews, loads, [PHASE + PHASE_RESISTANCE * load for load in loads],
                          timing, measures, RECORD)
    return "\n".join(lines) + "\n"


def data_deck(cell: cells.Cell, output: str, state: dict, corner: corners.Corner, path: Path,
              slews=None, loads=None) -> str:
    """Data-to-output delay: the vector's high rails rise DATA_AFTER after CLK.

    The rails rise together, cross half swing DATA_AFTER after CLK does, and
    return to the spacer in precharge.  One cycle from the precharged
    operating point is measured.  The slew index is the data slew; CLK
    has the constraint slew.
    """
    slews, loads = slews or DATA_SLEWS, loads or DATA_LOADS
    vdd = corner.vdd
    clock_ramp = CONSTRAINT_SLEW * RAMP_PER_SLEW
    out, rest = f"v({node(output)})", f"v({node(partner(cell, output))})"
    high = [pin for pin, value in state.items() if value]
    clock = (f"pwl(0 0 {{first}} 0 {{first+clock}} {vdd:g} {{first+clock+window}} {vdd:g} "
             f"{{first+2*clock+window}} 0)")
    rail = (f"pwl(0 0 {{first+clock/2+after-ramp/2}} 0 {{first+clock/2+after+ramp/2}} {vdd:g} "
            f"{{first+2*clock+window}} {vdd:g} {{first+2*clock+window+ramp}} 0)")
    data = {pin: (rail if pin in high else "0") for pin in cell.inputs}

    lines = preamble(f"* {cell.name} data to {output} when {state_text(state)}, {corner.label}",
                     corner, path)
    lines.append(f".param ramp=1e-10 load=1e-15 window=1e-9 first={PRECHARGE:g} "
                 f"clock={clock_ramp:g} after={DATA_AFTER:g}")
    lines += sources(cell, corner, clock, data)
    lines += instance(cell, corner, path, {name: ("{load}" if name == output else f"{LOADS[0]:g}")
                                           for name in cell.outputs})
    trigger = f"v({node(high[0])})"
    timing = [f"let rise = {PRECHARGE:g}",
              f"let fall = rise + {clock_ramp:g} + window",
              f"let finish = fall + {clock_ramp:g} + window",
              f"let tmax = {clock_ramp:g} / 10",
              "if ramp < tmax * 10",
              "  let tmax = ramp / 10",
              "end"]
    measures = [
        f"meas tran delay trig {trigger} val=$&half td=$&rise rise=1 targ {out} val=$&half td=$&rise rise=1",
        f"meas tran begin when {out}=$&lower td=$&rise rise=1",
        f"meas tran top when {out}=$&upper td=$&rise rise=1",
        f"meas tran level find {out} at=$&fall",
        f"meas tran other max {rest} from=$&rise to=$&finish",
        "let slew = top - begin",
    ]
    windows = [PHASE + PHASE_RESISTANCE * load + DATA_AFTER for load in loads]
    lines += grid_control(corner, slews, loads, windows, timing, measures, DATA_RECORD)
    return "\n".join(lines) + "\n"


def trial(good: str, bad: str, clock_node: str, start: str, finish: str,
          reference: bool, peak: bool = False) -> list[str]:
    """Measure one run; sets `verdict` to 1 when the cell works in it.

    It works when the expected rail ends above RISEN of the swing (or peaks
    above it, for a CLK pulse that clears it again), the other rail stays
    under GLITCH, and the expected rail's delay from CLK is no more than
    PUSH_OUT above the reference run's.
    """
    level = (f"    meas tran level max v({good}) from=$&{start} to=$&{finish}" if peak
             else f"    meas tran level find v({good}) at=$&{finish}")
    lines = [
        level,
        f"    meas tran glitch max v({bad}) from=$&{start} to=$&{finish}",
        "    let works = 0",
        f"    if (level > {RISEN:g} * vdd) & (glitch < {GLITCH:g} * vdd)",
        f"      meas tran delay trig v({clock_node}) val=$&half td=$&from rise=1"
        f" targ v({good}) val=$&half td=$&from rise=1",
    ]
    if reference:
        lines += ["      let works = 1", "      set reference = $&delay"]
    elif peak:
        lines += ["      let works = 1"]
    else:
        lines += [f"      if delay < $reference * {1 + PUSH_OUT:g}", "        let works = 1", "      end"]
    return lines + ["    end", "    set verdict = $&works"]


def search_deck(cell: cells.Cell, search: Search, corner: corners.Corner, path: Path) -> str:
    """Bisection of one constraint or pulse width: a reference run, the two
    ends of the bracket, then BISECTION_STEPS runs.  `offset` is the setup or
    hold time, or the pulse width, between half-swing points."""
    vdd = corner.vdd
    ramp = CONSTRAINT_SLEW * RAMP_PER_SLEW
    before, after = dict(search.before), dict(search.after)
    judged = after if search.kind in ("setup", "low") else before
    good = node(evaluated(cell, judged))
    bad = node(partner(cell, evaluated(cell, judged)))

    if search.kind in ("setup", "hold"):
        # the pair flips about CLK's half-swing point: before it for setup, after it for hold
        centre = SETUP_RANGE[1] + ramp
        sign = "-" if search.kind == "setup" else "+"
        clock = f"pwl(0 0 {{centre-ramp/2}} 0 {{centre+ramp/2}} {vdd:g})"
        mate = partner(cell, search.pin)
        data = {}
        for pin in cell.inputs:
            old, new = vdd * before[pin], vdd * after[pin]
            data[pin] = (f"pwl(0 {old:g} {{centre{sign}offset-ramp/2}} {old:g} "
                         f"{{centre{sign}offset+ramp/2}} {new:g})" if pin in (search.pin, mate)
                         else f"{old:g}")
        low, high = SETUP_RANGE if search.kind == "setup" else HOLD_RANGE
        reference = SETUP_RANGE[1] if search.kind == "setup" else 10 * EVALUATION
        start, timing = "centre", [f"let stop = centre + {EVALUATION:g}"]
    elif search.kind == "high":
        centre = PRECHARGE + ramp
        clock = (f"pwl(0 0 {{centre-ramp/2}} 0 {{centre+ramp/2}} {vdd:g} "
                 f"{{centre+offset-ramp/2}} {vdd:g} {{centre+offset+ramp/2}} 0)")
        data = {pin: f"{vdd * value:g}" for pin, value in before.items()}
        low, high, reference = ramp, WIDTH_LONGEST, WIDTH_LONGEST
        start, timing = "centre", [f"let stop = centre + offset + {EVALUATION:g}"]
    else:
        # evaluate `before`, precharge for `offset`, then evaluate `after`
        centre = PRECHARGE + ramp
        fall = f"centre+{EVALUATION:g}"
        clock = (f"pwl(0 0 {{centre-ramp/2}} 0 {{centre+ramp/2}} {vdd:g} "
                 f"{{{fall}-ramp/2}} {vdd:g} {{{fall}+ramp/2}} 0 "
                 f"{{{fall}+offset-ramp/2}} 0 {{{fall}+offset+ramp/2}} {vdd:g})")
        data = {pin: (f"pwl(0 {vdd * before[pin]:g} {{{fall}-ramp/2}} {vdd * before[pin]:g} "
                      f"{{{fall}+ramp/2}} {vdd * after[pin]:g})") for pin in cell.inputs}
        low, high, reference = ramp, WIDTH_LONGEST, WIDTH_LONGEST
        start = "second"
        timing = [f"let second = centre + {EVALUATION:g} + offset",
                  f"let stop = second + {EVALUATION:g}"]

    lines = preamble(f"* {cell.name} {search.text}, {corner.label}", corner, path)
    lines.append(f".param ramp={ramp:g} offset=0 centre={centre:g}")
    lines += sources(cell, corner, clock, data)
    lines += instance(cell, corner, path, {name: f"{CONSTRAINT_LOAD:g}" for name in cell.outputs})

    def run(offset: str, indent: str) -> list[str]:
        return [f"{indent}let offset = {offset}",
                *[f"{indent}{line}" for line in timing],
                f"{indent}let from = {start} - {ramp:g}",
                f"{indent}alterparam offset = $&offset",
                f"{indent}reset",
                f"{indent}let end = stop + {ramp / 10:g}",
                f"{indent}tran {ramp / 50:g} $&end 0 {ramp / 10:g}"]

    peak = search.kind == "high"
    judge = dict(good=good, bad=bad, clock_node=node(cell.clock), start=start, finish="stop", peak=peak)
    lines += [".control", *levels(corner), "set numdgt = 12", f"let centre = {centre:g}"]
    lines += run(f"{reference:g}", "")
    lines += [line[4:] for line in trial(reference=True, **judge)]
    lines += ['echo "@ reference $verdict $reference"', "destroy all",
              f"let low = {low:g}", f"let high = {high:g}", "let step = -2",
              f"while step < {BISECTION_STEPS}",
              "  if step = -2",
              "    let offset = high",
              "  else",
              "    if step = -1",
              "      let offset = low",
              "    else",
              "      let offset = (low + high) / 2",
              "    end",
              "  end",
              "  set offset = $&offset"]
    lines += run("$offset", "    ")
    lines += trial(reference=False, **judge)
    lines += ['    echo "@ trial $&step $offset $verdict"',
              "  destroy all",
              "  if step >= 0",
              "    if $verdict > 0",
              "      let high = $offset",
              "    else",
              "      let low = $offset",
              "    end",
              "  end",
              "  let step = step + 1",
              "end",
              'echo "@ bound $&low $&high"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck(cell: cells.Cell, corner: corners.Corner, path: Path) -> str:
    """Each input and CLK ramped alone, an instance each, with CLK low and
    the data at the spacer; charge over swing on each edge."""
    vdd = corner.vdd
    ramp = SLEWS[3] * RAMP_PER_SLEW
    window = PHASE + ramp
    nodes = port_nodes(cell, corner.name, path)
    lines = preamble(f"* {cell.name} input capacitance, {corner.label}", corner, path)
    measures = []
    for index, pin in enumerate((*cell.inputs, cell.clock)):
        renamed = [f"c{index}_{name}" if name != "0" else name for name in nodes]
        lines.append(f"vsupply{index} c{index}_vpwr 0 {vdd:g}")
        for other_pin in (*cell.inputs, cell.clock):
            level = (f"pwl(0 0 {PRECHARGE:g} 0 {PRECHARGE + ramp:g} {vdd:g} {PRECHARGE + window:g} {vdd:g} "
                     f"{PRECHARGE + window + ramp:g} 0)" if other_pin == pin else "0")
            lines.append(f"vin{index}_{other_pin.lower()} c{index}_{node(other_pin)} 0 {level}")
        lines.append(f"xcell{index} {' '.join(renamed)} {cell.name}")
        lines += [f"cload{index}_{output.lower()} c{index}_{node(output)} 0 {LOADS[0]:g}"
                  for output in sorted(cell.outputs)]
        source = f"vin{index}_{pin.lower()}"
        for edge, begin, end, sign in (("rise", PRECHARGE, PRECHARGE + window, "-"),
                                       ("fall", PRECHARGE + window, PRECHARGE + 2 * window, "")):
            measures += [
                f"meas tran charge{index}{edge} integ i({source}) from={begin:g} to={end:g}",
                f"meas tran held{index}{edge} find i({source}) at={end:g}",
                f"let capacitance{index}{edge} = {sign}(charge{index}{edge} - held{index}{edge} * {window:g}) / {vdd:g}",
            ]
        measures.append(f'echo "@ capacitance {index} $&capacitance{index}rise $&capacitance{index}fall"')
    stop = PRECHARGE + 2 * window + 0.1e-9
    lines += [".control", f"tran {ramp / 50:g} {stop:g} 0 {ramp / 10:g}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_states(cell: cells.Cell) -> list[dict[str, int]]:
    """Precharge and evaluation in every legal vector, and the spacer in precharge."""
    states = [spacer(cell) | {cell.clock: 0}]
    for vector in vectors(cell):
        states += [vector | {cell.clock: 0}, vector | {cell.clock: 1}]
    return states


# ---------------------------------------------------------------------------
# jobs
# ---------------------------------------------------------------------------
LEAKAGE_SETTLE = (8e-9, 10e-9)
LEAKAGE_AGREE = 0.01


def clocked_leakage_deck(cell: cells.Cell, states: list[dict], corner: corners.Corner, path: Path) -> str:
    """Each state as an instance of its own, read at the end of a transient.

    With CLK high the sense latch also has metastable operating points, which
    the solver finds in some states (tens of uW through the output
    inverters), so CLK rises from the precharged operating point and the
    current is read twice after it has settled.
    """
    vdd = corner.vdd
    nodes = port_nodes(cell, corner.name, path)
    lines = preamble(f"* {cell.name} leakage, {corner.label}", corner, path)

    # the default gmin of 1e-12 S carries as much as a state leaks
    lines.append(".option gmin=1e-15")
    prints = []
    pins = (*cell.inputs, cell.clock)

    def level(pin: str, value: int) -> str:
        return f"pwl(0 0 0.1n 0 0.2n {vdd:g})" if pin == cell.clock and value else f"{vdd * value:g}"

    for index, state in enumerate(states):
        missing = [pin for pin in pins if pin not in state]
        if missing:
            raise CharacteriseError(f"cell {cell.name}: leakage state {index} sets no {', '.join(missing)}")
        state = {pin: state[pin] for pin in pins}
        lines += state_instance(cell, index, state, nodes, vdd, level)
        lines += [f"cload{index}_{output.lower()} s{index}_{node(output)} 0 {LOADS[0]:g}"
                  for output in sorted(cell.outputs)]
        sources = state_sources(index, state)
        for step, at in enumerate(LEAKAGE_SETTLE):
            prints += [f"meas tran current{index}_{pin} find i({pin}) at={at:g}" for pin in sources]
            power = " ".join(f"- {vdd:g} * current{index}_{pin}" for pin in sources)
            prints.append(f"let leakage{index}_{step} = {power}")
        prints.append(f'echo "@ leakage{index} $&leakage{index}_1 $&leakage{index}_0"')
    lines += [".control", f"tran 10p {LEAKAGE_SETTLE[1] + 0.1e-9:g}", *prints, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled_leakage(figures: dict, states: list[dict], where: str) -> dict:
    """The later of the two readings, once they agree within LEAKAGE_AGREE."""
    found = {}
    for index in range(len(states)):
        values = figures.get(f"leakage{index}", [])
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise CharacteriseError(f"{where}: leakage in state {state_text(states[index])} is {values}")
        late, early = values
        if abs(late - early) > LEAKAGE_AGREE * abs(late):
            raise CharacteriseError(f"{where}: leakage in state {state_text(states[index])} is still "
                                    f"moving, {early:.4g} W then {late:.4g} W")
        found[f"leakage{index}"] = [late]
    return found


def jobs(cell: cells.Cell, corner: corners.Corner, path: Path) -> list[spice.Job]:
    port_nodes(cell, corner.name, path)
    found = []
    for index, vector in enumerate(vectors(cell)):
        output = evaluated(cell, vector)
        data = {"output": output, "vector": vector}
        found.append(spice.Job(f"{cell.name}-clock-{output}-{index}",
                               clock_deck(cell, output, vector, corner, path),
                               cell.name, corner.name, ("point",), data | {"clock": True}))
        found.append(spice.Job(f"{cell.name}-data-{output}-{index}",
                               data_deck(cell, output, vector, corner, path),
                               cell.name, corner.name, ("point",), data | {"data": True}))
    for index, search in enumerate(searches(cell)):
        found.append(spice.Job(f"{cell.name}-{search.kind}-{search.pin}-{index}",
                               search_deck(cell, search, corner, path),
                               cell.name, corner.name, ("reference", "trial", "bound"), {"search": search}))
    found.append(spice.Job(f"{cell.name}-capacitance", capacitance_deck(cell, corner, path),
                           cell.name, corner.name, ("capacitance",), {"capacitance": True}))
    states = leakage_states(cell)
    found.append(spice.Job(f"{cell.name}-leakage", clocked_leakage_deck(cell, states, corner, path), cell.name,
                           corner.name, tuple(f"leakage{index}" for index in range(len(states))),
                           {"states": states}))
    return found


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def grid_points(figures: dict, fields: tuple[str, ...], where: str, slews, loads) -> dict:
    """{(i, j): {field: value}} from the 'point' records: each once, all, finite."""
    size = 2 + len(fields)
    values = figures.get("point", [])
    if not values or len(values) % size:
        raise CharacteriseError(f"{where}: {len(values)} point figures, not a whole number of {size}")
    found = {}
    for offset in range(0, len(values), size):
        record = values[offset:offset + size]
        if not all(math.isfinite(value) for value in record):
            raise CharacteriseError(f"{where}: a figure that is not finite at point {record[:2]}")
        key = (int(record[0]), int(record[1]))
        if key != (record[0], record[1]) or not (0 <= key[0] < len(slews) and 0 <= key[1] < len(loads)):
            raise CharacteriseError(f"{where}: no grid point {record[0]:g}, {record[1]:g}")
        if key in found:
            raise CharacteriseError(f"{where}: point {key} given twice")
        found[key] = dict(zip(fields, record[2:]))
    missing = [key for key in itertools.product(range(len(slews)), range(len(loads))) if key not in found]
    if missing:
        raise CharacteriseError(f"{where}: incomplete table, no point "
                                + ", ".join(f"(slew {slews[i]:g}, load {loads[j]:g})" for i, j in missing))
    return found


def check_point(point: dict, vdd: float, where: str, rises: str, falls: str | None = None):
    """An evaluated output at the rail, its partner still low, and positive slews."""
    if abs(point[rises.replace("delay", "level")] - vdd) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output is at {point[rises.replace('delay', 'level')]:.4g} V, "
                                f"not within {SETTLED:.0%} of {vdd:g} V, when CLK falls")
    if falls and abs(point[falls.replace("delay", "level")]) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output is at {point[falls.replace('delay', 'level')]:.4g} V, "
                                f"not within {SETTLED:.0%} of 0 V, after precharge")
    if point["other"] > GLITCH * vdd:
        raise CharacteriseError(f"{where}: the other rail reaches {point['other']:.4g} V, "
                                f"above {GLITCH:.0%} of {vdd:g} V")
    for name, value in point.items():
        if "slew" in name and not value > 0:
            raise CharacteriseError(f"{where}: {name} {value:.6g} is not positive")


def table(points: dict, field: str, slews=None, loads=None) -> tuple[tuple[float, ...], ...]:
    slews, loads = slews or SLEWS, loads or LOADS
    return tuple(tuple(points[i, j][field] for j in range(len(loads))) for i in range(len(slews)))


def worst(tables: list[tuple], smallest: bool = False) -> tuple[tuple[float, ...], ...]:
    """Per grid point, the greatest entry over the tables (the least if asked)."""
    pick = min if smallest else max
    return tuple(tuple(pick(values) for values in zip(*rows)) for rows in zip(*tables))


def bound(figures: dict, search: Search, where: str) -> float:
    """The least offset at which the cell works, from a bracketed bisection."""
    reference = figures.get("reference", [])
    if len(reference) != 2 or reference[0] != 1 or not reference[1] > 0:
        raise CharacteriseError(f"{where}: the reference run does not work ({reference})")
    trials = figures.get("trial", [])
    if len(trials) != 3 * (BISECTION_STEPS + 2):
        raise CharacteriseError(f"{where}: {len(trials) // 3} runs, not {BISECTION_STEPS + 2}")
    verdicts = {int(trials[index]): trials[index + 2] for index in range(0, len(trials), 3)}
    if verdicts.get(-2) != 1:
        raise CharacteriseError(f"{where}: the cell does not work at the long end of the search")
    if verdicts.get(-1) != 0:
        raise CharacteriseError(f"{where}: the cell still works at the short end of the search")
    found = figures.get("bound", [])
    if len(found) != 2 or not all(math.isfinite(value) for value in found) or not found[0] < found[1]:
        raise CharacteriseError(f"{where}: no bracket in the bisection ({found})")
    return found[1]


@dataclass(frozen=True)
class Figures:
    """What one corner's decks give a clocked cell."""

    clock: dict         # output -> {vector text: points}
    data: dict          # output -> {vector text: points}
    bounds: dict        # Search -> s
    capacitance: dict   # pin -> (rise, fall) F
    leakage: tuple


def gather(cell: cells.Cell, corner: corners.Corner, results: dict, cell_jobs: list[spice.Job],
           where_of) -> Figures:
    clock, data, bounds, capacitance, leaks = {}, {}, {}, {}, ()
    for job in cell_jobs:
        figures, where = results[job.name], where_of(job)
        info = job.data
        if "clock" in info or "data" in info:
            text = state_text(info["vector"])
            place = f"{where}, {'CLK' if 'clock' in info else 'data'} to {info['output']} when {text}"
            fields = RECORD if "clock" in info else DATA_RECORD
            slews, loads = (SLEWS, LOADS) if "clock" in info else (DATA_SLEWS, DATA_LOADS)
            points = grid_points(figures, fields, place, slews, loads)
            for key, point in sorted(points.items()):
                at = f"{place} at slew {slews[key[0]]:g} s, load {loads[key[1]]:g} F"
                check_point(point, corner.vdd, at, *(("rdelay", "fdelay") if "clock" in info else ("delay",)))
            (clock if "clock" in info else data).setdefault(info["output"], {})[text] = points
        elif "search" in info:
            bounds[info["search"]] = bound(figures, info["search"], f"{where}, {info['search'].text}")
        elif "capacitance" in info:
            values = figures["capacitance"]
            pins = (*cell.inputs, cell.clock)
            if len(values) != 3 * len(pins):
                raise CharacteriseError(f"{where}: {len(values) // 3} capacitance records, not {len(pins)}")
            for offset in range(0, len(values), 3):
                index, rise, fall = values[offset:offset + 3]
                if not (rise > 0 and fall > 0):
                    raise CharacteriseError(f"{where}: capacitance of {pins[int(index)]} is {rise:.4g}, {fall:.4g} F")
                capacitance[pins[int(index)]] = (rise, fall)
        else:
            leaks = leakage(settled_leakage(figures, info["states"], where), info["states"], False, where)
    for output in cell.outputs:
        if output not in clock or output not in data:
            raise CharacteriseError(f"cell {cell.name}, corner {corner.name}: output {output} "
                                    "rises in no legal vector")
    return Figures(clock, data, bounds, capacitance, leaks)


def constraint(bounds: dict, kind: str, pin: str, rises: bool, where: str) -> float:
    """The worst (greatest) bound of one rail and edge over the vectors searched."""
    found = [value for search, value in bounds.items()
             if search.kind == kind and search.pin == pin and search.rises == rises]
    if not found:
        raise CharacteriseError(f"{where}: no {kind} search for {pin} {'rise' if rises else 'fall'}")
    return max(found)


def flip_flops(cell: cells.Cell) -> tuple[liberty.FlipFlop, ...]:
    first = next(true for true, _ in cell.pairs if true in cell.outputs)
    found = []
    for output in sorted(cell.outputs):
        suffix = output[len(first):] if output.startswith(first) else f"_{output}"
        found.append(liberty.FlipFlop(f"IQ{suffix}", f"IQN{suffix}", cell.clock,
                                      cell.outputs[output], f"!{cell.clock}"))
    return tuple(found)


def assemble(cell: cells.Cell, corner: corners.Corner, figures: Figures) -> liberty.Cell:
    where = f"cell {cell.name}, corner {corner.name}"
    pins = []
    for pin in cell.inputs:
        rise, fall = figures.capacitance[pin]
        constraints = tuple(
            liberty.Constraint(cell.clock, f"{kind}_rising",
                               constraint(figures.bounds, kind, pin, True, where),
                               constraint(figures.bounds, kind, pin, False, where))
            for kind in ("setup", "hold"))
        pins.append(liberty.Pin(pin, "input", rise_capacitance=rise, fall_capacitance=fall,
                                constraints=constraints))

    rise, fall = figures.capacitance[cell.clock]
    high = max(value for search, value in figures.bounds.items() if search.kind == "high")
    low = max(value for search, value in figures.bounds.items() if search.kind == "low")
    pins.append(liberty.Pin(cell.clock, "input", rise_capacitance=rise, fall_capacitance=fall,
                            clock=True, min_pulse_width_high=high, min_pulse_width_low=low))

    for flop, output in zip(flip_flops(cell), sorted(cell.outputs)):
        states = list(figures.clock[output].values())
        evaluation = {"cell_rise": worst([table(points, "rdelay") for points in states]),
                      "rise_transition": worst([table(points, "rslew") for points in states])}
        power = {"rise_power": worst([table(points, "renergy") for points in states]),
                 "fall_power": worst([table(points, "fenergy") for points in states])}
        clear = {"cell_fall": worst([table(points, "fdelay") for points in states]),
                 "fall_transition": worst([table(points, "fslew") for points in states])}
        arcs = (liberty.Arc(cell.clock, "non_unate", evaluation, power, timing_type="rising_edge"),
                liberty.Arc(cell.clock, "positive_unate", clear, {}, timing_type="clear"))
        pins.append(liberty.Pin(output, "output", function=flop.state, max_capacitance=LOADS[-1],
                                max_transition=SLEWS[-1], arcs=arcs))

    data_to_output = {}
    for output in sorted(cell.outputs):
        states = list(figures.data[output].values())
        data_to_output[output] = (
            worst([table(points, "delay", DATA_SLEWS, DATA_LOADS) for points in states]),
            worst([table(points, "slew", DATA_SLEWS, DATA_LOADS) for points in states]))
    return liberty.Cell(cell.name, cell.area, tuple(pins), figures.leakage,
                        flip_flops=flip_flops(cell), data_to_output=data_to_output)
