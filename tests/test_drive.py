# ---------------------------------------------------------------------------
# test_drive.py -- the clock driver against its Liberty and limit
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from atrail import characterise, drive, libread
from atrail.between import interpolate

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = ROOT / "lib" / "atr__tt_025C_1v80.lib"
CELL = "atr_clkbuf_4"


@pytest.fixture(scope="module")
def bench_tt(tmp_path_factory):
    for name in (CELL, drive.LOAD):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"no {EXTRACTED / name}.spice: run make build")
    runs = tmp_path_factory.mktemp("drive")
    return drive.measure([CELL], "tt", EXTRACTED, runs, workers=1)[CELL]


# second simulation: the bench against the Liberty tables

def test_buffer_matches_its_liberty(bench_tt):
    library = libread.read(TYPICAL)
    inverter = library.cell(drive.LOAD).child("pin", "A")
    pin = library.cell(CELL).child("pin", "X")
    timing, power = pin.child("timing"), pin.child("internal_power")

    # sixteen inverter pins, each charged as its Liberty capacitance says
    load = drive.FANOUT * inverter.number("capacitance")
    rise_slew, fall_slew = bench_tt["input_slew_rise_ps"] / 1000, bench_tt["input_slew_fall_ps"] / 1000

    # a non-inverting buffer: a rising input gives a rising output
    rise = interpolate(timing.lookup("cell_rise"), rise_slew, load) * 1000
    fall = interpolate(timing.lookup("cell_fall"), fall_slew, load) * 1000
    assert bench_tt["tplh_ps"] == pytest.approx(rise, rel=0.05)
    assert bench_tt["tphl_ps"] == pytest.approx(fall, rel=0.05)

    # one cycle draws both internal energies and charges the load once
    internal = (interpolate(power.lookup("rise_power"), rise_slew, load)
                + interpolate(power.lookup("fall_power"), fall_slew, load))
    hand = internal * library.energy_unit * 1e15 + load * library.capacitance_unit * 1.8**2 * 1e15
    assert bench_tt["cycle_energy_fj"] == pytest.approx(hand, rel=0.02)


def test_buffer_is_balanced_at_sixteen_loads(bench_tt):
    assert drive.balanced(bench_tt)


# the balance limit

@pytest.mark.parametrize("tplh, tphl, expected", [
    (100.0, 90.01, True),
    (100.0, 89.99, False),
    (90.01, 100.0, True),
    (89.99, 100.0, False),
])
def test_balance_limit_in_both_orders(tplh, tphl, expected):
    assert drive.balanced({"tplh_ps": tplh, "tphl_ps": tphl}) is expected


def test_skew_keeps_its_sign():
    assert drive.skew(110.0, 100.0) == pytest.approx(10 / 110)
    assert drive.skew(100.0, 110.0) == pytest.approx(-10 / 110)


@pytest.mark.parametrize("tplh, tphl", [(0.0, 100.0), (100.0, -1.0)])
def test_skew_of_a_missing_delay_fails(tplh, tphl):
    with pytest.raises(drive.BenchError, match="not both positive"):
        drive.skew(tplh, tphl)


# figures and inputs that cannot be judged

def found(**changes):
    values = {name: [10.0] for name in drive.FIGURES}
    return values | changes


def test_figures_of_a_run():
    row = drive.figures(CELL, "tt", found(tplh_ps=[120.0], tphl_ps=[100.0], cycle_energy_fj=[90.0]))
    assert row["delay_ps"] == pytest.approx(110.0)
    assert row["energy_fj"] == pytest.approx(45.0)
    assert row["skew"] == pytest.approx(20 / 120)


@pytest.mark.parametrize("changes, name", [
    ({"tphl_ps": []}, "tphl_ps"),
    ({"tplh_ps": [0.0]}, "tplh_ps"),
    ({"cycle_energy_fj": [5.0, 6.0]}, "cycle_energy_fj"),
])
def test_garbled_figures_fail(changes, name):
    with pytest.raises(drive.BenchError, match=f"cell {CELL}, corner tt: {name} is"):
        drive.figures(CELL, "tt", found(**changes))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError,
                       match="cell atr_none_4, corner tt: no extracted netlist"):
        drive.deck("atr_none_4", tmp_path, "tt")


def test_missing_port_fails(tmp_path):
    for name in (CELL, drive.LOAD):
        (tmp_path / f"{name}.spice").write_text((EXTRACTED / f"{name}.spice").read_text())
    (tmp_path / "atr_odd_4.spice").write_text("* odd cell\n.subckt atr_odd_4 A Z VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(drive.BenchError, match="cell atr_odd_4, corner tt: .* has no port X"):
        drive.deck("atr_odd_4", tmp_path, "tt")


def test_wrong_corner_fails():
    with pytest.raises(ValueError, match="nokit"):
        drive.deck(CELL, EXTRACTED, "nokit")
