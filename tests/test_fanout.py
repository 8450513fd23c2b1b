# ---------------------------------------------------------------------------
# test_fanout.py -- clocked cells at four loads, and their reports
# ---------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from atrail import between, cells, characterise, clocked, corners, liberty, libread, summary
from atrail.characterise import LOADS, SLEWS

ROOT = Path(__file__).resolve().parent.parent
TT = corners.corner("tt")
AND = cells.load("atr_sabl_and2_1")
INVERTER_PIN = 2.5e-15


# ---------------------------------------------------------------------------
# synthetic library
# ---------------------------------------------------------------------------
def grid(function) -> tuple[tuple[float, ...], ...]:
    return tuple(tuple(function(slew, load) for load in LOADS) for slew in SLEWS)


def clocked_cell(rise_delay, energy_scale=1.0) -> liberty.Cell:
    """AND2 tables linear in load, flat in slew, so a hand sum reads them."""
    pins = [liberty.Pin(pin, "input", rise_capacitance=1e-15, fall_capacitance=1e-15,
                        constraints=(liberty.Constraint("CLK", "setup_rising", 1e-11, 1e-11),
                                     liberty.Constraint("CLK", "hold_rising", 2e-11, 2e-11)))
            for pin in AND.inputs]
    pins.append(liberty.Pin("CLK", "input", rise_capacitance=2e-15, fall_capacitance=2e-15, clock=True,
                            min_pulse_width_high=2e-10, min_pulse_width_low=5e-10))
    for output in ("Y", "Y_N"):
        evaluation = {"cell_rise": grid(rise_delay), "rise_transition": grid(lambda slew, load: 8e-11)}
        power = {"rise_power": grid(lambda slew, load: 20e-15 * energy_scale),
                 "fall_power": grid(lambda slew, load: 30e-15 * energy_scale)}
        clear = {"cell_fall": grid(lambda slew, load: 3e-10 + 1e4 * load),
                 "fall_transition": grid(lambda slew, load: 7e-11)}
        arcs = (liberty.Arc("CLK", "non_unate", evaluation, power, timing_type="rising_edge"),
                liberty.Arc("CLK", "positive_unate", clear, {}, timing_type="clear"))
        pins.append(liberty.Pin(output, "output", function="IQ" + output[1:], arcs=arcs))
    flops = clocked.flip_flops(AND)
    return liberty.Cell(AND.name, 36.0, tuple(pins), ((None, 1e-9),), flip_flops=flops)


def inverter() -> liberty.Cell:
    arc = liberty.Arc("A", "negative_unate",
                      {kind: grid(lambda slew, load: 5e-11) for kind in liberty.TIMING_TABLES},
                      {kind: grid(lambda slew, load: 1e-15) for kind in liberty.POWER_TABLES})
    pins = (liberty.Pin("A", "input", rise_capacitance=INVERTER_PIN, fall_capacitance=INVERTER_PIN),
            liberty.Pin("Y", "output", function="!A", arcs=(arc,)))
    return liberty.Cell("atr_inv_1", 3.2, pins, ((None, 1e-10),))


def library_file(folder: Path, rise_delay=lambda slew, load: 1e-10 + 1e4 * load) -> Path:
    path = folder / TT.liberty
    library = liberty.Library(TT, SLEWS, LOADS, (clocked_cell(rise_delay), inverter()))
    path.write_text(liberty.write(library))
    return path


def data_report(folder: Path, delay=lambda slew, load: 0.15 + 5.0 * load, rows=None) -> Path:
    path = folder / "data.txt"
    lines = ["# written for the test"]
    for output in ("Y", "Y_N"):
        for slew in clocked.DATA_SLEWS:
            for load in clocked.DATA_LOADS:
                slew_ns, load_pf = slew / 1e-9, load / 1e-12
                lines.append(f"{AND.name} {output} {slew_ns:g} {load_pf:g} {delay(slew_ns, load_pf):g} 0.05")
    path.write_text("\n".join(rows if rows is not None else lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# fan-out of four against a worked sum
# ---------------------------------------------------------------------------
def test_hand_worked_fanout(tmp_path):
    rows = summary.clocked_rows(libread.read(library_file(tmp_path)), [AND.name],
                                summary.read_data_to_output(data_report(tmp_path)), ROOT)
    assert [row[:2] for row in rows] == [[AND.name, "Y"], [AND.name, "Y_N"]]

    # four loads of 2.5 fF; the transition is flat at 80 ps, so the fixed point is 80 ps
    load = 4 * INVERTER_PIN
    name, output, slew, load_ff, rise, clear, data, energy = rows[0]
    assert slew == pytest.approx(80.0)
    assert load_ff == pytest.approx(10.0)
    assert rise == pytest.approx((1e-10 + 1e4 * load) / 1e-12)        # 200 ps
    assert clear == pytest.approx((3e-10 + 1e4 * load) / 1e-12)       # 400 ps
    assert data == pytest.approx((0.15 + 5.0 * 0.01) * 1e3)           # 200 ps
    assert energy == pytest.approx(20 + 30 + load * 1.8 ** 2 / 1e-15)  # 82.4 fJ


def test_rise_and_clear_not_swapped(tmp_path):
    rows = summary.clocked_rows(libread.read(library_file(tmp_path)), [AND.name],
                                summary.read_data_to_output(data_report(tmp_path)), ROOT)
    assert rows[0][5] - rows[0][4] == pytest.approx(200.0)


def test_unsettled_transition_fails(tmp_path):
    path = tmp_path / TT.liberty
    cell = clocked_cell(lambda slew, load: 1e-10)
    pins = []
    for pin in cell.pins:
        if pin.direction == "output":
            rising, clear = pin.arcs
            # a transition of twice the input slew never settles
            timing = dict(rising.timing, rise_transition=grid(lambda slew, load: 2 * slew))
            pin = liberty.Pin(pin.name, "output", function=pin.function,
                              arcs=(liberty.Arc("CLK", "non_unate", timing, rising.power,
                                                timing_type="rising_edge"), clear))
        pins.append(pin)
    cell = liberty.Cell(cell.name, cell.area, tuple(pins), cell.leakage, flip_flops=cell.flip_flops)
    path.write_text(liberty.write(liberty.Library(TT, SLEWS, LOADS, (cell, inverter()))))
    with pytest.raises((summary.SummaryError, between.BetweenError)):
        summary.clocked_rows(libread.read(path), [AND.name],
                             summary.read_data_to_output(data_report(tmp_path)), ROOT)


# ---------------------------------------------------------------------------
# data-to-output report
# ---------------------------------------------------------------------------
def test_bilinear_hand_worked():
    points = {(0.0, 0.0): 1.0, (0.0, 1.0): 2.0, (2.0, 0.0): 3.0, (2.0, 1.0): 8.0}
    # rows 1 + 0.25 * 1 = 1.25 and 3 + 0.25 * 5 = 4.25, halfway between them
    assert summary.bilinear(points, 1.0, 0.25, "test") == pytest.approx(2.75)


def test_bilinear_needs_a_full_grid():
    with pytest.raises(summary.SummaryError, match="full grid"):
        summary.bilinear({(0.0, 0.0): 1.0, (0.0, 1.0): 2.0, (2.0, 0.0): 3.0}, 1.0, 0.5, "test")


def test_missing_report(tmp_path):
    with pytest.raises(summary.SummaryError, match="no data-to-output report"):
        summary.read_data_to_output(tmp_path / "nokit.txt")


@pytest.mark.parametrize("line", ["atr_sabl_and2_1 Y 0.1 0.005 fast 0.05", "atr_sabl_and2_1 Y 0.1 0.005"])
def test_garbled_report(tmp_path, line):
    with pytest.raises(summary.SummaryError, match="unparsed line"):
        summary.read_data_to_output(data_report(tmp_path, rows=["# head", line]))


def test_cell_missing_from_report(tmp_path):
    report = data_report(tmp_path, rows=["# only a comment"])
    with pytest.raises(summary.SummaryError, match="not in the data-to-output report"):
        summary.clocked_rows(libread.read(library_file(tmp_path)), [AND.name],
                             summary.read_data_to_output(report), ROOT)


def test_report_written_from_the_tables():
    delays = tuple(tuple(1e-10 * (1 + i) + 1e-11 * j for j in range(3)) for i in range(3))
    slews = tuple(tuple(5e-11 for _ in range(3)) for _ in range(3))
    cell = liberty.Cell(AND.name, 36.0, data_to_output={"Y": (delays, slews)})
    text = characterise.data_to_output(liberty.Library(TT, SLEWS, LOADS, (cell,)))
    rows = [line.split() for line in text.splitlines() if not line.startswith("#")]
    assert len(rows) == 9
    assert rows[0][:5] == [AND.name, "Y", "0.02305", "0.001077", "0.1"]
    assert float(rows[8][4]) == pytest.approx(0.32)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan")])
def test_report_refuses_a_delay_that_is_not_positive(bad):
    delays = ((bad, 1e-10, 1e-10),) * 3
    cell = liberty.Cell(AND.name, 36.0, data_to_output={"Y": (delays, delays)})
    with pytest.raises(liberty.LibertyError, match="data-to-output delay"):
        characterise.data_to_output(liberty.Library(TT, SLEWS, LOADS, (cell,)))


def test_no_report_without_a_clocked_cell():
    assert characterise.data_to_output(liberty.Library(TT, SLEWS, LOADS, (inverter(),))) == ""


# ---------------------------------------------------------------------------
# between grid points
# ---------------------------------------------------------------------------
def simulated_points(scale: float) -> dict:
    record = {"rdelay": 2e-10 * scale, "rslew": 8e-11 * scale, "rlevel": 1.8, "renergy": 20e-15 * scale,
              "fdelay": 4e-10 * scale, "fslew": 7e-11 * scale, "flevel": 0.0, "fenergy": 30e-15 * scale,
              "other": 0.0}
    return {(i, j): dict(record) for i in range(len(between.SLEWS)) for j in range(len(between.LOADS))}


@pytest.mark.parametrize("order", [(1.0, 1.2), (1.2, 1.0)])
def test_clocked_readings_take_the_worst_vector(tmp_path, order):
    library = libread.read(library_file(tmp_path, lambda slew, load: 2.4e-10))
    found = between.clocked_readings(AND, "tt", library, "Y", [simulated_points(scale) for scale in order],
                                     "test")
    rise = [reading for reading in found if reading.kind == "cell_rise"]
    assert len(rise) == len(between.SLEWS) * len(between.LOADS)
    assert all(reading.simulated == pytest.approx(2.4e-10) for reading in rise)
    assert all(reading.table == pytest.approx(2.4e-10) and reading.within for reading in rise)
    assert {reading.kind for reading in found} == set(between.CLOCKED_FIELDS)


def test_clocked_readings_need_both_arcs(tmp_path):
    path = library_file(tmp_path)
    text = path.read_text().replace("timing_type : clear;", "timing_type : rising_edge;")
    path.write_text(text)
    with pytest.raises(between.BetweenError, match="2 rising_edge groups"):
        between.clocked_readings(AND, "tt", libread.read(path), "Y", [simulated_points(1.0)], "test")
