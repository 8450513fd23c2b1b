# ---------------------------------------------------------------------------
# test_ned.py -- NED deck metrics, failures and energy window
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from atrail import ned, spice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
CELL = "atr_sabl_and2_1"

# four unequal energies in fJ: mean 10.5, population deviation sqrt(1.25)
HAND = [10.0, 12.0, 9.0, 11.0]
HAND_NSD = math.sqrt(1.25) / 10.5
HAND_NED = (12.0 - 9.0) / 12.0


# ---------------------------------------------------------------------------
# metrics
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("values", [HAND, HAND[::-1]])
def test_nsd_and_ned_by_hand(values):
    assert ned.nsd(values) == pytest.approx(HAND_NSD, rel=1e-12)
    assert ned.ned(values) == pytest.approx(HAND_NED, rel=1e-12)


def synthetic(order):
    """Per-cycle energies: base of the current transition plus a term of the previous one."""
    base = dict(zip(ned.TRANSITIONS, order))
    memory = {"T1": 0.0, "T2": 0.4, "T3": -0.2, "T4": 0.2}
    energies = [base[ned.SEQUENCE[0]]]
    for previous, current in zip(ned.SEQUENCE, ned.SEQUENCE[1:]):
        energies.append(base[current] + memory[previous])
    return base, energies


@pytest.mark.parametrize("order", [HAND, HAND[::-1]])
def test_transition_means_and_pairs(order):
    base, energies = synthetic(order)
    means = ned.transition_means(energies)
    for transition, value in base.items():
        assert means[transition] == pytest.approx(value + 0.1)
    assert ned.ned(means.values()) == pytest.approx((12.1 - 9.1) / 12.1)

    pairs = ned.pair_energies(energies)
    assert len(pairs) == 16
    assert max(pairs.values()) == pytest.approx(12.4)
    assert min(pairs.values()) == pytest.approx(8.8)


def test_sequence_holds_every_pair_once():
    pairs = list(zip(ned.SEQUENCE, ned.SEQUENCE[1:]))
    assert len(ned.SEQUENCE) == 17
    assert sorted(pairs) == sorted((a, b) for a in ned.TRANSITIONS for b in ned.TRANSITIONS)


def test_short_sequence_fails():
    with pytest.raises(ned.NedError, match="16 energies"):
        ned.pair_energies([1.0] * 16)


# ---------------------------------------------------------------------------
# missing and garbled inputs
# ---------------------------------------------------------------------------
def test_missing_netlist_fails(tmp_path):
    missing = tmp_path / "none.spice"
    with pytest.raises(ned.NedError, match=rf"cell {CELL}, corner tt, deck .*no netlist .*none\.spice"):
        ned.measure(CELL, "tt", netlist=missing, inverter=missing, runs=tmp_path)
    assert ned.main([CELL, "--netlist", str(missing), "--out", str(tmp_path)]) == 1


def fake_deck(lines):
    """A deck of echoes alone, standing in for the NED deck."""
    def deck(*args, **kwargs):
        body = [f'echo "{line}"' for line in lines]
        return "* stand-in\nv1 a 0 1\nr1 a 0 1\n.control\nop\n" + "\n".join(body) + "\n.endc\n.end\n"
    return deck


def full_figures(count=17, garble=None):
    lines = []
    for name in ned.PER_CYCLE:
        value = {"level": 1.8, "glitch": 0.0, "cleared": 0.0}.get(name, 40.0)
        lines += [f"@ {name} {value}"] * count
    if garble:
        lines.append(garble)
    return lines


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} A\n.ends\n")

    def use(lines):
        monkeypatch.setattr(ned, "deck", fake_deck(lines))
        return lambda: ned.measure(CELL, "tt", netlist=netlist, inverter=netlist, runs=tmp_path)
    return use


def test_garbled_figure_fails(stand_in):
    run = stand_in(full_figures(garble="@ evaluation 40.0 oops"))
    with pytest.raises(spice.SpiceError, match=rf"unparsed figure line.*cell {CELL}, corner tt, deck .*ned_"):
        run()


def test_missing_figure_fails(stand_in):
    lines = [line for line in full_figures() if not line.startswith("@ precharge")]
    with pytest.raises(spice.SpiceError, match=rf"no figure precharge for cell {CELL}, corner tt, deck"):
        stand_in(lines)()


def test_short_figure_list_fails(stand_in):
    with pytest.raises(ned.NedError, match=rf"cell {CELL}, corner tt, deck .*16 values of evaluation"):
        stand_in(full_figures(count=16))()


def test_failed_measure_fails(stand_in):
    run = stand_in(full_figures() + ["meas tran qe integ i(vgate) from=1 to=2 failed!"])
    with pytest.raises(spice.SpiceError, match=rf"ngspice failed for cell {CELL}, corner tt"):
        run()


def test_output_that_never_rises_fails(stand_in):
    lines = [line.replace("1.8", "0.2") if line.startswith("@ level") else line for line in full_figures()]
    with pytest.raises(ned.NedError, match=rf"cell {CELL}, corner tt, deck .*cycle 0 \(T1\): Y_N reaches only"):
        stand_in(lines)()


# ---------------------------------------------------------------------------
# deck on the extracted gate
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    for name in (CELL, ned.INVERTER):
        if not (EXTRACTED / f"{name}.spice").is_file():
            pytest.fail(f"no {EXTRACTED / name}.spice: run make build")
    runs = tmp_path_factory.mktemp("ned")
    return ned.measure(CELL, "tt", EXTRACTED / f"{CELL}.spice", EXTRACTED / f"{ned.INVERTER}.spice", runs)


def test_windows_add_up_to_a_second_integration(measured):
    split, whole = measured.check
    assert split == pytest.approx(whole, rel=0.01)


def test_rails_arrive_on_time(measured):
    row = ned.summary(measured)
    assert row["rise_after_min"] == pytest.approx(ned.RISE_AFTER * 1e12, abs=5)
    assert row["rise_after_max"] == pytest.approx(ned.RISE_AFTER * 1e12, abs=5)
    assert row["fall_after_min"] == pytest.approx(ned.FALL_AFTER * 1e12, abs=5)
    assert row["fall_after_max"] == pytest.approx(ned.FALL_AFTER * 1e12, abs=5)


# ---------------------------------------------------------------------------
# input offsets
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall, fits", [
    (0.0, 0.0, True),
    (1000e-12, 1000e-12, True),
    (1000.1e-12, 20e-12, False),
    (50e-12, 1000.1e-12, False),
    (-0.1e-12, 20e-12, False),
    (50e-12, -0.1e-12, False),
    (math.nan, 20e-12, False),
])
def test_offsets_inside_a_quarter_period(rise, fall, fits):
    if fits:
        ned.check_offsets(rise, fall, "here")
    else:
        with pytest.raises(ned.NedError, match=r"here: input (rise|fall) offset .* outside 0 to 1000 ps"):
            ned.check_offsets(rise, fall, "here")


def test_default_offsets_keep_the_plain_rounding():
    assert ned.half_picosecond("rise_a", ned.RISE_AFTER) == "let rise_a = (floor(rise_a * 1e12) + 0.5) * 1e-12"
    assert ned.half_picosecond("fall_a", ned.FALL_AFTER) == "let fall_a = (floor(fall_a * 1e12) + 0.5) * 1e-12"


@pytest.mark.parametrize("offset, delay", [(24.6, 21.37), (337.5, 20.3), (0.9, 19.95), (67.45, 20.44)])
def test_driver_delay_half_a_picosecond_off_the_offset(offset, delay):
    line = ned.half_picosecond("rise_a", offset * 1e-12)
    expression = line.split(" = ", 1)[1].replace("floor", "math.floor")
    rounded = eval(expression, {"math": math, "rise_a": delay * 1e-12}) * 1e12
    # a 24.6 ps offset and a 21.37 ps driver give 21.1 ps, so the ramp's corners fall 3.5 ps after CLK's
    assert abs(rounded - delay) < 1
    assert (offset - rounded) % 1 == pytest.approx(0.5, abs=1e-6)
