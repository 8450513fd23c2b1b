# ---------------------------------------------------------------------------
# test_characterise.py -- arc, energy and leakage figures from ngspice
# ---------------------------------------------------------------------------
from __future__ import annotations

import itertools
import subprocess
import math
from pathlib import Path

import pytest

from atrail import cells, characterise, corners, liberty, models, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
TT = corners.corner("tt")
VDD = TT.vdd

INVERTER = cells.Cell("atr_inv_1", "static", ("A",), {"Y": "!A"}, 0.96, 3.33)
NAND = cells.Cell("atr_nand2_1", "static", ("A", "B"), {"Y": "!(A&B)"}, 1.44, 3.33)
XOR = cells.Cell("atr_xor2_1", "static", ("A", "B"), {"Y": "A^B"}, 2.88, 3.33)
TIE = cells.Cell("atr_conb_1", "tie", (), {"HI": "1", "LO": "0"}, 1.44, 3.33)
INVERTER_SIDE = characterise.Side("A", "Y", (), False)


# fake figures

def edge(rises: bool, **changes) -> list[float]:
    figures = {"delay": 2e-11, "slew": 3e-11, "energy": 5e-15, "capacitance": 2.5e-15,
               "level": VDD if rises else 0.0} | changes
    return [figures[name] for name in characterise.EDGE_FIELDS]


def fake_points(side: characterise.Side = INVERTER_SIDE, skip=(), extra=(), first=None, second=None) -> dict:
    """The 'point' figures of a clean run, with changes; first and second map a point to edge changes."""
    values = []
    keys = [key for key in itertools.product(range(len(characterise.SLEWS)), range(len(characterise.LOADS)))
            if key not in skip]
    for key in list(keys) + list(extra):
        one = edge(side.rising, **(first or {}).get(key, {}))
        two = edge(not side.rising, **(second or {}).get(key, {}))
        values += [float(key[0]), float(key[1])] + one + two
    return {"point": values}


def where() -> str:
    return "cell atr_inv_1, corner tt, deck x.sp"


# grid points

def test_clean_points():
    found = characterise.points(fake_points(), where())
    assert len(found) == len(characterise.SLEWS) * len(characterise.LOADS)


def test_missing_point():
    with pytest.raises(characterise.CharacteriseError, match="incomplete table"):
        characterise.points(fake_points(skip=[(3, 2)]), where())


def test_point_given_twice():
    with pytest.raises(characterise.CharacteriseError, match="given twice"):
        characterise.points(fake_points(extra=[(0, 0)]), where())


def test_point_off_the_grid():
    edge_of_grid = (len(characterise.SLEWS) - 1, len(characterise.LOADS) - 1)
    assert edge_of_grid in characterise.points(fake_points(), where())
    past = fake_points(skip=[(0, 0)], extra=[(len(characterise.SLEWS), 0)])
    with pytest.raises(characterise.CharacteriseError, match=f"no grid point {len(characterise.SLEWS)}, 0"):
        characterise.points(past, where())


def test_garbled_record():
    figures = fake_points()
    figures["point"] = figures["point"][:-1]
    with pytest.raises(characterise.CharacteriseError, match="not a whole number"):
        characterise.points(figures, where())
    with pytest.raises(characterise.CharacteriseError, match="0 point figures"):
        characterise.points({}, where())


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_figure_that_is_not_finite(bad):
    figures = fake_points(second={(2, 2): {"energy": bad}})
    with pytest.raises(characterise.CharacteriseError, match="not finite"):
        characterise.points(figures, where())


# limits on each edge

@pytest.mark.parametrize("rises", [True, False])
@pytest.mark.parametrize("off, fails", [(0.0099, False), (0.0101, True)])
def test_output_settled_in_its_window(rises, off, fails):
    level = VDD * (1 - off) if rises else VDD * off
    found = characterise.Edge(2e-11, 3e-11, 5e-15, 2.5e-15, level)
    if fails:
        with pytest.raises(characterise.CharacteriseError, match="when the window closes"):
            characterise.check_edge(found, rises, VDD, where())
    else:
        characterise.check_edge(found, rises, VDD, where())


@pytest.mark.parametrize("name", ["slew", "capacitance"])
@pytest.mark.parametrize("value, fails", [(1e-30, False), (0.0, True), (-1e-12, True)])
def test_positive_figures(name, value, fails):
    figures = {"delay": 2e-11, "slew": 3e-11, "energy": 5e-15, "capacitance": 2.5e-15, "level": 0.0}
    found = characterise.Edge(**(figures | {name: value}))
    if fails:
        with pytest.raises(characterise.CharacteriseError, match=f"{name} .* is not positive"):
            characterise.check_edge(found, False, VDD, where())
    else:
        characterise.check_edge(found, False, VDD, where())


def test_negative_energy_is_kept():
    figures = fake_points(first={(0, 0): {"energy": -1e-15}})
    table = characterise.arc_points(figures, INVERTER_SIDE, VDD, where())
    assert table[0, 0]["fall"].energy == -1e-15


def test_edges_follow_the_sense():
    figures = fake_points(first={(1, 1): {"delay": 1e-11}}, second={(1, 1): {"delay": 4e-11}})
    falling = characterise.arc_points(figures, INVERTER_SIDE, VDD, where())
    assert (falling[1, 1]["fall"].delay, falling[1, 1]["rise"].delay) == (1e-11, 4e-11)
    buffer = characterise.Side("A", "Y", (), True)
    figures = fake_points(buffer, first={(1, 1): {"delay": 1e-11}})
    rising = characterise.arc_points(figures, buffer, VDD, where())
    assert rising[1, 1]["rise"].delay == 1e-11


# leakage

@pytest.mark.parametrize("value, fails", [(1e-30, False), (0.0, True), (-1e-12, True), (math.nan, True)])
def test_static_leakage_must_be_positive(value, fails):
    states = [{"A": 0}, {"A": 1}]
    figures = {"leakage0": [value], "leakage1": [5e-10]}
    if fails:
        with pytest.raises(characterise.CharacteriseError, match=r"cell atr_inv_1.*state !A"):
            characterise.leakage(figures, states, False, where())
    else:
        assert characterise.leakage(figures, states, False, where()) == (("!A", value), ("A", 5e-10))


def test_missing_leakage_state():
    with pytest.raises(characterise.CharacteriseError, match="state A is"):
        characterise.leakage({"leakage0": [1e-12]}, [{"A": 0}, {"A": 1}], False, where())


@pytest.mark.parametrize("value, written", [
    (-0.99e-15, characterise.LEAKAGE_FLOOR),
    ( 0.99e-15, characterise.LEAKAGE_FLOOR),
    ( 1.01e-15, 1.01e-15),
    (-1.01e-15, None),
])
def test_tie_leakage_floor(value, written):
    notes = []
    if written is None:
        with pytest.raises(characterise.CharacteriseError, match="not positive"):
            characterise.leakage({"leakage0": [value]}, [{}], True, where(), notes)
        return
    assert characterise.leakage({"leakage0": [value]}, [{}], True, where(), notes) == ((None, written),)
    assert bool(notes) == (written != value)


# side states

def test_sides_of_a_nand():
    found = characterise.sides(NAND)
    assert [(side.pin, side.state, side.rising) for side in found] == [
        ("A", (("B", 1),), False),
        ("B", (("A", 1),), False),
    ]
    assert characterise.sense(found[:1]) == "negative_unate"


def test_sides_of_an_xor():
    found = [side for side in characterise.sides(XOR) if side.pin == "A"]
    assert [(side.state, side.rising) for side in found] == [((("B", 0),), True), ((("B", 1),), False)]
    assert characterise.sense(found) == "non_unate"


def test_sides_of_a_tie():
    assert characterise.sides(TIE) == []


def rising_output(side: characterise.Side, changes: dict | None = None) -> dict:
    """Fake points whose rising output edge at (2, 3) takes the changes."""
    edge = "first" if side.rising else "second"
    return fake_points(side, **{edge: {(2, 3): changes}} if changes else {})


def split_worst_arcs(reverse: bool) -> dict:
    """XOR arcs from A where B=0 has the slower rising delay and B=1 the slower rising slew."""
    sides = characterise.sides(XOR)
    changes = {sides[0]: {"delay": 9e-11, "slew": 4e-11}, sides[1]: {"delay": 5e-11, "slew": 8e-11}}
    tables = {side: characterise.arc_points(rising_output(side, changes.get(side)), side, VDD, where())
              for side in sides}
    return dict(reversed(list(tables.items()))) if reverse else tables


@pytest.mark.parametrize("reverse", [False, True])
def test_default_arc_takes_delay_and_slew_apart(reverse):
    figures = characterise.assemble(XOR, TT, split_worst_arcs(reverse), (("!A&!B", 1e-12),))
    output = next(pin for pin in figures.pins if pin.name == "Y")
    from_a = {arc.state: arc for arc in output.arcs if arc.related == "A"}
    assert set(from_a) == {(("B", 0),), (("B", 1),), ()}

    default = from_a[()]
    assert default.timing["cell_rise"][2][3] == 9e-11
    assert default.timing["rise_transition"][2][3] == 8e-11
    assert default.timing["cell_rise"][0][0] == 2e-11
    assert default.sense == "non_unate" and default.power == {}

    low, high = from_a[(("B", 0),)], from_a[(("B", 1),)]
    assert (low.timing["cell_rise"][2][3], low.timing["rise_transition"][2][3]) == (9e-11, 4e-11)
    assert (high.timing["cell_rise"][2][3], high.timing["rise_transition"][2][3]) == (5e-11, 8e-11)
    assert (low.sense, high.sense) == ("positive_unate", "negative_unate")
    assert (low.when, low.sdf_cond) == ("!B", "B == 1'b0")
    assert (high.when, high.sdf_cond) == ("B", "B == 1'b1")
    assert set(low.power) == {"rise_power", "fall_power"}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_two_states(reverse):
    sides = characterise.sides(XOR)[:2]
    tables = [characterise.arc_points(rising_output(side, change), side, VDD, where())
              for side, change in zip(sides, ({"slew": 5e-11}, {"slew": 6e-11}))]
    tables = tables[::-1] if reverse else tables
    assert characterise.worst(tables, "rise", "slew")[2][3] == 6e-11
    assert characterise.worst(tables, "rise", "delay")[2][3] == 2e-11


def test_one_side_state_has_no_condition():
    sides = characterise.sides(NAND)
    tables = {side: characterise.arc_points(fake_points(side), side, VDD, where()) for side in sides}
    figures = characterise.assemble(NAND, TT, tables, (("!A&!B", 1e-12),))
    output = next(pin for pin in figures.pins if pin.name == "Y")
    assert [(arc.related, arc.state) for arc in output.arcs] == [("A", ()), ("B", ())]
    assert all(arc.power for arc in output.arcs)
    assert output.max_transition == characterise.SLEWS[-1]


def xor_arcs(reverse: bool) -> dict:
    """XOR arcs; from A, the side state B=1 is slower at one point and has more input charge."""
    sides = characterise.sides(XOR)
    changes = {sides[1]: {"second": {(1, 1): {"delay": 7e-11}},
                          "first": {key: {"capacitance": 3e-15} for key in [(0, 0), (4, 4)]}}}
    tables = {side: characterise.arc_points(fake_points(side, **changes.get(side, {})), side, VDD, where())
              for side in sides}
    return dict(reversed(list(tables.items()))) if reverse else tables


@pytest.mark.parametrize("reverse", [False, True])
def test_greatest_capacitance_and_slowest_table(reverse):
    figures = characterise.assemble(XOR, TT, xor_arcs(reverse), (("!A&!B", 1e-12),))
    pins = {pin.name: pin for pin in figures.pins}
    count = len(characterise.SLEWS) * len(characterise.LOADS)
    assert pins["A"].rise_capacitance == pytest.approx(2.5e-15 + 2 * 0.5e-15 / count)
    assert pins["A"].fall_capacitance == pytest.approx(2.5e-15)
    assert pins["B"].rise_capacitance == pytest.approx(2.5e-15)
    from_a = next(arc for arc in pins["Y"].arcs if arc.related == "A" and not arc.state)
    assert from_a.sense == "non_unate"
    assert from_a.timing["cell_rise"][1][1] == 7e-11
    assert from_a.timing["cell_fall"][1][1] == 2e-11


def test_input_without_arc():
    with pytest.raises(characterise.CharacteriseError, match="input A has no arc"):
        characterise.assemble(INVERTER, TT, {}, ())


def test_tie_and_tap_figures():
    tie = characterise.assemble(TIE, TT, {}, ((None, 1e-15),))
    assert [(pin.name, pin.function, pin.arcs) for pin in tie.pins] == [("HI", "1", ()), ("LO", "0", ())]
    tap = cells.Cell("atr_tap_1", "tap", (), {}, 0.48, 3.33)
    assert characterise.jobs(tap, TT, CASES / "nothing.spice") == []


# failures that name the cell, the corner and the file

def test_missing_point_in_a_run_names_the_deck(tmp_path):
    deck = tmp_path / "worker3" / "atr_inv_1-A-Y-0.sp"
    deck.parent.mkdir()
    deck.write_text("* atr_inv_1\n")
    job = spice.Job("atr_inv_1-A-Y-0", "", "atr_inv_1", "tt", ("point",), {"side": INVERTER_SIDE})
    results = {job.name: fake_points(skip=[(4, 4)])}
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.collect(INVERTER, TT, results, [job], tmp_path)
    message = str(error.value)
    assert "cell atr_inv_1" in message and "corner tt" in message and str(deck) in message
    assert "incomplete table" in message


def test_no_extracted_netlist(tmp_path):
    with pytest.raises(characterise.CharacteriseError) as error:
        characterise.characterise([INVERTER], TT, tmp_path / "extracted", tmp_path / "runs", 1)
    message = str(error.value)
    assert "cell atr_inv_1" in message and "corner tt" in message
    assert str(tmp_path / "extracted" / "atr_inv_1.spice") in message


def test_port_that_is_no_pin(tmp_path):
    cell = cells.Cell("atr_stray_1", "static", ("A",), {"Y": "!A"}, 0.96, 3.33)
    message = r"atr_stray_1, corner tt: port EN of .*atr_stray_1\.spice"
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.characterise([cell], TT, CASES, tmp_path, 1)


def spice_failure(name: str, tmp_path: Path) -> str:
    cell = cells.Cell(name, "static", ("A",), {"Y": "!A"}, 0.96, 3.33)
    with pytest.raises(spice.SpiceError) as error:
        characterise.characterise([cell], TT, CASES, tmp_path, 2)
    message = str(error.value)
    assert f"cell {name}" in message and "corner tt" in message
    deck = Path(message.split(" deck ")[1].split(":")[0])
    assert deck.is_file() and deck.name.startswith(name)
    return message


def test_ngspice_error(tmp_path):
    assert "ngspice failed" in spice_failure("atr_broken_1", tmp_path)


def test_failed_measure(tmp_path):
    assert "delay1" in spice_failure("atr_stuck_1", tmp_path)


# the inverter at tt

@pytest.fixture(scope="module")
def inverter_tt(tmp_path_factory):
    if not (EXTRACTED / "atr_inv_1.spice").is_file():
        pytest.fail(f"no {EXTRACTED / 'atr_inv_1.spice'}: run signoff extract signoff/atr.toml")
    runs = tmp_path_factory.mktemp("runs")
    first = characterise.characterise([INVERTER], TT, EXTRACTED, runs, 2)
    second = characterise.characterise([INVERTER], TT, EXTRACTED, runs, 1)
    return first, second


def inverter_pins(library: liberty.Library) -> dict[str, liberty.Pin]:
    return {pin.name: pin for pin in library.cells[0].pins}


def test_two_runs_give_the_same_bytes(inverter_tt):
    first, second = inverter_tt
    assert liberty.write(first) == liberty.write(second)


def test_inverter_tables(inverter_tt):
    arc = inverter_pins(inverter_tt[0])["Y"].arcs[0]
    assert (arc.related, arc.sense) == ("A", "negative_unate")
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        for row in arc.timing[kind]:
            assert all(later > earlier for earlier, later in zip(row, row[1:])), kind


def second_deck(body: list[str], control: list[str], name: str, expect: tuple[str, ...],
                folder: Path) -> dict:
    """A deck of .meas cards around one inverter, apart from the characteriser's loop."""
    lines = [
        f"* {name}: atr_inv_1 at tt, one edge",
        models.trimmed_include("tt").rstrip(),
        f'.include "{EXTRACTED / "atr_inv_1.spice"}"',
        ".option seed=1 method=gear reltol=1e-6 chgtol=1e-18",
        ".temp 25",
        f"vdd vdd 0 {VDD}",
        "xinv in out vdd 0 vdd 0 atr_inv_1",
        *body,
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    job = spice.Job(name, "\n".join(lines) + "\n", "atr_inv_1", "tt", expect)
    return spice.run(job, folder)


def one_edge(rising_input: bool, slew: float, load: float, folder: Path) -> dict:
    """Charge from the supply and from the input source over one edge, 4 ns long."""
    ramp = slew / 0.6
    low, high = (0, VDD) if rising_input else (VDD, 0)
    body = [f"vin in 0 pwl(0 {low} 0.2n {low} {0.2e-9 + ramp:g} {high})", f"cload out 0 {load:g}"]
    control = [
        f"tran {ramp / 50:g} 4.3n 0 {ramp / 10:g}",
        "meas tran supply integ i(vdd) from=0.2n to=4.2n",
        "meas tran supply_rest find i(vdd) at=4.2n",
        "meas tran input integ i(vin) from=0.2n to=4.2n",
        "meas tran input_rest find i(vin) at=4.2n",
        "let supplied = -(supply - supply_rest * 4n)",
        "let given = -(input - input_rest * 4n)",
        'echo "@ supplied $&supplied"',
        'echo "@ given $&given"',
    ]
    name = f"edge_{'rise' if rising_input else 'fall'}"
    figures = second_deck(body, control, name, ("supplied", "given"), folder)
    return {"supplied": figures["supplied"][0], "given": figures["given"][0]}


def test_energy_at_one_point(inverter_tt, tmp_path):
    i, j = 1, 2
    slew, load = characterise.SLEWS[i], characterise.LOADS[j]
    arc = inverter_pins(inverter_tt[0])["Y"].arcs[0]
    rising_output = one_edge(False, slew, load, tmp_path)
    falling_output = one_edge(True, slew, load, tmp_path)

    # the load's CV^2 leaves the rising output's figure only
    rise = VDD * rising_output["supplied"] - load * VDD ** 2
    fall = VDD * falling_output["supplied"]
    assert arc.power["rise_power"][i][j] == pytest.approx(rise, rel=0.02, abs=2e-17)
    assert arc.power["fall_power"][i][j] == pytest.approx(fall, rel=0.02, abs=2e-17)
    assert abs(rise - fall) > 0.5 * abs(rise)


def test_pin_capacitance(inverter_tt, tmp_path):
    pin = inverter_pins(inverter_tt[0])["A"]
    slew, load = characterise.SLEWS[1], characterise.LOADS[0]
    rising = one_edge(True, slew, load, tmp_path)["given"] / VDD
    falling = -one_edge(False, slew, load, tmp_path)["given"] / VDD
    assert pin.rise_capacitance == pytest.approx(rising, rel=0.01)
    assert pin.fall_capacitance == pytest.approx(falling, rel=0.01)

    # gate oxide of 4.15 nm under both gates, and the wiring on A, where Y swings the other way
    gates = (1.0 + 0.65) * 0.15 * 3.9 * 8.854e-12 / 4.15e-9 * 1e-12
    wiring = 0.0
    for line in (EXTRACTED / "atr_inv_1.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and "A" in words[1:3]:
            wiring += float(words[3]) * (2 if "Y" in words[1:3] else 1)
    assert pin.rise_capacitance == pytest.approx(gates + wiring, rel=0.2)


def test_leakage_of_each_state(inverter_tt, tmp_path):
    leakage = dict(inverter_tt[0].cells[0].leakage)
    found = {}
    for state in (0, 1):
        body = [f"vin in 0 {VDD * state}"]
        control = ["option gmin=1e-15", "op", "let drawn = -i(vdd)", 'echo "@ drawn $&drawn"']
        figures = second_deck(body, control, f"leakage_{state}", ("drawn",), tmp_path)
        found["A" if state else "!A"] = VDD * figures["drawn"][0]
    assert leakage["!A"] == pytest.approx(found["!A"], rel=0.01)
    assert leakage["A"] == pytest.approx(found["A"], rel=0.01)
    assert leakage["A"] > 10 * leakage["!A"]
    assert inverter_tt[0].cells[0].cell_leakage == pytest.approx((found["A"] + found["!A"]) / 2, rel=0.01)


def test_size_comes_from_the_build(tmp_path):
    lef = tmp_path / "lef"
    lef.mkdir()
    text = (ROOT / "lef" / "atr_inv_1.lef").read_text()
    (lef / "atr_inv_1.lef").write_text(text.replace("SIZE 0.960 BY 3.330", "SIZE 1.440 BY 3.330"))
    (cell,) = characterise.describe(["atr_inv_1"], tmp_path)
    assert cell.width == 1.44


def test_no_built_lef(tmp_path):
    with pytest.raises(cells.CellError, match="no LEF"):
        characterise.describe(["atr_inv_1"], tmp_path)


# the kit's XOR through ngspice, at the grid's far corner

KIT_XOR = cells.Cell("sky130_fd_sc_hd__xor2_1", "static", ("A", "B"), {"X": "A^B"}, 3.22, 2.72)


@pytest.fixture(scope="module")
def kit_xor_far_corner(tmp_path_factory):
    """The arcs from A of sky130_fd_sc_hd__xor2_1 at 1.5 ns and 50 fF only."""
    folder = tmp_path_factory.mktemp("kit_xor")
    command = ["signoff", "extract", str(ROOT / "signoff" / "atr.toml"), KIT_XOR.name,
               "--out", str(folder / "log"), "--to", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    netlist = folder / f"{KIT_XOR.name}.spice"
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "SLEWS", (1.5e-9,))
        patch.setattr(characterise, "LOADS", (0.05e-12,))
        library = characterise.characterise([KIT_XOR], TT, folder, folder / "runs", 2)
    output = next(pin for pin in library.cells[0].pins if pin.name == "X")
    return {arc.state: arc for arc in output.arcs if arc.related == "A"}


def test_kit_xor_states_split_delay_and_slew(kit_xor_far_corner):
    low, high, default = (kit_xor_far_corner[key] for key in ((("B", 0),), (("B", 1),), ()))
    fall = {name: [arc.timing[name][0][0] for arc in (low, high)] for name in ("cell_fall", "fall_transition")}

    # B=0 falls later but with the sharper edge, so no one state is worst in both
    assert fall["cell_fall"][0] > fall["cell_fall"][1]
    assert fall["fall_transition"][1] > 1.5 * fall["fall_transition"][0]
    assert default.timing["cell_fall"][0][0] == max(fall["cell_fall"])
    assert default.timing["fall_transition"][0][0] == max(fall["fall_transition"])
    assert (low.when, high.when, default.when) == ("!B", "B", None)
