# ---------------------------------------------------------------------------
# test_fo4.py -- fan-out-of-four bench against the Liberty
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from atrail import characterise, fo4, libread
from atrail.between import interpolate

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "atr__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    if not (EXTRACTED / "atr_inv_1.spice").is_file():
        pytest.fail(f"no {EXTRACTED / 'atr_inv_1.spice'}: run make build")
    runs = tmp_path_factory.mktemp("fo4")
    return fo4.measure(["atr_inv_1"], "tt", EXTRACTED, runs, workers=1)["atr_inv_1"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_input_edge_is_a_fan_out_of_four_edge(bench_tt, edge):
    given, made = bench_tt[f"input_slew_{edge}_ps"], bench_tt[f"output_slew_{edge}_ps"]
    assert given == pytest.approx(made, rel=0.25)


def test_inverter_matches_its_liberty(bench_tt):
    table = bench_tt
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
    assert table["tplh_ps"] == pytest.approx(rise, rel=0.05)
    assert table["tphl_ps"] == pytest.approx(fall, rel=0.05)
    assert (table["tplh_ps"] > table["tphl_ps"]) == (rise > fall)

    # one cycle draws both internal energies and charges the load once
    internal = (interpolate(power.lookup("rise_power"), table["input_slew_fall_ps"] / 1000, load)
                + interpolate(power.lookup("fall_power"), table["input_slew_rise_ps"] / 1000, load))
    hand = internal * library.energy_unit * 1e15 + load * library.capacitance_unit * vdd**2 * 1e15
    assert table["cycle_energy_fj"] == pytest.approx(hand, rel=0.01)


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
