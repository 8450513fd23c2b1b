# ---------------------------------------------------------------------------
# test_between.py -- table readings between grid points
# ---------------------------------------------------------------------------
import itertools
from pathlib import Path

import pytest

from atrail import between, cells, characterise, corners, liberty, libread

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TT = corners.corner("tt")


def table(values=((1.0, 2.0, 4.0), (3.0, 6.0, 12.0), (5.0, 10.0, 20.0))) -> libread.Table:
    flat = tuple(value for row in values for value in row)
    return libread.Table("cell_rise", "t", ((0.1, 0.2, 0.4), (1.0, 2.0, 4.0)), flat)


def reading(kind="cell_rise", table_value=1.0e-10, simulated=1.0e-10, order=0) -> between.Reading:
    return between.Reading("atr_inv_1", "tt", f"A->Y {order}", kind, 1e-10, 1e-15, table_value, simulated)


# interpolation

def test_grid_points_are_exact():
    assert between.interpolate(table(), 0.1, 1.0) == 1.0
    assert between.interpolate(table(), 0.4, 4.0) == 20.0
    assert between.interpolate(table(), 0.2, 2.0) == 6.0


def test_hand_worked_middle():
    # halfway between 0.2 and 0.4 and a quarter of the way from 2 to 4:
    # rows 6 + 0.25 * (12 - 6) = 7.5 and 10 + 0.25 * 10 = 12.5, then their mean
    assert between.interpolate(table(), 0.3, 2.5) == pytest.approx(10.0)


@pytest.mark.parametrize("slew, load", [(0.09, 2.0), (0.41, 2.0), (0.2, 0.99), (0.2, 4.01)])
def test_outside_the_index_fails(slew, load):
    with pytest.raises(between.BetweenError, match="lies outside"):
        between.interpolate(table(), slew, load)


def test_table_of_one_index_fails():
    with pytest.raises(between.BetweenError, match="1 indices"):
        between.interpolate(libread.Table("cell_rise", "t", ((0.1, 0.2),), (1.0, 2.0)), 0.15, 1.0)


# limits

@pytest.mark.parametrize("simulated, table_value, within", [
    (100e-12, 104.9e-12, True),    # 4.9%, 4.9 ps
    (100e-12, 105.1e-12, False),   # 5.1%, 5.1 ps
    (100e-12, 94.9e-12, False),    # -5.1%
    (30e-12, 31.9e-12, True),      # 6.3%, 1.9 ps
    (30e-12, 32.1e-12, False),     # 7.0%, 2.1 ps
    (30e-12, 27.9e-12, False),     # -7.0%, -2.1 ps
])
def test_five_percent_or_two_picoseconds(simulated, table_value, within):
    for kind in between.TIMES:
        assert reading(kind, table_value, simulated).within == within


def test_energy_is_reported_not_bounded():
    found = reading("fall_power", 2e-15, -1e-15)
    assert found.within and found.size == pytest.approx(3e-15)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_each_kind(reverse):
    found = [reading("cell_rise", 103e-12, 100e-12, 0), reading("cell_rise", 96e-12, 100e-12, 1),
             reading("rise_power", 5.0e-15, 4.0e-15, 0), reading("rise_power", 20.5e-15, 20.0e-15, 1)]
    chosen = between.worst(found[::-1] if reverse else found)
    assert chosen["cell_rise"].arc == "A->Y 1"
    assert chosen["rise_power"].arc == "A->Y 0"


# inputs that fail

def staged(folder: Path, cell: str, liberty: str | None) -> Path:
    """A build folder with the cell's committed LEF and the given Liberty text."""
    (folder / "lef").mkdir()
    (folder / "lef" / f"{cell}.lef").write_text((ROOT / "lef" / f"{cell}.lef").read_text())
    if liberty is not None:
        (folder / "lib").mkdir()
        (folder / "lib" / TT.liberty).write_text(liberty)
    return folder


def test_missing_liberty(tmp_path):
    build = staged(tmp_path, "atr_inv_1", None)
    with pytest.raises(between.BetweenError, match=r"corner tt: cannot read the Liberty .*atr__tt_025C_1v80.lib"):
        between.measure(["atr_inv_1"], [TT], build, 1, runs=tmp_path / "runs")


def test_garbled_liberty(tmp_path):
    build = staged(tmp_path, "atr_inv_1", "library (atr) {\n  cell (atr_inv_1) {\n")
    with pytest.raises(between.BetweenError, match="cannot read the Liberty"):
        between.measure(["atr_inv_1"], [TT], build, 1, runs=tmp_path / "runs")


def test_no_static_cell(tmp_path):
    build = staged(tmp_path, "atr_tap_1", (ROOT / "lib" / TT.liberty).read_text())
    with pytest.raises(between.BetweenError, match="no static or clocked cell"):
        between.measure(["atr_tap_1"], [TT], build, 1, runs=tmp_path / "runs")


def test_arc_without_its_state_group():
    library = libread.read(ROOT / "lib" / TT.liberty)
    output = library.cell("atr_inv_1").child("pin", "Y")
    side = characterise.sides(characterise.describe(["atr_inv_1"], ROOT)[0])[0]
    assert set(between.state_groups(output, side, False)) == {"timing", "internal_power"}
    with pytest.raises(between.BetweenError, match="0 timing groups from A when -"):
        between.state_groups(output, side, True)


# a second simulation at grid points

def test_grid_points_read_back_the_characteriser(tmp_path, monkeypatch):
    if not (BUILD / "extracted" / "atr_inv_1.spice").is_file():
        pytest.fail("no build/extracted/atr_inv_1.spice: run make build")
    monkeypatch.setattr(between, "SLEWS", (characterise.SLEWS[2], characterise.SLEWS[5]))
    monkeypatch.setattr(between, "LOADS", (characterise.LOADS[1], characterise.LOADS[4]))
    found = between.measure(["atr_inv_1"], [TT], BUILD, 2, runs=tmp_path / "runs")
    assert len(found) == 4 * len(between.KINDS)
    for item in found:
        if item.timed:
            assert abs(item.error_pct) < 0.5, item
        else:
            assert abs(item.error) < 0.02e-15, item


# the unconditional arc over several states

XOR = cells.Cell("atr_xor2_1", "static", ("A", "B"), {"Y": "A^B"}, 2.88, 3.33)


def xor_library(tmp_path: Path) -> libread.Library:
    """Characterised-looking XOR tables, flat but for one rising slew."""
    tables = {}
    for side in characterise.sides(XOR):
        record = []
        for key in itertools.product(range(len(characterise.SLEWS)), range(len(characterise.LOADS))):
            edges = []
            for rises in (side.rising, not side.rising):
                slew = 6e-11 if rises and side.state == (("B", 1),) else 3e-11
                edges += [2e-11, slew, 5e-15, 2.5e-15, TT.vdd if rises else 0.0]
            record += [float(key[0]), float(key[1])] + edges
        tables[side] = characterise.arc_points({"point": record}, side, TT.vdd, "fake")
    cell = characterise.assemble(XOR, TT, tables, (("!A&!B", 1e-12),))
    path = tmp_path / TT.liberty
    path.write_text(liberty.write(liberty.Library(TT, characterise.SLEWS, characterise.LOADS, (cell,))))
    return libread.read(path)


def simulated(rise_slew: float) -> dict:
    edge = characterise.Edge(2e-11, rise_slew, 5e-15, 2.5e-15, TT.vdd)
    fall = characterise.Edge(2e-11, 3e-11, 5e-15, 2.5e-15, 0.0)
    return {(i, j): {"rise": edge, "fall": fall} for i in (0, 1) for j in (0, 1)}


@pytest.mark.parametrize("reverse", [False, True])
def test_default_arc_against_the_worst_state(tmp_path, reverse):
    library = xor_library(tmp_path)
    states = [simulated(3e-11), simulated(6.2e-11)]
    found = between.default_readings("atr_xor2_1", "tt", library, "A", "Y",
                                     states[::-1] if reverse else states, "fake")
    rising = [item for item in found if item.kind == "rise_transition"]
    assert len(rising) == 4 and {item.arc for item in rising} == {"A->Y any"}
    for item in rising:
        assert item.simulated == 6.2e-11
        assert item.table == pytest.approx(6e-11)
        assert item.within


def test_default_arc_missing(tmp_path):
    library = xor_library(tmp_path)
    with pytest.raises(between.BetweenError, match="0 unconditional timing groups from C"):
        between.default_readings("atr_xor2_1", "tt", library, "C", "Y", [simulated(3e-11)], "fake")
