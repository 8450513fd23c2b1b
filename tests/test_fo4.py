# ---------------------------------------------------------------------------
# test_fo4.py -- fan-out-of-four bench against the Liberty
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from atrail import characterise, fo4, libread

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "atr__tt_025C_1v80.lib"


def interpolate(table: libread.Table, slew: float, load: float) -> float:
    """Bilinear reading of a 5 by 5 table inside its index range."""
    def bracket(index, value):
        assert index[0] <= value <= index[-1], (value, index)
        for low in range(len(index) - 1):
            if value <= index[low + 1]:
                return low, (value - index[low]) / (index[low + 1] - index[low])
    row, u = bracket(table.index_1, slew)
    column, v = bracket(table.index_2, load)
    corners = [[table.at(row + i, column + j) for j in (0, 1)] for i in (0, 1)]
    return ((1 - u) * (1 - v) * corners[0][0] + (1 - u) * v * corners[0][1]
            + u * (1 - v) * corners[1][0] + u * v * corners[1][1])


def test_interpolate_corners_and_middle():
    table = libread.Table("cell_rise", "t", ((0.0, 1.0), (0.0, 2.0)), (0.0, 2.0, 10.0, 12.0))
    assert interpolate(table, 0.0, 0.0) == 0.0
    assert interpolate(table, 1.0, 2.0) == 12.0
    assert interpolate(table, 0.5, 1.0) == pytest.approx(6.0)


def test_inverter_matches_its_liberty(tmp_path):
    table = fo4.measure(["atr_inv_1"], "tt", EXTRACTED, tmp_path, workers=1)["atr_inv_1"]
    library = libread.read(TYPICAL)
    cell = library.cell("atr_inv_1")
    pin_a = cell.child("pin", "A")
    pin_y = cell.child("pin", "Y")
    timing = pin_y.child("timing")
    power = pin_y.child("internal_power")

    # the four loads are inverters of the same kind, so the load is four pins
    load = 4 * pin_a.number("capacitance")
    vdd = 1.8

    # a rising input gives a falling output
    rise = interpolate(timing.lookup("cell_rise"), table["input_slew_fall_ps"] / 1000, load) * 1000
    fall = interpolate(timing.lookup("cell_fall"), table["input_slew_rise_ps"] / 1000, load) * 1000
    assert table["tplh_ps"] == pytest.approx(rise, rel=0.2)
    assert table["tphl_ps"] == pytest.approx(fall, rel=0.2)
    assert (table["tplh_ps"] > table["tphl_ps"]) == (rise > fall)

    # one cycle draws both internal energies and charges the load once
    internal = (interpolate(power.lookup("rise_power"), table["input_slew_fall_ps"] / 1000, load)
                + interpolate(power.lookup("fall_power"), table["input_slew_rise_ps"] / 1000, load))
    hand = internal * library.energy_unit * 1e15 + load * library.capacitance_unit * vdd**2 * 1e15
    assert table["cycle_energy_fj"] == pytest.approx(hand, rel=0.1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="cell atr_none_1, corner tt: no extracted netlist"):
        fo4.deck("atr_none_1", tmp_path / "atr_none_1.spice", "tt")


def test_missing_port_fails(tmp_path):
    netlist = tmp_path / "atr_odd_1.spice"
    netlist.write_text("* odd cell\n.subckt atr_odd_1 A Z VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(fo4.BenchError, match="has no port Y"):
        fo4.deck("atr_odd_1", netlist, "tt")


def test_wrong_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        fo4.deck("atr_inv_1", EXTRACTED / "atr_inv_1.spice", "nokit")
