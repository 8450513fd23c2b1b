# ---------------------------------------------------------------------------
# test_balance.py -- balance bench deck, figures and energy checks
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from atrail import balance, cells, corners, spice

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
AND2 = "atr_sabl_and2_1"
XOR2 = "atr_sabl_xor2_1"

# four unequal energies in fJ: mean 10.5, population deviation sqrt(1.25)
HAND = [10.0, 12.0, 9.0, 11.0]
HAND_NSD = 100 * math.sqrt(1.25) / 10.5
HAND_NED = 100 * (12.0 - 9.0) / 12.0


# ---------------------------------------------------------------------------
# figures of a gate
# ---------------------------------------------------------------------------
def clean_figures(cell, mode="balance", vdd=1.8, energies=None):
    """The figures a clean run prints, energies from `energies` cycle by cycle."""
    name = balance.prefix(cell)
    true, false = balance.output_pair(cell)
    sequence = balance.MODES[mode]
    figures = {}
    for cycle, transition in enumerate(sequence):
        label = f"{name}_{cycle}"
        risen = balance.rising_output(cell, transition)
        energy = energies[cycle] if energies else 40.0
        figures |= {f"{label}_evaluation": energy, f"{label}_precharge": energy + 10,
                    f"{label}_y": vdd if risen == true else 0.0,
                    f"{label}_y_n": vdd if risen == false else 0.0,
                    f"{label}_y_cleared": 0.0, f"{label}_y_n_cleared": 0.0,
                    f"{label}_delay": 400.0}
    return figures


@pytest.mark.parametrize("values", [HAND, HAND[::-1]])
def test_nsd_and_ned_of_a_gate_by_hand(values):
    cell = cells.load(AND2)
    gate = balance.gate_figures(cell, "balance", clean_figures(cell, energies=[50.0] + values),
                                1.8, "test")
    row = balance.report(gate)
    assert row["sabl_and2_1_evaluation_nsd"] == pytest.approx(HAND_NSD, rel=1e-12)
    assert row["sabl_and2_1_evaluation_ned"] == pytest.approx(HAND_NED, rel=1e-12)
    assert row["sabl_and2_1_evaluation_mean"] == pytest.approx(10.5)
    assert row["sabl_and2_1_precharge_ned"] == pytest.approx(100 * 3.0 / 22.0, rel=1e-12)
    # the warm-up cycle is never one of T1 to T4
    assert [row[f"sabl_and2_1_evaluation_T{index}"] for index in range(1, 5)] == values


@pytest.mark.parametrize("order", [HAND, HAND[::-1]])
def test_matrix_memory_by_hand(order):
    """Base energy of each transition plus a term of the one before it."""
    cell = cells.load(XOR2)
    base = dict(zip(balance.TRANSITIONS, order))
    after = {"T1": 0.0, "T2": 0.4, "T3": -0.2, "T4": 0.2}
    sequence = balance.MODES["matrix"]
    energies = [base[sequence[0]]] + [base[current] + after[previous]
                                      for previous, current in zip(sequence, sequence[1:])]
    gate = balance.gate_figures(cell, "matrix", clean_figures(cell, "matrix", energies=energies),
                                1.8, "test")
    row = balance.report(gate)
    # spread over predecessors is 0.6 fJ on every transition; the least base is 9
    assert row["sabl_xor2_1_evaluation_memory"] == pytest.approx(100 * 0.6 / 9.4)
    assert row["sabl_xor2_1_evaluation_T2_after_T3"] == pytest.approx(base["T2"] - 0.2)
    assert row["sabl_xor2_1_evaluation_ned"] == pytest.approx(100 * 3.0 / 12.1)
    table = balance.matrix_table(gate, "evaluation")
    assert f"{base['T1'] + 0.4:10.3f}" in table.splitlines()[2]


@pytest.mark.parametrize("field, value, message", [
    ("1_y_n", 0.9 * 1.8 - 0.001, "Y_N reaches only"),
    ("1_y", 0.1 * 1.8 + 0.001, "Y rises to"),
    ("2_y_n_cleared", 0.1 * 1.8 + 0.001, "Y_N is at"),
    ("3_evaluation", 0.0, "not positive"),
    ("4_precharge", -1.0, "not positive"),
    ("2_delay", math.nan, "not finite"),
])
def test_bad_cycle_fails(field, value, message):
    cell = cells.load(AND2)
    figures = clean_figures(cell) | {f"sabl_and2_1_{field}": value}
    with pytest.raises(balance.BalanceError, match=message):
        balance.gate_figures(cell, "balance", figures, 1.8, "test")


@pytest.mark.parametrize("field, value", [
    ("1_y_n", 0.9 * 1.8 + 0.001), ("1_y", 0.1 * 1.8 - 0.001), ("2_y_n_cleared", 0.1 * 1.8 - 0.001),
])
def test_levels_just_inside_pass(field, value):
    cell = cells.load(AND2)
    figures = clean_figures(cell) | {f"sabl_and2_1_{field}": value}
    balance.gate_figures(cell, "balance", figures, 1.8, "test")


def test_missing_figure_fails():
    cell = cells.load(AND2)
    figures = clean_figures(cell)
    del figures["sabl_and2_1_3_precharge"]
    with pytest.raises(balance.BalanceError, match="no figure sabl_and2_1_3_precharge"):
        balance.gate_figures(cell, "balance", figures, 1.8, "test")


def test_failed_measure_in_a_log_fails():
    with pytest.raises(balance.BalanceError, match="measure failed"):
        balance.read_figures("sabl_and2_1_0_td = failed\n", "test")


# ---------------------------------------------------------------------------
# post step on a log
# ---------------------------------------------------------------------------
def post(log, vdd="1.8"):
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, "-m", "atrail.balance", "figures", "--log", str(log)],
                          env=env, capture_output=True, text=True, cwd=ROOT)


def test_post_prints_named_figures(tmp_path):
    log = tmp_path / "run.log"
    lines = []
    for cell in balance.sabl_cells():
        lines += [f"{key}          =  {value:e}" for key, value in clean_figures(cell).items()]
    log.write_text("\n".join(lines) + "\n")
    result = post(log)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^sabl_and2_1_evaluation_ned = 0$", result.stdout, re.M)
    assert re.search(r"^sabl_xor2_1_precharge_ned = 0$", result.stdout, re.M)


@pytest.mark.parametrize("text, vdd, message", [
    (None, "1.8", "no bench log"),
    ("garbled line\nanother\n", "1.8", "no figure"),
    ("x = 1\n", "", "SIGNOFF_VDD"),
])
def test_post_fails_on_bad_input(tmp_path, text, vdd, message):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    result = post(log, vdd)
    assert result.returncode == 1
    assert message in result.stderr


# ---------------------------------------------------------------------------
# deck
# ---------------------------------------------------------------------------
def test_committed_decks_are_the_generated_ones():
    for mode, path in balance.DECKS.items():
        assert (ROOT / path).read_text() == balance.deck(mode, extracted=EXTRACTED)


def test_rails_switch_in_the_middle_of_precharge():
    # A in T4 T1 T2 T3 T4 is 1 0 0 1 1: edges before cycles 1 and 3
    text = balance.deck("balance", [cells.load(AND2)], EXTRACTED)
    line = next(line for line in text.splitlines() if line.startswith("vsabl_and2_1_bufa_a "))
    times = [float(value) for value in re.findall(r"([0-9.e+-]+) \{[01]\*vdd\}", line)]
    middles = [balance.clock_rise(cycle) - balance.PERIOD / 4 for cycle in (1, 3)]
    expected = [0.0] + [middle + side * balance.EDGE / 2 for middle in middles for side in (-1, 1)]
    assert times == pytest.approx(expected, abs=1e-13)
    levels = re.findall(r"\{([01])\*vdd\}", line)
    assert levels == ["1", "1", "0", "0", "1"]


def test_windows_follow_the_clock():
    text = balance.deck("balance", [cells.load(AND2)], EXTRACTED)
    pulse = re.search(r"^vclk clk 0 pulse\(0 \{vdd\} (\S+) (\S+)", text, re.M)
    assert float(pulse[1]) + float(pulse[2]) / 2 == pytest.approx(balance.START)
    for cycle in range(len(balance.MODES["balance"])):
        rise = balance.START + cycle * balance.PERIOD
        evaluation = re.search(rf"_{cycle}_qe integ i\(vsabl_and2_1\) from=(\S+) to=(\S+)", text)
        precharge = re.search(rf"_{cycle}_qp integ i\(vsabl_and2_1\) from=(\S+) to=(\S+)", text)
        assert [float(evaluation[1]), float(evaluation[2])] == pytest.approx([rise, rise + 2e-9])
        assert [float(precharge[1]), float(precharge[2])] == pytest.approx([rise + 2e-9, rise + 4e-9])


def test_deck_fails_on_unknown_mode_and_missing_netlist(tmp_path):
    with pytest.raises(balance.BalanceError, match="unknown mode"):
        balance.deck("nomode", [cells.load(AND2)], EXTRACTED)
    with pytest.raises(balance.BalanceError, match="no extracted netlist"):
        balance.deck("balance", [cells.load(AND2)], tmp_path)
    assert balance.main(["run", "--mode", "balance", "--corner", "nokit"]) == 1


# ---------------------------------------------------------------------------
# simulations
# ---------------------------------------------------------------------------
def crossings(time, voltage, level, rising):
    """Times at which a waveform crosses a level, linearly interpolated."""
    above = voltage > level
    found = numpy.nonzero(above[1:] != above[:-1])[0]
    times = []
    for index in found:
        if bool(above[index + 1]) != rising:
            continue
        share = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        times.append(time[index] + share * (time[index + 1] - time[index]))
    return times


def printed(text):
    """Rows of a .print table in an ngspice log: index, time and two columns."""
    rows = re.findall(r"^\d+\t(\S+)\t(\S+)\t(\S+)\t?$", text, re.M)
    return numpy.array(rows, dtype=float).T


def test_energy_window_against_a_second_integration(tmp_path):
    """Each phase energy against VDD times the supply charge, integrated by numpy."""
    cell = cells.load(AND2)
    corner = corners.corner("tt")
    names = sorted({balance.INVERTER, balance.BUFFER, AND2})
    text = balance.runnable(balance.deck("balance", [cell], EXTRACTED), corner, EXTRACTED, names)
    text = text.replace(".end\n", ".print tran v(clk) i(vsabl_and2_1)\n.end\n")
    (tmp_path / "bench.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path,
                            env=spice.ngspice_env(), capture_output=True, text=True)
    assert result.returncode == 0 and not spice.find_errors(result.stdout + result.stderr)
    gate = balance.figures_of_log(result.stdout, "balance", corner.vdd, "test", [cell])[AND2]

    time, clock, current = printed(result.stdout)
    assert len(time) > 1000
    rises = crossings(time, clock, corner.vdd / 2, True)
    falls = crossings(time, clock, corner.vdd / 2, False)
    assert len(rises) == len(balance.MODES["balance"]) and len(falls) == len(rises)
    ends = rises[1:] + [time[-1]]
    for cycle, (rise, fall, end) in enumerate(zip(rises, falls, ends)):
        for phase, begin, stop in (("evaluation", rise, fall), ("precharge", fall, end)):
            inside = (time >= begin) & (time <= stop)
            second = -corner.vdd * numpy.trapezoid(current[inside], time[inside]) * 1e15
            assert gate.energies[phase][cycle] == pytest.approx(second, rel=0.005), (cycle, phase)


def total_capacitance(path, net):
    total = 0.0
    for line in path.read_text().splitlines():
        fields = line.split()
        if line.startswith("C") and net in fields[1:3]:
            total += float(fields[3])
    return total


def test_wire_fault_energy_against_its_capacitance(tmp_path):
    """The evaluation energy that the planted wire adds, against C VDD^2 of its extracted wire."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build"))
    for folder in ("schematic", "gds"):
        shutil.copytree(ROOT / "build" / folder, copy / "build" / folder)
    patch = (ROOT / "tests" / "faults" / "extra_wire.patch").read_text()
    subprocess.run(["patch", "-p1"], input=patch, cwd=copy, check=True, text=True,
                   capture_output=True)
    env = dict(os.environ, PYTHONPATH=str(copy))
    subprocess.run([sys.executable, "-m", "atrail.flow", "layout", AND2], cwd=copy, env=env,
                   check=True, capture_output=True)
    subprocess.run(["signoff", "extract", "signoff/atr.toml", AND2], cwd=copy, check=True,
                   capture_output=True)

    patched = tmp_path / "extracted"
    shutil.copytree(EXTRACTED, patched)
    shutil.copy(copy / "build" / "extracted" / f"{AND2}.spice", patched)
    added = (total_capacitance(patched / f"{AND2}.spice", "Y_N")
             - total_capacitance(EXTRACTED / f"{AND2}.spice", "Y_N"))
    assert added > 0.2e-15

    cell = cells.load(AND2)
    clean, _ = balance.run("balance", "tt", tmp_path / "clean", EXTRACTED,
                           balance.deck("balance", [cell], EXTRACTED), [cell])
    wired, _ = balance.run("balance", "tt", tmp_path / "wired", patched,
                           balance.deck("balance", [cell], patched), [cell])
    before = clean[AND2].transition_energies("evaluation")
    after = wired[AND2].transition_energies("evaluation")
    vdd = corners.corner("tt").vdd
    # Y_N rises in T1 to T3, Y alone in T4
    for transition in ("T1", "T2", "T3"):
        assert after[transition] - before[transition] == pytest.approx(added * vdd ** 2 * 1e15, rel=0.10)
    assert abs(after["T4"] - before["T4"]) < 0.05
