# ---------------------------------------------------------------------------
# test_offset.py -- input-offset sweep: grid, delay, CSV and one run
# ---------------------------------------------------------------------------
from __future__ import annotations

import csv
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from atrail import between, cells, libread, ned, offset, spice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "offset"
CELL = "atr_sabl_and2_1"


# ---------------------------------------------------------------------------
# offset grid
# ---------------------------------------------------------------------------
def test_grid_from_zero_to_twice_the_delay():
    offsets = offset.grid(337.3)
    assert len(offsets) == offset.STEPS + 1 == 11
    assert offsets[0] == 0
    assert offsets[-1] == 675
    assert offsets[5] == pytest.approx(337.5)
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    assert steps == pytest.approx([67.5] * 10)
    # the grid stops at its end: nothing one step past it
    assert max(offsets) < 675 + 67.5 and not any(value > 675 for value in offsets)


def test_grid_on_the_tenth_of_a_picosecond():
    for delay in (337.3, 481.26, 90.05):
        for value in offset.grid(delay):
            assert value * 10 == pytest.approx(round(value * 10), abs=1e-9)


@pytest.mark.parametrize("delay, fits", [(500.0, True), (500.5, False), (500.26, False)])
def test_grid_end_just_past_the_largest_offset(delay, fits):
    if fits:
        assert offset.grid(delay)[-1] == 1000 == round(ned.LARGEST_AFTER * 1e12, 6)
    else:
        with pytest.raises(offset.OffsetError, match=r"twice the precharge delay \(1001 ps\) is past"):
            offset.grid(delay, "cell x, corner ss")


@pytest.mark.parametrize("delay", [0.0, -20.0, math.nan, math.inf])
def test_grid_of_no_delay_fails(delay):
    with pytest.raises(offset.OffsetError, match="not a positive number"):
        offset.grid(delay)


# ---------------------------------------------------------------------------
# precharge delay and arrivals of a result
# ---------------------------------------------------------------------------
def result(clear_delays, rise_after=100e-12, fall_after=100e-12, arrivals=None):
    arrivals = arrivals or {"A": [100.0, 100.0] * 8}
    return ned.Result(CELL, "tt", Path("x.sp"), {}, [], arrivals, (0.0, 0.0),
                      clear_delays=clear_delays, rise_after=rise_after, fall_after=fall_after)


def test_precharge_delay_is_the_mean_of_the_measured_cycles():
    # the warm-up cycle is left out; the other 16 average to 340.5
    values = [900.0] + [330.0] * 8 + [351.0] * 8
    assert offset.precharge_delay(result(values), "here") == pytest.approx(340.5)
    assert offset.precharge_delay(result(values[:1] + values[1:][::-1]), "here") == pytest.approx(340.5)


@pytest.mark.parametrize("values, message", [
    ([330.0] * 16, "15 precharge delays, not 16"),
    ([], "0 precharge delays, not 16"),
    ([330.0] * 16 + [math.nan], "not a positive number"),
    ([330.0] * 16 + [-4.0], "not a positive number"),
])
def test_unusable_precharge_delay_fails(values, message):
    with pytest.raises(offset.OffsetError, match=rf"cell {CELL}, corner tt.*({message})"):
        offset.precharge_delay(result(values), f"cell {CELL}, corner tt")


@pytest.mark.parametrize("index, value, passes", [
    (0, 109.9, True), (0, 110.1, False), (0, 90.1, True), (0, 89.9, False),
    (1, 109.9, True), (1, 110.1, False), (1, 90.1, True), (1, 89.9, False),
])
def test_arrival_just_past_the_tolerance(index, value, passes):
    values = [100.0] * 16
    values[index + 6] = value
    item = result([330.0] * 17, arrivals={"A": [100.0] * 16, "B_N": values})
    if passes:
        offset.check_arrivals(item, "here")
    else:
        edge = ("rise", "fall")[index]
        with pytest.raises(offset.OffsetError, match=rf"here: B_N arrives {value:.1f} ps after the CLK {edge}"):
            offset.check_arrivals(item, "here")


def test_rise_and_fall_offsets_are_told_apart():
    item = result([330.0] * 17, rise_after=50e-12, fall_after=20e-12, arrivals={"A": [50.0, 20.0] * 8})
    offset.check_arrivals(item, "here")
    swapped = result([330.0] * 17, rise_after=20e-12, fall_after=50e-12, arrivals={"A": [50.0, 20.0] * 8})
    with pytest.raises(offset.OffsetError, match="A arrives 50.0 ps after the CLK rise, not 20.0 ps"):
        offset.check_arrivals(swapped, "here")


# ---------------------------------------------------------------------------
# failed or missing measures, missing netlist
# ---------------------------------------------------------------------------
def fake_deck(lines):
    def deck(*args, **kwargs):
        body = [f'echo "{line}"' for line in lines]
        return "* stand-in\nv1 a 0 1\nr1 a 0 1\n.control\nop\n" + "\n".join(body) + "\n.endc\n.end\n"
    return deck


def figures(drop=(), extra=()):
    lines = []
    for name in ned.PER_CYCLE:
        value = {"level": 1.8, "glitch": 0.0, "cleared": 0.0, "clear_delay": 337.0}.get(name, 40.0)
        if name not in drop:
            lines += [f"@ {name} {value}"] * 17
    lines.append("@ cycle_8 80.0")
    for transition in ned.SEQUENCE:
        for rail in ned.rising_rails(cells.load(CELL), transition):
            lines.append(f"@ arrive_{ned.node(rail)} 50.0 20.0")
    return lines + list(extra)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} A\n.ends\n")

    def use(lines):
        monkeypatch.setattr(ned, "deck", fake_deck(lines))
        return lambda: offset.reference(CELL, "tt", netlist, netlist, tmp_path)
    return use


def test_stand_in_gives_the_delay(stand_in):
    assert stand_in(figures())()["precharge_delay"] == pytest.approx(337.0)


def test_missing_precharge_delay_fails(stand_in):
    with pytest.raises(spice.SpiceError, match=rf"no figure clear_delay for cell {CELL}, corner tt, deck"):
        stand_in(figures(drop=("clear_delay",)))()


def test_failed_precharge_delay_fails(stand_in):
    failed = "meas tran clear_delay trig v(clk) val=0.9 td=2.48e-09 fall=1 failed!"
    with pytest.raises(spice.SpiceError, match=rf"ngspice failed for cell {CELL}, corner tt.*clear_delay"):
        stand_in(figures(extra=(failed,)))()


def test_missing_netlist_fails(tmp_path, capsys):
    missing = tmp_path / "none.spice"
    with pytest.raises(ned.NedError, match=rf"cell {CELL}, corner tt, deck .*no netlist .*none\.spice"):
        offset.sweep(CELL, ["tt"], 1, netlist=missing, folder=tmp_path)
    assert offset.main([CELL, "--corner", "tt", "-j", "1", "--netlist", str(missing),
                        "--out", str(tmp_path), "--figure", str(tmp_path / "plot.png")]) == 1
    assert f"cell {CELL}, corner tt" in capsys.readouterr().err
    assert not (tmp_path / "plot.png").exists()


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="unknown corner 'nokit'"):
        offset.sweep(CELL, ["nokit"], 1)


# ---------------------------------------------------------------------------
# CSV, table and plot
# ---------------------------------------------------------------------------
def test_plot_of_the_case(tmp_path):
    figure = offset.plot({"ss": CASES / "sweep.csv"}, tmp_path / "plot.png")
    assert figure.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_csv_round_trip(tmp_path):
    rows = offset.read_csv(CASES / "sweep.csv")
    again = offset.read_csv(offset.write_csv(rows, tmp_path / "again.csv"))
    assert again == rows
    assert [row["offset"] for row in rows] == [0.0, 481.0, 962.0]


def garbled(tmp_path, change) -> Path:
    lines = (CASES / "sweep.csv").read_text().splitlines()
    path = tmp_path / "garbled.csv"
    path.write_text("".join(line + "\n" for line in change(lines)))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [lines[0], lines[1].replace("2.45000", "2.4x"), *lines[2:]], r":2: unparsed row"),
    (lambda lines: [lines[0], lines[1].rsplit(",", 1)[0], *lines[2:]], r":2: 19 fields, not 20"),
    (lambda lines: [lines[0].replace("precharge_ned", "precharge_nde"), *lines[1:]], "no column precharge_ned"),
    (lambda lines: [lines[0], lines[1].replace("0.98000", "nan", 1), *lines[2:]], r":2: a plotted value"),
    (lambda lines: [lines[0], lines[2], lines[1], lines[3]], "offsets do not rise from 0"),
    (lambda lines: lines[:2], "1 offset points"),
    (lambda lines: [], "empty"),
])
def test_garbled_csv_fails_the_plot(tmp_path, change, message):
    with pytest.raises(offset.OffsetError, match=message):
        offset.plot({"ss": garbled(tmp_path, change)}, tmp_path / "plot.png")
    assert not (tmp_path / "plot.png").exists()


def test_missing_csv_fails_the_plot(tmp_path):
    with pytest.raises(offset.OffsetError, match="no sweep CSV"):
        offset.plot({"tt": tmp_path / "none.csv"}, tmp_path / "plot.png")


def test_table_names_the_point_at_one_delay():
    rows = offset.read_csv(CASES / "sweep.csv")
    text = offset.table(CELL, {"ss": ({"precharge_delay": 481.0, "evaluation_ned": 1.0,
                                       "precharge_ned": 2.2}, rows)})
    assert "precharge NED 2.45% at zero offset, 2.30% at one precharge delay" in text
    with pytest.raises(offset.OffsetError, match="middle offset 962.0 ps"):
        offset.at_delay(rows[::2] + rows[2:])


# ---------------------------------------------------------------------------
# one point on the extracted gate
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The sweep's point at the deck's own offsets, and atrail.ned beside it."""
    for name in (CELL, ned.INVERTER):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"no {EXTRACTED / name}.spice: run make build")
    folder = tmp_path_factory.mktemp("offset")
    with ThreadPoolExecutor(max_workers=2) as pool:
        swept = pool.submit(offset.point, CELL, "tt", ned.RISE_AFTER, ned.FALL_AFTER,
                            EXTRACTED / f"{CELL}.spice", EXTRACTED / f"{ned.INVERTER}.spice",
                            folder / "sweep")
        alone = pool.submit(ned.main, [CELL, "--corner", "tt", "--out", str(folder / "ned")])
        return swept.result(), alone.result(), folder / "ned" / f"{CELL}.tt.csv"


def test_point_at_default_offsets_matches_atrail_ned(runs):
    row, code, path = runs
    assert code == 0
    with path.open() as handle:
        figures = {(phase, figure): float(value) for phase, figure, value, _ in list(csv.reader(handle))[1:]}
    for phase in ned.PHASES:
        assert row[f"{phase}_ned"] == pytest.approx(figures[(phase, "NED")], abs=0.01)
        assert row[f"{phase}_nsd"] == pytest.approx(figures[(phase, "NSD")], abs=0.01)


def test_point_rails_arrive_at_their_offsets(runs):
    row = runs[0]
    for edge, wanted in (("rise", ned.RISE_AFTER), ("fall", ned.FALL_AFTER)):
        for end in ("min", "max"):
            assert row[f"{edge}_after_{end}"] == pytest.approx(wanted * 1e12, abs=offset.ARRIVAL_TOLERANCE)


def test_precharge_delay_against_the_liberty_clear_arc(runs):
    """The Liberty bench holds the inputs through precharge, which slows the
    clear, while the deck's inputs fall 20 ps after CLK; the two agree within
    15%, which still tells the clear from the evaluation edge (229 to 287 ps
    at tt) and from a factor of two."""
    library = libread.read(ROOT / "lib" / "atr__tt_025C_1v80.lib")
    load = ned.LOADS_PER_OUTPUT * library.cell(ned.INVERTER).child("pin", "A").number("capacitance")
    slew = 0.6 * ned.EDGE / library.time_unit
    values = []
    for output in ("Y", "Y_N"):
        pin = library.cell(CELL).child("pin", output)
        clear = next(group for group in pin.children("timing") if group.get("timing_type") == "clear")
        values.append(between.interpolate(clear.lookup("cell_fall"), slew, load) * library.time_unit * 1e12)
    expected = sum(values) / len(values)
    assert runs[0]["precharge_delay"] == pytest.approx(expected, rel=0.15)
