# ---------------------------------------------------------------------------
# test_liberty.py -- Liberty writer on given figures
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import replace

import pytest

from atrail import corners, liberty

TT = corners.corner("tt")
SLEWS = (1e-11, 1e-10)
LOADS = (1e-15, 1e-14, 1e-13)


def grid(base: float) -> tuple[tuple[float, ...], ...]:
    return tuple(tuple(base * (1 + i) * (1 + 2 * j) for j in range(len(LOADS))) for i in range(len(SLEWS)))


def arc(related: str = "A", sense: str = "negative_unate", **changes) -> liberty.Arc:
    timing = {"cell_rise": grid(2e-11), "rise_transition": grid(3e-11),
              "cell_fall": grid(1.5e-11), "fall_transition": grid(2e-11)}
    power = {"rise_power": grid(7e-15), "fall_power": grid(-1e-15)}
    for kind, values in changes.items():
        (timing if kind in timing else power)[kind] = values
    return liberty.Arc(related, sense, timing, power)


def inverter(**changes) -> liberty.Cell:
    pins = (
        liberty.Pin("A", "input", rise_capacitance=2.5e-15, fall_capacitance=2.4e-15),
        liberty.Pin("Y", "output", function="!A", max_capacitance=LOADS[-1], arcs=(arc(),)),
    )
    cell = liberty.Cell("atr_inv_1", 3.1968, pins, (("!A", 2e-13), ("A", 5e-10)))
    return replace(cell, **changes)


def with_arc(given: liberty.Arc) -> liberty.Cell:
    input_pin, output_pin = inverter().pins
    return inverter(pins=(input_pin, replace(output_pin, arcs=(given,))))


def tie() -> liberty.Cell:
    pins = (liberty.Pin("HI", "output", function="1"), liberty.Pin("LO", "output", function="0"))
    return liberty.Cell("atr_conb_1", 4.7952, pins, ((None, 1e-15),))


def tap() -> liberty.Cell:
    return liberty.Cell("atr_tap_1", 1.5984)


def library(*cells: liberty.Cell) -> liberty.Library:
    return liberty.Library(TT, SLEWS, LOADS, cells or (inverter(), tie(), tap()))


def block(text: str, start: str) -> str:
    """The group that opens at the first line holding start."""
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if start in line)
    depth = 0
    for index in range(first, len(lines)):
        depth += lines[index].count("{") - lines[index].count("}")
        if depth == 0:
            return "\n".join(lines[first:index + 1])
    raise AssertionError(f"group {start!r} does not close")


# header

def test_header_states_its_origin():
    lines = liberty.write(library()).splitlines()
    assert lines[0].startswith("/*") and lines[0].endswith("*/")
    assert "atr__tt_025C_1v80.lib" in lines[1]
    assert "make lib" in lines[3] and "atrail.characterise" in lines[3]
    assert lines[5] == "library (atr__tt_025C_1v80) {"


def test_library_attributes():
    text = liberty.write(library())
    for line in (
        "technology (cmos);",
        "delay_model : table_lookup;",
        'time_unit : "1ns";',
        'voltage_unit : "1V";',
        'current_unit : "1mA";',
        'leakage_power_unit : "1nW";',
        'pulling_resistance_unit : "1kohm";',
        "capacitive_load_unit (1, pf);",
        "nom_voltage : 1.8;",
        "nom_temperature : 25;",
        "operating_conditions (tt_025C_1v80) {",
        "default_operating_conditions : tt_025C_1v80;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_derate_from_library : 1;",
        "voltage_map (VPWR, 1.8);",
        "voltage_map (VGND, 0);",
        "voltage_map (VPB, 1.8);",
        "voltage_map (VNB, 0);",
        'index_1 ("0.01, 0.1");',
        'index_2 ("0.001, 0.01, 0.1");',
        "default_max_transition : 0.1;",
    ):
        assert f"  {line}" in text, line
    assert text.count("lu_table_template (") == 1
    assert text.count("power_lut_template (") == 1


def test_templates_name_their_own_variables():
    text = liberty.write(library())
    assert "variable_1 : input_net_transition;" in block(text, "lu_table_template (")
    assert "variable_1 : input_transition_time;" in block(text, "power_lut_template (")
    for name in ("lu_table_template (", "power_lut_template ("):
        assert "variable_2 : total_output_net_capacitance;" in block(text, name)


# arcs of several side states

def xor_output(order=(("B", 0), ("B", 1), None)) -> liberty.Pin:
    arcs = []
    for state in order:
        if state is None:
            arcs.append(replace(arc(sense="non_unate"), power={}))
        else:
            arcs.append(replace(arc(sense="positive_unate" if state[1] == 0 else "negative_unate"),
                                state=(state,)))
    return liberty.Pin("Y", "output", function="A^B", max_capacitance=LOADS[-1],
                       max_transition=SLEWS[-1], arcs=tuple(arcs))


def xor_cell(output: liberty.Pin) -> liberty.Cell:
    pins = (liberty.Pin("A", "input", rise_capacitance=2.5e-15, fall_capacitance=2.4e-15),
            liberty.Pin("B", "input", rise_capacitance=2.5e-15, fall_capacitance=2.4e-15), output)
    return liberty.Cell("atr_xor2_1", 4.7952, pins, (("!A&!B", 2e-13),))


def test_state_arcs_carry_when_and_sdf_cond():
    text = block(liberty.write(library(xor_cell(xor_output()))), "pin (Y)")
    timings = re.findall(r"timing \(\) \{.*?\n      \}", text, re.S)
    powers = re.findall(r"internal_power \(\) \{.*?\n      \}", text, re.S)
    assert len(timings) == 3 and len(powers) == 2
    assert 'when : "!B";\n        sdf_cond : "B == 1\'b0";' in timings[0]
    assert 'when : "B";\n        sdf_cond : "B == 1\'b1";' in timings[1]
    assert "when" not in timings[2] and "non_unate" in timings[2]
    assert ['when : "!B";' in powers[0], 'when : "B";' in powers[1]] == [True, True]
    assert "max_transition : 0.1;" in text


def test_order_of_state_arcs_is_kept():
    given = liberty.write(library(xor_cell(xor_output((("B", 1), ("B", 0), None)))))
    timings = re.findall(r'when : "(!?B)";\n        sdf_cond', given)
    assert timings == ["B", "!B"]


def test_no_path_or_date():
    text = liberty.write(library())
    assert not re.search(r"/(tmp|work|home|opt)/", text)
    assert not re.search(r"\b20\d\d\b", text)


# figures

def test_figures_in_library_units():
    cell = block(liberty.write(library()), "cell (atr_inv_1)")
    assert "rise_capacitance : 0.0025;" in cell
    assert "fall_capacitance : 0.0024;" in cell
    assert "capacitance : 0.0025;" in cell
    assert "max_capacitance : 0.1;" in cell
    assert "cell_leakage_power : 0.2501;" in cell
    assert 'when : "!A";\n      value : 0.0002;' in cell
    assert 'when : "A";\n      value : 0.5;' in cell
    rise = block(cell, "cell_rise (")
    assert '("0.02, 0.06,  0.1", \\' in rise
    power = block(cell, "fall_power (")
    assert "-0.001" in power and "-0.01" in power


def test_six_significant_digits():
    values = ((1.234567891e-11, 1e-11, 1e-11), (1e-11, 1e-11, 1e-11))
    text = liberty.write(library(with_arc(arc(cell_rise=values))))
    assert "0.0123457" in block(text, "cell_rise (")


def test_negative_zero_is_zero():
    assert liberty.number(-0.0, "x") == "0"
    assert liberty.number(-1e-20, "x", 1e-12) == "-1e-08"


def test_columns_aligned():
    values = ((1e-11, 2.5e-10, 3e-9), (1.5e-11, 1e-12, 1e-10))
    text = liberty.write(library(with_arc(arc(cell_fall=values))))
    rows = re.findall(r'"([^"]*)"', block(text, "cell_fall ("))
    assert len(rows) == 2
    commas = [[match.start() for match in re.finditer(",", row)] for row in rows]
    assert commas[0] == commas[1]


def test_order_of_given_figures_does_not_matter():
    first = library(inverter(), tie(), tap())
    pins = tuple(reversed(inverter().pins))
    second = library(tap(), inverter(pins=pins, leakage=(("A", 5e-10), ("!A", 2e-13))), tie())
    assert liberty.write(first) == liberty.write(second)


def test_cell_leakage_is_the_mean():
    cell = inverter(leakage=(("!A", 1e-10), ("A", 3e-10)))
    assert cell.cell_leakage == pytest.approx(2e-10)
    cell = inverter(leakage=(("!A", 3e-10), ("A", 1e-10)))
    assert cell.cell_leakage == pytest.approx(2e-10)


def test_capacitance_is_the_greater_edge():
    for rise, fall in ((2.5e-15, 2.4e-15), (2.4e-15, 2.5e-15)):
        pin = liberty.Pin("A", "input", rise_capacitance=rise, fall_capacitance=fall)
        pins = (pin,) + inverter().pins[1:]
        text = block(liberty.write(library(inverter(pins=pins))), "pin (A)")
        assert "\n      capacitance : 0.0025;" in text


# cells without arcs

def test_tie_has_functions_and_no_timing():
    text = block(liberty.write(library()), "cell (atr_conb_1)")
    assert 'function : "1";' in block(text, "pin (HI)")
    assert 'function : "0";' in block(text, "pin (LO)")
    assert "timing" not in text and "capacitance" not in text and "when" not in text
    assert "cell_leakage_power : 1e-06;" in text


def test_tap_has_area_and_pg_pins_only():
    text = block(liberty.write(library()), "cell (atr_tap_1)")
    assert "area : 1.5984;" in text
    assert "pin (" not in text.replace("pg_pin (", "")
    assert "leakage" not in text
    for name, pg_type in (("VPWR", "primary_power"), ("VGND", "primary_ground"),
                          ("VPB", "nwell"), ("VNB", "pwell")):
        assert f"pg_pin ({name}) {{\n      voltage_name : {name};\n      pg_type : {pg_type};" in text


def test_signal_pins_name_their_supplies():
    text = liberty.write(library())
    for pin in ("pin (A)", "pin (Y)", "pin (HI)", "pin (LO)"):
        group = block(text, pin)
        assert 'related_power_pin : "VPWR";' in group
        assert 'related_ground_pin : "VGND";' in group


# refusals

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_table_figure_that_is_not_finite(bad):
    values = ((1e-11, bad, 1e-11), (1e-11, 1e-11, 1e-11))
    cell = with_arc(arc(rise_transition=values))
    with pytest.raises(liberty.LibertyError, match="atr_inv_1.*tt.*rise_transition"):
        liberty.write(library(cell))


def test_table_of_the_wrong_shape():
    values = ((1e-11, 1e-11), (1e-11, 1e-11))
    cell = with_arc(arc(cell_rise=values))
    with pytest.raises(liberty.LibertyError, match="not 2 by 3"):
        liberty.write(library(cell))


def test_missing_table():
    broken = arc()
    timing = dict(broken.timing)
    del timing["fall_transition"]
    cell = with_arc(replace(broken, timing=timing))
    with pytest.raises(liberty.LibertyError, match="no fall_transition"):
        liberty.write(library(cell))


def test_unknown_sense():
    cell = with_arc(arc(sense="unate"))
    with pytest.raises(liberty.LibertyError, match="timing_sense"):
        liberty.write(library(cell))


@pytest.mark.parametrize("value, fails", [
    ( 0.0,   True),
    (-1e-18, True),
    ( None,  True),
    ( 1e-30, False),
])
def test_capacitance_must_be_positive(value, fails):
    pins = (replace(inverter().pins[0], fall_capacitance=value),) + inverter().pins[1:]
    if fails:
        with pytest.raises(liberty.LibertyError, match="pin A fall_capacitance"):
            liberty.write(library(inverter(pins=pins)))
    else:
        assert "fall_capacitance : 1e-18;" in liberty.write(library(inverter(pins=pins)))


@pytest.mark.parametrize("value, fails", [
    ( 0.0,   True),
    (-1e-12, True),
    ( 1e-30, False),
])
def test_leakage_must_be_positive(value, fails):
    cell = inverter(leakage=(("!A", value), ("A", 5e-10)))
    if fails:
        with pytest.raises(liberty.LibertyError, match="leakage when !A"):
            liberty.write(library(cell))
    else:
        assert "value : 1e-21;" in liberty.write(library(cell))


def test_area_must_be_positive():
    with pytest.raises(liberty.LibertyError, match="atr_tap_1.*area"):
        liberty.write(library(replace(tap(), area=0.0)))


# clocked cells

def clock_arcs(**changes) -> tuple[liberty.Arc, liberty.Arc]:
    """The rising_edge and clear arcs of one rail; each is given all four tables."""
    timing = {"cell_rise": grid(2e-10), "rise_transition": grid(8e-11),
              "cell_fall": grid(4e-10), "fall_transition": grid(9e-11)}
    evaluation = liberty.Arc("CLK", "non_unate", timing, {"rise_power": grid(7e-15), "fall_power": grid(2e-15)},
                             timing_type="rising_edge")
    clear = liberty.Arc("CLK", "positive_unate", timing, {}, timing_type="clear")
    return replace(evaluation, **changes.get("evaluation", {})), replace(clear, **changes.get("clear", {}))


def sabl_buffer(arcs=None, constraints=None, **clock) -> liberty.Cell:
    """A dual-rail SABL buffer: Y follows A and Y_N follows A_N on the CLK rise."""
    constraints = constraints or (liberty.Constraint("CLK", "setup_rising", 5e-12, -1e-12),
                                  liberty.Constraint("CLK", "hold_rising", 2e-10, 1.9e-10))
    widths = {"min_pulse_width_high": 2e-10, "min_pulse_width_low": 5.3e-10} | clock
    pins = (liberty.Pin("A", "input", rise_capacitance=3e-15, fall_capacitance=3e-15, constraints=constraints),
            liberty.Pin("A_N", "input", rise_capacitance=3e-15, fall_capacitance=3e-15, constraints=constraints),
            liberty.Pin("CLK", "input", rise_capacitance=5e-15, fall_capacitance=5e-15, clock=True, **widths),
            liberty.Pin("Y", "output", function="IQ", max_capacitance=LOADS[-1], arcs=arcs or clock_arcs()),
            liberty.Pin("Y_N", "output", function="IQ_N", max_capacitance=LOADS[-1], arcs=clock_arcs()))
    flops = (liberty.FlipFlop("IQ", "IQN", "CLK", "A", "!CLK"),
             liberty.FlipFlop("IQ_N", "IQN_N", "CLK", "A_N", "!CLK"))
    return liberty.Cell("atr_sabl_buf_1", 20.0, pins, (("!A&!A_N&!CLK", 1e-9),), flip_flops=flops)


def test_flip_flops_of_a_clocked_cell():
    text = block(liberty.write(library(sabl_buffer())), "cell (atr_sabl_buf_1)")
    assert block(text, "ff (IQ, IQN)") == "\n".join([
        "    ff (IQ, IQN) {",
        '      clocked_on : "CLK";',
        '      next_state : "A";',
        '      clear : "!CLK";',
        "    }"])
    assert 'next_state : "A_N";' in block(text, "ff (IQ_N, IQN_N)")
    assert text.index("ff (IQ_N, IQN_N)") < text.index("pin (A)")


def test_clock_pin():
    text = block(liberty.write(library(sabl_buffer())), "pin (CLK)")
    for line in ("clock : true;", "min_pulse_width_high : 0.2;", "min_pulse_width_low : 0.53;",
                 "rise_capacitance : 0.005;"):
        assert f"\n      {line}" in text, line
    assert "timing" not in text


def test_clock_arcs_write_their_own_tables():
    text = block(liberty.write(library(sabl_buffer())), "pin (Y)")
    timings = re.findall(r"timing \(\) \{.*?\n      \}", text, re.S)
    assert len(timings) == 2
    evaluation, clear = sorted(timings, key=lambda group: "clear" in group)
    assert "timing_type : rising_edge;" in evaluation and "timing_sense : non_unate;" in evaluation
    assert re.findall(r"(\w+) \(atr_delay_template\)", evaluation) == ["cell_rise", "rise_transition"]
    assert "timing_type : clear;" in clear and "timing_sense : positive_unate;" in clear
    assert re.findall(r"(\w+) \(atr_delay_template\)", clear) == ["cell_fall", "fall_transition"]
    assert text.count("internal_power ()") == 1


def test_constraints_are_scalars():
    text = block(liberty.write(library(sabl_buffer())), "pin (A)")
    groups = re.findall(r"timing \(\) \{.*?\n      \}", text, re.S)
    assert [re.search(r"timing_type : (\w+);", group)[1] for group in groups] == ["hold_rising", "setup_rising"]
    setup = groups[1]
    assert 'related_pin : "CLK";' in setup
    assert 'rise_constraint (scalar) {\n          values ("0.005");\n        }' in setup
    assert 'fall_constraint (scalar) {\n          values ("-0.001");\n        }' in setup
    assert 'values ("0.2")' in groups[0] and 'values ("0.19")' in groups[0]


def test_unknown_timing_type():
    arcs = clock_arcs(evaluation={"timing_type": "falling_edge"})
    with pytest.raises(liberty.LibertyError, match="atr_sabl_buf_1.*pin Y .*timing_type 'falling_edge'"):
        liberty.write(library(sabl_buffer(arcs)))


@pytest.mark.parametrize("arc_name, kind", [("evaluation", "cell_rise"), ("evaluation", "rise_transition"),
                                            ("clear", "cell_fall"), ("clear", "fall_transition")])
def test_clock_arc_without_its_table(arc_name, kind):
    timing = {name: grid(1e-10) for name in liberty.TIMING_TABLES if name != kind}
    arcs = clock_arcs(**{arc_name: {"timing": timing}})
    with pytest.raises(liberty.LibertyError, match=f"atr_sabl_buf_1.*pin Y from CLK.*: no {kind}$"):
        liberty.write(library(sabl_buffer(arcs)))


@pytest.mark.parametrize("edge", ["high", "low"])
@pytest.mark.parametrize("value, fails", [
    ( 0.0,    True),
    (-1e-12,  True),
    ( None,   True),
    ( math.nan, True),
    ( 1e-30,  False),
])
def test_pulse_width_must_be_positive(edge, value, fails):
    cell = sabl_buffer(**{f"min_pulse_width_{edge}": value})
    if fails:
        with pytest.raises(liberty.LibertyError, match=f"pin CLK min_pulse_width_{edge}"):
            liberty.write(library(cell))
    else:
        assert f"min_pulse_width_{edge} : 1e-21;" in liberty.write(library(cell))


@pytest.mark.parametrize("kind", ["setup_falling", "hold_falling", "recovery_rising", "rising_edge"])
def test_unknown_constraint(kind):
    constraints = (liberty.Constraint("CLK", kind, 5e-12, 5e-12),)
    with pytest.raises(liberty.LibertyError, match=f"pin A against CLK: constraint '{kind}' is not one of"):
        liberty.write(library(sabl_buffer(constraints=constraints)))


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_constraint_that_is_not_finite(edge, bad):
    values = {"rise": 5e-12, "fall": 5e-12} | {edge: bad}
    constraints = (liberty.Constraint("CLK", "hold_rising", **values),)
    with pytest.raises(liberty.LibertyError, match=f"pin A against CLK hold_rising {edge}_constraint"):
        liberty.write(library(sabl_buffer(constraints=constraints)))


def test_negative_constraint_is_written():
    constraints = (liberty.Constraint("CLK", "setup_rising", -2e-11, -1e-12),)
    assert 'values ("-0.02")' in liberty.write(library(sabl_buffer(constraints=constraints)))


# readers

def test_opensta_reads_with_no_warning(tmp_path):
    path = tmp_path / "atr__tt_025C_1v80.lib"
    path.write_text(liberty.write(library(inverter(), tie(), tap(), xor_cell(xor_output()), sabl_buffer())))
    script = tmp_path / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\n')
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    assert not re.search(r"(?im)^\[?(warning|error)", text), text
    assert "CELLS 5" in text, text


def test_yosys_reads(tmp_path):
    path = tmp_path / "atr__tt_025C_1v80.lib"
    path.write_text(liberty.write(library(inverter(), tie(), tap(), sabl_buffer())))
    command = ["yosys", "-q", "-p", f'read_liberty -lib "{path}"']
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
