# ---------------------------------------------------------------------------
# test_clocked.py -- SABL clock arcs, constraints and widths
# ---------------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
import re
from pathlib import Path

import pytest

from atrail import cells, clocked, corners, liberty, libread, models, spice
from atrail.characterise import LOADS, SLEWS, CharacteriseError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
LIBRARIES = ROOT / "build" / "lib"
TT = corners.corner("tt")
VDD = TT.vdd

AND = cells.load("atr_sabl_and2_1")
XOR = cells.load("atr_sabl_xor2_1")
WHERE = "cell atr_sabl_and2_1, corner tt, deck x.sp"


def rails(**values: int) -> dict[str, int]:
    """A dual-rail vector from the true rails: A=1 gives A=1, A_N=0."""
    state = {}
    for pin, value in values.items():
        state[pin], state[f"{pin}_N"] = value, 1 - value
    return state


def fake_cell(**outputs: str) -> cells.Cell:
    return cells.Cell("atr_sabl_odd_1", "sabl", AND.inputs, outputs, AND.width, AND.height,
                      clock="CLK", pairs=AND.pairs)


# ---------------------------------------------------------------------------
# vectors and searches
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", [AND, XOR], ids=["and2", "xor2"])
def test_vectors_hold_one_rail_of_each_pair(cell):
    found = clocked.vectors(cell)
    assert len(found) == 4
    assert len({tuple(vector.items()) for vector in found}) == 4
    for vector in found:
        assert list(vector) == list(cell.inputs)
        assert vector["A"] + vector["A_N"] == 1 and vector["B"] + vector["B_N"] == 1


@pytest.mark.parametrize("a, b, and2, xor2", [
    (0, 0, "Y_N", "Y_N"),
    (0, 1, "Y_N", "Y"),
    (1, 0, "Y_N", "Y"),
    (1, 1, "Y",   "Y_N"),
])
def test_evaluated_rail(a, b, and2, xor2):
    assert clocked.evaluated(AND, rails(A=a, B=b)) == and2
    assert clocked.evaluated(XOR, rails(A=a, B=b)) == xor2


def test_partners():
    assert [clocked.partner(AND, pin) for pin in ("A", "A_N", "Y", "Y_N")] == ["A_N", "A", "Y_N", "Y"]
    with pytest.raises(CharacteriseError, match="pin CLK is in no pair"):
        clocked.partner(AND, "CLK")


@pytest.mark.parametrize("outputs, raised", [
    ({"Y": "A&B", "Y_N": "A_N&B_N"}, "no output"),
    ({"Y": "A|B", "Y_N": "A_N|B_N"}, "Y, Y_N"),
])
def test_vector_that_raises_no_rail_or_two(outputs, raised):
    cell = fake_cell(**outputs)
    with pytest.raises(CharacteriseError, match=f"atr_sabl_odd_1: vector A&!A_N&!B&B_N raises {raised}"):
        clocked.evaluated(cell, rails(A=1, B=0))
    with pytest.raises(CharacteriseError, match=f"raises {raised}"):
        clocked.searches(cell)


@pytest.mark.parametrize("cell, flips", [(AND, 16), (XOR, 32)], ids=["and2", "xor2"])
def test_search_count(cell, flips):
    found = clocked.searches(cell)
    kinds = [search.kind for search in found]
    assert kinds.count("setup") == kinds.count("hold") == flips // 2
    assert kinds.count("high") == kinds.count("low") == 4
    assert len(set(found)) == len(found)

    # each rail and edge is searched at least once, or its constraint has no figure
    for kind, pin, rises in itertools.product(("setup", "hold"), cell.inputs, (True, False)):
        assert any((search.kind, search.pin, search.rises) == (kind, pin, rises) for search in found)


@pytest.mark.parametrize("cell", [AND, XOR], ids=["and2", "xor2"])
def test_every_search_flips_the_output(cell):
    for search in clocked.searches(cell):
        before, after = dict(search.before), dict(search.after)
        assert before in clocked.vectors(cell) and after in clocked.vectors(cell), search.text
        raised = clocked.evaluated(cell, before), clocked.evaluated(cell, after)
        if search.kind == "high":
            assert (search.pin, before) == ("CLK", after)
            continue
        assert raised[0] != raised[1], search.text
        if search.kind == "low":
            assert search.pin == "CLK"
            continue

        # only the rail and its partner move, the rail the way the search says
        moved = {pin for pin in cell.inputs if before[pin] != after[pin]}
        assert moved == {search.pin, clocked.partner(cell, search.pin)}, search.text
        assert after[search.pin] == int(search.rises), search.text


def test_search_text():
    setup = next(search for search in clocked.searches(AND) if search.kind == "setup")
    assert setup.text == "setup A rise from !A&A_N&B&!B_N to A&!A_N&B&!B_N"


@pytest.mark.parametrize("cell", [AND, XOR], ids=["and2", "xor2"])
def test_search_texts_tell_searches_apart(cell):
    texts = [search.text for search in clocked.searches(cell)]
    assert len(set(texts)) == len(texts), sorted(texts)


# ---------------------------------------------------------------------------
# grid points
# ---------------------------------------------------------------------------
CLEAN = {"rdelay": 8e-11, "rslew": 6e-11, "rlevel": VDD, "renergy": 4e-15,
         "fdelay": 5e-11, "fslew": 4e-11, "flevel": 0.0, "fenergy": 2e-15, "other": 0.02,
         "delay": 9e-11, "slew": 6e-11, "level": VDD}


def fake_points(fields=clocked.RECORD, slews=SLEWS, loads=LOADS, skip=(), extra=(), changes=None) -> dict:
    """The 'point' figures of a clean run; changes maps a point to field changes."""
    values = []
    keys = [key for key in itertools.product(range(len(slews)), range(len(loads))) if key not in skip]
    for key in keys + list(extra):
        figures = CLEAN | (changes or {}).get(key, {})
        values += [float(key[0]), float(key[1])] + [figures[name] for name in fields]
    return {"point": values}


def points(figures: dict, fields=clocked.RECORD, slews=SLEWS, loads=LOADS) -> dict:
    return clocked.grid_points(figures, fields, WHERE, slews, loads)


def test_clean_grid():
    found = points(fake_points())
    assert sorted(found) == list(itertools.product(range(7), range(7)))
    assert found[6, 6] == {name: CLEAN[name] for name in clocked.RECORD}

    data = fake_points(clocked.DATA_RECORD, clocked.DATA_SLEWS, clocked.DATA_LOADS)
    found = points(data, clocked.DATA_RECORD, clocked.DATA_SLEWS, clocked.DATA_LOADS)
    assert len(found) == len(clocked.DATA_SLEWS) * len(clocked.DATA_LOADS)


def test_missing_point():
    message = f"{re.escape(WHERE)}: incomplete table, no point \\(slew 1.225e-10, load 5e-15\\)$"
    with pytest.raises(CharacteriseError, match=message):
        points(fake_points(skip=[(3, 3)]))


def test_point_given_twice():
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: point \\(2, 5\\) given twice"):
        points(fake_points(extra=[(2, 5)]))


@pytest.mark.parametrize("key, shown", [((7, 0), "7, 0"), ((0, 7), "0, 7"), ((-1, 0), "-1, 0"),
                                        ((1.5, 0), "1.5, 0")])
def test_point_off_the_grid(key, shown):
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: no grid point {re.escape(shown)}"):
        points(fake_points(skip=[(0, 0)], extra=[key]))


def test_point_off_the_data_grid():
    # (3, 3) is on the 7 by 7 grid but not on the data grid
    figures = fake_points(clocked.DATA_RECORD, clocked.DATA_SLEWS, clocked.DATA_LOADS, extra=[(3, 3)])
    with pytest.raises(CharacteriseError, match="no grid point 3, 3"):
        points(figures, clocked.DATA_RECORD, clocked.DATA_SLEWS, clocked.DATA_LOADS)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("name", ["rdelay", "fenergy", "other"])
def test_figure_that_is_not_finite(name, bad):
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: a figure that is not finite at point"):
        points(fake_points(changes={(4, 1): {name: bad}}))


def test_garbled_record_count():
    figures = fake_points()
    figures["point"] = figures["point"][:-1]
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: .* not a whole number of 11"):
        points(figures)
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: 0 point figures"):
        points({})


# ---------------------------------------------------------------------------
# limits at each point
# ---------------------------------------------------------------------------
def check(**changes):
    point = {name: CLEAN[name] for name in clocked.RECORD} | changes
    clocked.check_point(point, VDD, WHERE, "rdelay", "fdelay")


@pytest.mark.parametrize("level, fails", [
    (VDD * (1 - 0.0099), False),
    (VDD * (1 - 0.0101), True),
    (VDD * (1 + 0.0099), False),
    (VDD * (1 + 0.0101), True),
])
def test_evaluated_level(level, fails):
    if fails:
        with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: .* when CLK falls"):
            check(rlevel=level)
    else:
        check(rlevel=level)


@pytest.mark.parametrize("level, fails", [
    ( VDD * 0.0099, False),
    ( VDD * 0.0101, True),
    (-VDD * 0.0099, False),
    (-VDD * 0.0101, True),
])
def test_precharged_level(level, fails):
    if fails:
        with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: .* after precharge"):
            check(flevel=level)
    else:
        check(flevel=level)


@pytest.mark.parametrize("level, fails", [(VDD * 0.099, False), (VDD * 0.101, True)])
def test_other_rail(level, fails):
    if fails:
        with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: the other rail reaches"):
            check(other=level)
    else:
        check(other=level)


@pytest.mark.parametrize("name", ["rslew", "fslew"])
@pytest.mark.parametrize("value, fails", [(1e-30, False), (0.0, True), (-1e-12, True)])
def test_slews_are_positive(name, value, fails):
    if fails:
        with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: {name} .* is not positive"):
            check(**{name: value})
    else:
        check(**{name: value})


@pytest.mark.parametrize("changes, fails", [
    ({},                              None),
    ({"level": VDD * (1 - 0.0101)},   "when CLK falls"),
    ({"other": VDD * 0.101},          "other rail"),
    ({"slew": 0.0},                   "slew 0 is not positive"),
])
def test_data_point(changes, fails):
    point = {name: CLEAN[name] for name in clocked.DATA_RECORD} | changes
    if fails:
        with pytest.raises(CharacteriseError, match=fails):
            clocked.check_point(point, VDD, WHERE, "delay")
    else:
        clocked.check_point(point, VDD, WHERE, "delay")


# ---------------------------------------------------------------------------
# worst of the vectors
# ---------------------------------------------------------------------------
def grid_with(field: str, changes: dict) -> dict:
    return points(fake_points(changes={key: {field: value} for key, value in changes.items()}))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_takes_the_greatest(reverse):
    first = clocked.table(grid_with("rdelay", {(1, 2): 9e-11, (5, 0): 3e-11}), "rdelay")
    second = clocked.table(grid_with("rdelay", {(1, 2): 7e-11, (5, 0): 4e-11}), "rdelay")
    tables = [second, first] if reverse else [first, second]
    found = clocked.worst(tables)
    assert (found[1][2], found[5][0], found[0][0]) == (9e-11, 4e-11, 8e-11)

    least = clocked.worst(tables, smallest=True)
    assert (least[1][2], least[5][0], least[0][0]) == (7e-11, 3e-11, 8e-11)


def test_table_runs_slew_by_load():
    found = clocked.table(grid_with("rslew", {(6, 0): 1e-9}), "rslew")
    assert len(found) == len(SLEWS) and all(len(row) == len(LOADS) for row in found)
    assert found[6][0] == 1e-9 and found[0][6] == CLEAN["rslew"]


def xor_searches(kind: str, pin: str, rises: bool) -> list[clocked.Search]:
    return [search for search in clocked.searches(XOR)
            if (search.kind, search.pin, search.rises) == (kind, pin, rises)]


@pytest.mark.parametrize("reverse", [False, True])
def test_constraint_takes_the_greatest_vector(reverse):
    first, second = xor_searches("setup", "A", True)
    bounds = {first: 4e-11, second: 6e-11}
    # a greater bound on the other edge and kind must not count
    bounds |= {search: 9e-11 for search in xor_searches("setup", "A", False) + xor_searches("hold", "A", True)}
    ordered = dict(reversed(list(bounds.items()))) if reverse else bounds
    assert clocked.constraint(ordered, "setup", "A", True, WHERE) == 6e-11

    bounds = {first: -2e-11, second: -5e-11}
    ordered = dict(reversed(list(bounds.items()))) if reverse else bounds
    assert clocked.constraint(ordered, "setup", "A", True, WHERE) == -2e-11


def test_constraint_without_search():
    bounds = {search: 1e-11 for search in xor_searches("setup", "A", True)}
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: no hold search for A rise"):
        clocked.constraint(bounds, "hold", "A", True, WHERE)


# ---------------------------------------------------------------------------
# bisection records
# ---------------------------------------------------------------------------
SETUP = xor_searches("setup", "A", True)[0]


def bisection(reference=(1, 2.1e-10), long_end=1, short_end=0, runs=clocked.BISECTION_STEPS,
              bracket=(-9.03e-12, -8.79e-12)) -> dict:
    """The records of a search deck: the two ends, then each step's offset and verdict."""
    trials = [-2, 5e-10, long_end, -1, -5e-10, short_end]
    trials += itertools.chain.from_iterable((step, -1e-11 + 1e-13 * step, step % 2) for step in range(runs))
    return {"reference": list(reference), "trial": [float(value) for value in trials], "bound": list(bracket)}


def test_clean_bisection():
    assert clocked.bound(bisection(), SETUP, WHERE) == -8.79e-12


@pytest.mark.parametrize("changes, message", [
    ({"reference": (0, 0)},                 "the reference run does not work"),
    ({"reference": (1, 0)},                 "the reference run does not work"),
    ({"reference": ()},                     "the reference run does not work"),
    ({"long_end": 0},                       "the cell does not work at the long end"),
    ({"short_end": 1},                      "the cell still works at the short end"),
    ({"runs": clocked.BISECTION_STEPS - 1}, "13 runs, not 14"),
    ({"runs": clocked.BISECTION_STEPS + 1}, "15 runs, not 14"),
    ({"bracket": ()},                       "no bracket"),
    ({"bracket": (-8.79e-12,)},             "no bracket"),
    ({"bracket": (-8.79e-12, -9.03e-12)},   "no bracket"),
    ({"bracket": (-8.79e-12, -8.79e-12)},   "no bracket"),
    ({"bracket": (math.nan, -8.79e-12)},    "no bracket"),
    ({"bracket": (-9.03e-12, math.inf)},    "no bracket"),
])
def test_broken_bisection(changes, message):
    with pytest.raises(CharacteriseError, match=f"{re.escape(WHERE)}: {message}"):
        clocked.bound(bisection(**changes), SETUP, WHERE)


def test_bisection_without_reference():
    figures = bisection()
    del figures["reference"]
    with pytest.raises(CharacteriseError, match="the reference run does not work"):
        clocked.bound(figures, SETUP, WHERE)


# ---------------------------------------------------------------------------
# flip-flops and the assembled cell
# ---------------------------------------------------------------------------
def test_flip_flop_names():
    found = clocked.flip_flops(AND)
    assert [(flop.state, flop.inverse) for flop in found] == [("IQ", "IQN"), ("IQ_N", "IQN_N")]
    assert [flop.next_state for flop in found] == ["A&B", "B_N|(A_N&B)"]
    assert {(flop.clocked_on, flop.clear) for flop in found} == {("CLK", "!CLK")}


# Per vector of each rail, the changes to its clean tables; the worst of
# delay and slew come from different vectors of Y_N.
VECTOR_CHANGES = {
    "!A&A_N&!B&B_N": {"rdelay": {(2, 3): 9e-11}, "rslew": {(2, 3): 5e-11}, "fslew": {(6, 6): 7e-11}},
    "!A&A_N&B&!B_N": {"rdelay": {(2, 3): 7e-11}, "rslew": {(2, 3): 8e-11}, "renergy": {(0, 0): 9e-15}},
    "A&!A_N&!B&B_N": {"fdelay": {(4, 4): 6e-11}, "fenergy": {(1, 5): -1e-15}},
    "A&!A_N&B&!B_N": {"rdelay": {(0, 6): 2e-10}},
}
DATA_CHANGES = {
    "!A&A_N&!B&B_N": {"delay": {(1, 1): 1.2e-10}},
    "!A&A_N&B&!B_N": {"slew":  {(1, 1): 9e-11}},
}


def vector_points(text: str, changes: dict, fields, slews, loads) -> dict:
    merged = {}
    for name, values in changes.get(text, {}).items():
        for key, value in values.items():
            merged.setdefault(key, {})[name] = value
    return points(fake_points(fields, slews, loads, changes=merged), fields, slews, loads)


def fake_bounds(cell: cells.Cell) -> dict:
    """Unequal bounds in no order: setup and hold a few ps, widths a few tens."""
    scale = {"setup": 1e-12, "hold": 2e-12, "high": 1e-11, "low": 1.5e-11}
    return {search: scale[search.kind] * (1 + (7 * index) % 11)
            for index, search in enumerate(clocked.searches(cell))}


def fake_figures(cell: cells.Cell, reverse: bool = False) -> clocked.Figures:
    clock, data = {}, {}
    for vector in clocked.vectors(cell):
        text, output = clocked.state_text(vector), clocked.evaluated(cell, vector)
        clock.setdefault(output, {})[text] = vector_points(text, VECTOR_CHANGES, clocked.RECORD, SLEWS, LOADS)
        data.setdefault(output, {})[text] = vector_points(text, DATA_CHANGES, clocked.DATA_RECORD,
                                                          clocked.DATA_SLEWS, clocked.DATA_LOADS)
    bounds = fake_bounds(cell)
    if reverse:
        clock = {output: dict(reversed(list(tables.items()))) for output, tables in clock.items()}
        data = {output: dict(reversed(list(tables.items()))) for output, tables in data.items()}
        bounds = dict(reversed(list(bounds.items())))
    capacitance = {pin: (1e-15 + 1e-16 * index, 1.1e-15) for index, pin in enumerate((*cell.inputs, "CLK"))}
    leakage = tuple((clocked.state_text(state), 1e-10) for state in clocked.leakage_states(cell))
    return clocked.Figures(clock, data, bounds, capacitance, leakage)


def written(cell: cells.Cell, figures: clocked.Figures, folder: Path) -> libread.Group:
    path = folder / TT.liberty
    built = clocked.assemble(cell, TT, figures)
    path.write_text(liberty.write(liberty.Library(TT, SLEWS, LOADS, (built,))))
    return libread.read(path).cell(cell.name)


def pin_of(group: libread.Group, name: str) -> libread.Group:
    found = group.child("pin", name)
    assert found is not None, f"no pin {name}"
    return found


def timing_of(pin: libread.Group) -> dict[str, libread.Group]:
    groups = pin.children("timing")
    kinds = [group.get("timing_type") for group in groups]
    assert len(set(kinds)) == len(kinds), kinds
    return dict(zip(kinds, groups))


def greatest(bounds: dict, kind: str, pin: str | None = None, rises: bool | None = None):
    return max(value for search, value in bounds.items()
               if search.kind == kind and pin in (None, search.pin) and rises in (None, search.rises))


@pytest.mark.parametrize("cell", [AND, XOR], ids=["and2", "xor2"])
def test_two_flip_flops_cleared_by_clock(cell, tmp_path):
    group = written(cell, fake_figures(cell), tmp_path)
    flops = group.children("ff")
    assert [flop.names for flop in flops] == [("IQ", "IQN"), ("IQ_N", "IQN_N")]
    assert [flop.get("next_state") for flop in flops] == [cell.outputs["Y"], cell.outputs["Y_N"]]
    assert {(flop.get("clocked_on"), flop.get("clear")) for flop in flops} == {("CLK", "!CLK")}
    assert (pin_of(group, "Y").get("function"), pin_of(group, "Y_N").get("function")) == ("IQ", "IQ_N")


@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_clock_arcs_of_each_rail(output, tmp_path):
    timing = timing_of(pin_of(written(AND, fake_figures(AND), tmp_path), output))
    assert sorted(timing) == ["clear", "rising_edge"]
    evaluation, clear = timing["rising_edge"], timing["clear"]
    assert sorted(group.kind for group in evaluation.groups) == ["cell_rise", "rise_transition"]
    assert sorted(group.kind for group in clear.groups) == ["cell_fall", "fall_transition"]
    assert (evaluation.get("timing_sense"), clear.get("timing_sense")) == ("non_unate", "positive_unate")
    assert {evaluation.get("related_pin"), clear.get("related_pin")} == {"CLK"}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_table_over_vectors(reverse, tmp_path):
    rail = pin_of(written(AND, fake_figures(AND, reverse), tmp_path), "Y_N")
    timing = timing_of(rail)
    evaluation, clear = timing["rising_edge"], timing["clear"]
    assert evaluation.lookup("cell_rise").at(2, 3) == pytest.approx(0.09)
    assert evaluation.lookup("rise_transition").at(2, 3) == pytest.approx(0.08)
    assert evaluation.lookup("cell_rise").at(3, 2) == pytest.approx(0.08)
    assert clear.lookup("cell_fall").at(4, 4) == pytest.approx(0.06)
    assert clear.lookup("fall_transition").at(6, 6) == pytest.approx(0.07)

    # Y rises in A&B alone, so the delay of 0.2 ns on Y's vector stays off Y_N
    assert evaluation.lookup("cell_rise").at(0, 6) == pytest.approx(0.08)
    assert timing_of(pin_of(written(AND, fake_figures(AND, reverse), tmp_path), "Y"))[
        "rising_edge"].lookup("cell_rise").at(0, 6) == pytest.approx(0.2)

    power = rail.child("internal_power")
    assert power.get("related_pin") == "CLK"
    assert power.lookup("rise_power").at(0, 0) == pytest.approx(9e-15 / liberty.ENERGY)
    assert power.lookup("fall_power").at(1, 5) == pytest.approx(CLEAN["fenergy"] / liberty.ENERGY)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_data_to_output(reverse):
    built = clocked.assemble(AND, TT, fake_figures(AND, reverse))
    delay, slew = built.data_to_output["Y_N"]
    assert (delay[1][1], slew[1][1], delay[0][0]) == (1.2e-10, 9e-11, CLEAN["delay"])
    assert len(delay) == len(clocked.DATA_SLEWS) and len(delay[0]) == len(clocked.DATA_LOADS)
    assert built.data_to_output["Y"][0][1][1] == CLEAN["delay"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("cell", [AND, XOR], ids=["and2", "xor2"])
def test_constraints_are_the_greatest_bound(cell, reverse, tmp_path):
    figures = fake_figures(cell, reverse)
    group = written(cell, figures, tmp_path)
    for pin in cell.inputs:
        timing = timing_of(pin_of(group, pin))
        assert sorted(timing) == ["hold_rising", "setup_rising"]
        for kind, rises in itertools.product(("setup", "hold"), (True, False)):
            found = timing[f"{kind}_rising"]
            assert found.get("related_pin") == "CLK"
            table = found.lookup(f"{'rise' if rises else 'fall'}_constraint")
            assert table.indices == ()
            expected = greatest(figures.bounds, kind, pin, rises)
            assert table.flat == (pytest.approx(expected / liberty.TIME, rel=1e-5),), (pin, kind, rises)

    clock = pin_of(group, "CLK")
    assert clock.get("clock") == "true"
    assert clock.number("min_pulse_width_high") == pytest.approx(
        greatest(figures.bounds, "high") / liberty.TIME, rel=1e-5)
    assert clock.number("min_pulse_width_low") == pytest.approx(
        greatest(figures.bounds, "low") / liberty.TIME, rel=1e-5)
    assert not clock.children("timing")


def test_xor_constraint_has_two_vectors():
    # the greatest-of test means something only if a rail has two searches
    bounds = fake_bounds(XOR)
    values = [bounds[search] for search in xor_searches("setup", "A", True)]
    assert len(values) == 2 and values[0] != values[1]


# ---------------------------------------------------------------------------
# second simulations of the built AND2 at tt
# ---------------------------------------------------------------------------
CELL = "atr_sabl_and2_1"
NETLIST = EXTRACTED / f"{CELL}.spice"
HALF = VDD / 2
WORKERS = 2

# 50 ps edges and 5 fF on each rail, as the constraint searches take them;
# a slew spans 20% to 80% of the swing
SPAN = 0.6
EDGE = 0.05e-9 / SPAN
LOAD = 5e-15
CLOCK_AT = 1.5e-9
EVALUATION = 1e-9
NUDGE = 2e-12

# a run works when the rail ends above 90%, its partner stays under 10% and
# the delay from CLK is within 1% of the reference run's
RISEN = 0.9
GLITCH = 0.1
PUSH_OUT = 0.01

VECTORS = [rails(A=a, B=b) for a, b in itertools.product((0, 1), repeat=2)]


@pytest.fixture(scope="module")
def built() -> libread.Library:
    library = LIBRARIES / TT.liberty
    for path in (NETLIST, library):
        if not path.is_file():
            pytest.fail(f"no {path}: run make build")
    found = libread.read(library)
    if CELL not in found.cells:
        pytest.fail(f"no cell {CELL} in {library}: run make build")
    return found


def written_bound(library: libread.Library, pin: str, kind: str, rises: bool) -> float:
    group = library.cell(CELL).child("pin", pin)
    timing = next(found for found in group.children("timing") if found.get("timing_type") == f"{kind}_rising")
    return timing.lookup(f"{'rise' if rises else 'fall'}_constraint").flat[0] * library.time_unit


def clock_attribute(library: libread.Library, name: str) -> float:
    return library.cell(CELL).child("pin", "CLK").number(name) * library.time_unit


def arc_table(library: libread.Library, output: str, kind: str) -> libread.Table:
    pin = library.cell(CELL).child("pin", output)
    return next(group.lookup(kind) for group in pin.children("timing") if group.lookup(kind))


def ports() -> list[str]:
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            return words[2:]
    pytest.fail(f"no .subckt {CELL} in {NETLIST}: run make build")


# decks

def edge(at: float, ramp: float, low: float, high: float) -> str:
    """A level that moves once, crossing half swing at `at`."""
    return f"pwl(0 {low:g} {at - ramp / 2:g} {low:g} {at + ramp / 2:g} {high:g})"


def clock_pulses(rises: list[float], falls: list[float], ramp: float = EDGE) -> str:
    """CLK from low, through half swing at each rise and fall given."""
    knots = [(0.0, 0.0)]
    for at in sorted(rises + falls):
        low, high = (0.0, VDD) if at in rises else (VDD, 0.0)
        knots += [(at - ramp / 2, low), (at + ramp / 2, high)]
    return "pwl(" + " ".join(f"{time:g} {level:g}" for time, level in knots) + ")"


def raised(state: dict[str, int]) -> tuple[str, str]:
    """The rail that evaluates in this vector, then its partner."""
    high = [rail for rail, function in AND.outputs.items() if cells.evaluate(function, state)]
    assert len(high) == 1, state
    return high[0], "Y_N" if high[0] == "Y" else "Y"


def deck(name: str, clock: str, data: dict[str, str], control: list[str], stop: float,
         loads: dict[str, float] | None = None, ramp: float = EDGE) -> spice.Job:
    """One instance of the extracted AND2 with the kit models, in a plain transient."""
    loads = loads or {"Y": LOAD, "Y_N": LOAD}
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
    lines = [f"* {name}: {CELL} at tt",
             models.trimmed_include("tt").rstrip(),
             f'.include "{NETLIST}"',
             ".option seed=1 method=gear reltol=1e-6 chgtol=1e-18",
             ".temp 25",
             f"vdd vdd 0 {VDD:g}",
             f"vclk clk 0 {clock}",
             *[f"v{pin.lower()} {pin.lower()} 0 {source}" for pin, source in data.items()],
             f"xgate {' '.join(nodes.get(port, port.lower()) for port in ports())} {CELL}",
             *[f"c{rail.lower()} {rail.lower()} 0 {load:g}" for rail, load in loads.items()],
             ".control",
             f"tran {ramp / 50:g} {stop + ramp:g} 0 {ramp / 10:g}",
             *control,
             ".endc",
             ".end"]
    return spice.Job(name, "\n".join(lines) + "\n", CELL, "tt")


def judged(name: str, clock: str, data: dict[str, str], watched: tuple[str, str], start: float,
           stop: float, peak: bool = False) -> spice.Job:
    """A run judged from `start`: the good rail's final or peak level, the
    other rail's peak, and the good rail's delay from the CLK rise."""
    good, bad = (rail.lower() for rail in watched)
    since = start - EDGE
    level = (f"meas tran level max v({good}) from={start:g} to={stop:g}" if peak
             else f"meas tran level find v({good}) at={stop:g}")

    # A delay measure on a rail that never reaches half swing fails, and
    # spice.run takes that for a broken deck: such a run reports 1 s instead.
    control = [level,
               f"meas tran glitch max v({bad}) from={start:g} to={stop:g}",
               f"meas tran top max v({good}) from={since:g} to={stop:g}",
               f"if top > {HALF:g}",
               f"  meas tran delay trig v(clk) val={HALF:g} td={since:g} rise=1"
               f" targ v({good}) val={HALF:g} td={since:g} rise=1",
               "else",
               "  let delay = 1",
               "end",
               'echo "@ run $&level $&glitch $&delay"']
    job = deck(name, clock, data, control, stop)
    job.expect = ("run",)
    return job


def simulate(jobs: list[spice.Job], folder: Path) -> dict[str, list[float]]:
    results = spice.run_pool(jobs, folder, WORKERS)
    return {name: figures["run"] for name, figures in results.items()}


def works(record: list[float], reference: float | None) -> bool:
    level, glitch, delay = record
    if not (level > RISEN * VDD and glitch < GLITCH * VDD):
        return False
    return reference is None or delay < reference * (1 + PUSH_OUT)


def steady(state: dict[str, int]) -> dict[str, str]:
    return {pin: f"{VDD * value:g}" for pin, value in state.items()}


# ---------------------------------------------------------------------------
# setup and hold, 2 ps either side of the written bound
# ---------------------------------------------------------------------------
def flipped(state: dict[str, int], pin: str) -> dict[str, int]:
    mate = {"A": "A_N", "A_N": "A", "B": "B_N", "B_N": "B"}[pin]
    return state | {pin: 1 - state[pin], mate: 1 - state[mate]}


@pytest.mark.parametrize("pin, rises, before", [
    ("B",   True,  rails(A=1, B=0)),
    ("A_N", False, rails(A=0, B=1)),
])
def test_setup_and_hold_just_past_the_bound(built, pin, rises, before, tmp_path):
    after = flipped(before, pin)
    assert before[pin] == (0 if rises else 1) and raised(before) != raised(after)

    # The AND2 changes its output on each rail and edge in one vector only, so
    # the written figure is the bound of the very search this test repeats.
    setup, hold = (written_bound(built, pin, kind, rises) for kind in ("setup", "hold"))

    # setup flips the pair `offset` before CLK, hold after; the hold reference never flips
    runs = {"setup_reference": 0.9e-9, "setup_plus": setup + NUDGE, "setup_minus": setup - NUDGE,
            "hold_reference":  None,   "hold_plus":  hold + NUDGE,  "hold_minus":  hold - NUDGE}
    clock, stop = clock_pulses([CLOCK_AT], []), CLOCK_AT + EVALUATION
    jobs = []
    for name, offset in runs.items():
        setting = name.startswith("setup")
        data = steady(before)
        if offset is not None:
            at = CLOCK_AT - offset if setting else CLOCK_AT + offset
            data |= {rail: edge(at, EDGE, VDD * before[rail], VDD * after[rail])
                     for rail in before if before[rail] != after[rail]}
        jobs.append(judged(name, clock, data, raised(after if setting else before), CLOCK_AT, stop))
    figures = simulate(jobs, tmp_path)

    for kind in ("setup", "hold"):
        reference = figures[f"{kind}_reference"]
        plus, minus = figures[f"{kind}_plus"], figures[f"{kind}_minus"]
        assert works(reference, None), (kind, reference)
        assert works(plus, reference[2]), (kind, "bound + 2 ps", plus, reference)
        assert not works(minus, reference[2]), (kind, "bound - 2 ps", minus, reference)


# ---------------------------------------------------------------------------
# CLK pulse widths, 2 ps either side of the written width
# ---------------------------------------------------------------------------
def test_high_pulse_width(built, tmp_path):
    width = clock_attribute(built, "min_pulse_width_high")
    jobs = []
    for index, vector in enumerate(VECTORS):
        for sign, held in (("plus", width + NUDGE), ("minus", width - NUDGE)):
            clock = clock_pulses([CLOCK_AT], [CLOCK_AT + held])
            jobs.append(judged(f"high_{sign}_{index}", clock, steady(vector), raised(vector),
                               CLOCK_AT, CLOCK_AT + held + EVALUATION, peak=True))
    figures = simulate(jobs, tmp_path)

    # the vector that needs the widest pulse sets the written width, so it fails just under it
    longer = {index: figures[f"high_plus_{index}"] for index in range(len(VECTORS))}
    shorter = {index: figures[f"high_minus_{index}"] for index in range(len(VECTORS))}
    assert all(works(record, None) for record in longer.values()), longer
    assert not all(works(record, None) for record in shorter.values()), shorter


def test_low_pulse_width(built, tmp_path):
    width = clock_attribute(built, "min_pulse_width_low")
    fall = CLOCK_AT + EVALUATION
    jobs = []

    # Evaluate the first vector that raises the other rail (A=B=0 before Y,
    # A=B=1 before Y_N), precharge for the width, then evaluate the vector;
    # the rails switch as CLK falls.
    for index, vector in enumerate(VECTORS):
        before = rails(A=0, B=0) if raised(vector)[0] == "Y" else rails(A=1, B=1)
        data = {pin: edge(fall, EDGE, VDD * before[pin], VDD * value) for pin, value in vector.items()}
        for sign, held in (("reference", 2e-9), ("plus", width + NUDGE), ("minus", width - NUDGE)):
            second = fall + held
            clock = clock_pulses([CLOCK_AT, second], [fall])
            jobs.append(judged(f"low_{sign}_{index}", clock, data, raised(vector), second, second + EVALUATION))
    figures = simulate(jobs, tmp_path)

    references = [figures[f"low_reference_{index}"] for index in range(len(VECTORS))]
    assert all(works(reference, None) for reference in references), references
    longer = {index: figures[f"low_plus_{index}"] for index in range(len(VECTORS))}
    shorter = {index: figures[f"low_minus_{index}"] for index in range(len(VECTORS))}
    assert all(works(longer[index], references[index][2]) for index in longer), (longer, references)
    assert not all(works(shorter[index], references[index][2]) for index in shorter), (shorter, references)


# ---------------------------------------------------------------------------
# data to output, and the clock arcs at one grid point
# ---------------------------------------------------------------------------
def test_data_to_output_at_one_point(built, tmp_path):
    slew, load, late = SLEWS[3], LOADS[3], 0.3e-9
    assert (slew, load) == (clocked.DATA_SLEWS[1], clocked.DATA_LOADS[1])
    vector = rails(A=1, B=1)

    # A and B rise 300 ps after CLK, not the characteriser's 200 ps
    arrival = CLOCK_AT + late
    data = steady(vector) | {pin: edge(arrival, slew / SPAN, 0.0, VDD) for pin in ("A", "B")}
    stop = arrival + EVALUATION
    control = [f"meas tran from_data trig v(a) val={HALF:g} rise=1 targ v(y) val={HALF:g} rise=1",
               f"meas tran from_clock trig v(clk) val={HALF:g} rise=1 targ v(y) val={HALF:g} rise=1",
               f"meas tran begin when v(y)={0.2 * VDD:g} rise=1",
               f"meas tran end when v(y)={0.8 * VDD:g} rise=1",
               "let rising = end - begin",
               'echo "@ mine $&from_data $&from_clock $&rising"']
    job = deck("data_to_output", clock_pulses([CLOCK_AT], []), data, control, stop,
               loads={"Y": load, "Y_N": LOADS[0]})
    job.expect = ("mine",)
    theirs = spice.Job("data_deck", clocked.data_deck(AND, "Y", vector, TT, NETLIST, [slew], [load]),
                       CELL, "tt", ("point",))
    figures = spice.run_pool([job, theirs], tmp_path, WORKERS)
    from_data, from_clock, rising = figures["data_to_output"]["mine"]
    point = clocked.grid_points(figures["data_deck"], clocked.DATA_RECORD, "data deck", [slew], [load])[0, 0]

    assert point["delay"] == pytest.approx(from_data, rel=0.03)
    assert point["slew"] == pytest.approx(rising, rel=0.03)

    # a figure taken from CLK would be out by far more than the tolerance
    assert abs(from_clock - point["delay"]) > 0.03 * point["delay"]


def test_clock_arcs_at_one_point(built, tmp_path):
    i, j = 2, 4
    slew, load = SLEWS[i], LOADS[j]
    ramp, fall = slew / SPAN, CLOCK_AT + 1.5e-9
    stop = fall + EVALUATION
    control = [f"meas tran rise_delay trig v(clk) val={HALF:g} rise=1 targ v(y) val={HALF:g} rise=1",
               f"meas tran fall_delay trig v(clk) val={HALF:g} fall=1 targ v(y) val={HALF:g} fall=1",
               f"meas tran rise_begin when v(y)={0.2 * VDD:g} rise=1",
               f"meas tran rise_end when v(y)={0.8 * VDD:g} rise=1",
               f"meas tran fall_begin when v(y)={0.8 * VDD:g} fall=1",
               f"meas tran fall_end when v(y)={0.2 * VDD:g} fall=1",
               "let rise_slew = rise_end - rise_begin",
               "let fall_slew = fall_end - fall_begin",
               'echo "@ mine $&rise_delay $&rise_slew $&fall_delay $&fall_slew"']
    job = deck("clock_arcs", clock_pulses([CLOCK_AT], [fall], ramp), steady(rails(A=1, B=1)), control, stop,
               loads={"Y": load, "Y_N": LOADS[0]}, ramp=ramp)
    job.expect = ("mine",)
    rise_delay, rise_slew, fall_delay, fall_slew = spice.run(job, tmp_path)["mine"]

    # Y rises in A=B=1 alone, so its written tables are that vector's own
    unit = built.time_unit
    written = {kind: arc_table(built, "Y", kind).at(i, j) * unit
               for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    assert written["cell_rise"] == pytest.approx(rise_delay, rel=0.02)
    assert written["rise_transition"] == pytest.approx(rise_slew, rel=0.02)
    assert written["cell_fall"] == pytest.approx(fall_delay, rel=0.02)
    assert written["fall_transition"] == pytest.approx(fall_slew, rel=0.02)

    # the two edges of CLK give delays too far apart to pass for each other
    assert abs(fall_delay - rise_delay) > 0.02 * rise_delay
