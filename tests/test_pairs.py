# ---------------------------------------------------------------------------
# test_pairs.py -- capacitance balance of dual-rail net pairs
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from atrail import pairs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pairs"
EXTRACTED = ROOT / "build" / "extracted"
HAND = "atr_pairs_hand"
GATES = ("atr_sabl_and2_1", "atr_sabl_xor2_1")


# ---------------------------------------------------------------------------
# hand calculation
# ---------------------------------------------------------------------------
def test_net_totals_by_hand():
    totals = pairs.totals(HAND, CASES / f"{HAND}.spice")

    # T: 0.20 (Cw0 to t_n) + 0.55 (Cw1 to VGND) + 0.12 (Cw2, written as T, to
    # CLK) + 0.03 (Cw3 to s) = 0.90 fF.  T_N: 0.20 (Cw0 again, the partner's
    # coupling counts on both nets) + 0.40 (Cw4 to VGND) = 0.60 fF.
    assert totals["T"] == pytest.approx(0.90, abs=1e-9)
    assert totals["T_N"] == pytest.approx(0.60, abs=1e-9)

    # VGND: 0.55 + 0.40 + 0.90 (Cw5 to VPWR) + 0.35 + 0.35 = 2.55 fF
    assert totals["VGND"] == pytest.approx(2.55, abs=1e-9)
    assert totals["M"] == pytest.approx(0.20, abs=1e-9)


def test_hand_cell_table():
    text, passed = pairs.check(HAND, CASES, root=CASES)
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines()[2:5]}
    assert list(rows) == ["A/A_N", "Y/Y_N", "T/T_N"]

    # 0.30 fF apart is 33.33% of 0.90 fF, past the 0.1 fF floor
    assert [float(value) for value in rows["T/T_N"][:5]] == pytest.approx(
        [0.900, 0.600, 0.300, 33.33, 0.100], abs=0.005)
    assert rows["T/T_N"][5] == "FAIL"
    assert rows["A/A_N"][5] == rows["Y/Y_N"][5] == "pass"
    assert f"{HAND}: pair T/T_N fails, 0.300 fF apart (33.33%)" in text
    assert f"{HAND}: 1 of 3 pairs FAIL" in text
    assert not passed


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------
# name of the case in limits.spice, whether it passes, the limit in fF
LIMITS = [
    ("abs_in",   True,  0.100),
    ("abs_out",  False, 0.100),
    ("rel_in",   True,  0.200),
    ("rel_out",  False, 0.200),
    ("low_in",   True,  0.100),
    ("low_out",  False, 0.100),
    ("high_in",  True,  0.102),
    ("high_out", False, 0.102),
]


@pytest.mark.parametrize("reverse", [False, True], ids=["larger first", "larger second"])
@pytest.mark.parametrize("case, passes, limit", LIMITS, ids=[case for case, _, _ in LIMITS])
def test_limit(case, passes, limit, reverse):
    pair = (case.upper(), f"{case.upper()}_N")
    if reverse:
        pair = pair[::-1]
    [result] = pairs.compare("atr_pairs_limits", CASES / "limits.spice", [pair])
    assert result.first == pair[0]
    assert result.limit == pytest.approx(limit, abs=1e-9)
    assert result.passed is passes

    # either order gives one difference and one limit
    [swapped] = pairs.compare("atr_pairs_limits", CASES / "limits.spice", [pair[::-1]])
    assert (swapped.one, swapped.other) == (result.other, result.one)
    assert swapped.difference == result.difference and swapped.passed is passes


def test_crossover_takes_the_larger_limit():
    both = {case: limit for case, _, limit in LIMITS}
    results = pairs.compare("atr_pairs_limits", CASES / "limits.spice",
                            [("LOW_IN", "LOW_IN_N"), ("HIGH_IN", "HIGH_IN_N")])

    # each case passes on the one limit and would fail on the other alone
    low, high = results
    assert pairs.RELATIVE * low.larger < low.difference <= both["low_in"]
    assert pairs.ABSOLUTE < high.difference <= both["high_in"]
    assert low.passed and high.passed


# ---------------------------------------------------------------------------
# bad inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("garbled",      "garbled capacitor 'Cw4 t_n VGND'"),
    ("extra_field",  "garbled capacitor 'Cw4 t_n VGND 4.0e-16 m=2'"),
    ("not_a_number", "value '4.0e-1x6' of Cw4 is not a number"),
    ("nan",          "value 'nan' of Cw4 is not a number"),
    ("negative",     "value -4.0e-16 of Cw4 is not positive"),
    ("self",         "capacitor Cw4 joins t_n to itself"),
    ("resistor",     "the check reads C-only extraction"),
    ("continued",    "the check reads C-only extraction"),
    ("no_ends",      "ends inside .subckt atr_pairs_hand"),
    ("other_cell",   "holds no .subckt atr_pairs_hand"),
    ("unreadable",   "cannot be read"),
])
def test_bad_netlist_fails(case, message):
    netlist = CASES / f"{case}.spice"
    pattern = f"cell {HAND}: {re.escape(str(netlist))}.*{re.escape(message)}"
    with pytest.raises(pairs.PairError, match=pattern):
        pairs.compare(HAND, netlist, [("T", "T_N")])


def test_missing_net_fails():
    netlist = CASES / "missing_net.spice"
    with pytest.raises(pairs.PairError, match=f"cell {HAND}: net T_N is missing from {re.escape(str(netlist))}"):
        pairs.compare(HAND, netlist, [("T", "T_N")])


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(pairs.PairError, match=f"cell {HAND}: no extracted netlist"):
        pairs.compare(HAND, tmp_path / f"{HAND}.spice", [("T", "T_N")])

    assert pairs.main(["--extracted", str(tmp_path), GATES[0]]) == 1
    error = capsys.readouterr().err
    assert f"cell {GATES[0]}: no extracted netlist {tmp_path / GATES[0]}.spice" in error


@pytest.mark.parametrize("cell, message", [
    ("atr_pairs_open_1",   "declares no balanced internal pairs"),
    ("atr_pairs_static_1", "declares no net pairs"),
    ("atr_pairs_none_1",   "no description"),
])
def test_undeclared_pairs_fail(cell, message):
    with pytest.raises(pairs.PairError, match=f"cell {cell}: .*{message}"):
        pairs.declared(cell, root=CASES)


def test_cell_without_pairs_fails_on_the_command_line(capsys):
    assert pairs.main(["atr_inv_1"]) == 1
    assert "cell atr_inv_1: " in capsys.readouterr().err


@pytest.mark.parametrize("outcomes, status", [
    ((True, True), 0), ((False, True), 1), ((True, False), 1),
])
def test_exit_status_follows_every_cell(monkeypatch, capsys, outcomes, status):
    results = dict(zip(("first", "second"), outcomes))
    monkeypatch.setattr(pairs, "check", lambda name, folder, open_pairs: (f"{name}\n", results[name]))
    assert pairs.main(["first", "second"]) == status
    assert capsys.readouterr().out.split() == ["first", "second"]


# ---------------------------------------------------------------------------
# extracted gates
# ---------------------------------------------------------------------------
# pairs of the present layouts that fail, with the totals that the check read
MISSES: dict[tuple[str, str], str] = {}


def gate_pairs():
    for cell in GATES:
        for first, second in pairs.declared(cell):
            name = f"{first}/{second}"
            reason = MISSES.get((cell, name))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            yield pytest.param(cell, first, second, marks=marks, id=f"{cell}-{name}")


@pytest.mark.parametrize("cell, first, second", list(gate_pairs()))
def test_extracted_gate_pair(cell, first, second):
    [result] = pairs.compare(cell, EXTRACTED / f"{cell}.spice", [(first, second)])
    assert result.passed, f"{cell} {result.name}: {result.one:.3f} and {result.other:.3f} fF"


def test_extracted_gates_run(capsys):
    for cell in GATES:
        assert (EXTRACTED / f"{cell}.spice").is_file(), f"no {cell} under {EXTRACTED}"
    status = pairs.main(["--extracted", str(EXTRACTED), *GATES])
    out = capsys.readouterr().out
    assert status == 0, "every failing pair of the clean gates must stand on the pending list"

    tables = out.split("\n\n")
    for cell, text in zip(GATES, tables):
        rows = [line.split()[0] for line in text.splitlines()[2:]]
        declared = [f"{first}/{second}" for first, second in pairs.declared(cell)]
        assert rows[:len(declared)] == declared
        assert "S/S_N" in declared and "T/T_N" in declared
    assert "FAIL" not in out


# ---------------------------------------------------------------------------
# pending list
# ---------------------------------------------------------------------------
def pending(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("atr:routed   another check's row\n" + "".join(f"{row}\n" for row in rows))
    return path


def failing_copy(tmp_path):
    """The extracted AND2 with 0.3 fF more on A, so that A/A_N fails."""
    text = (EXTRACTED / f"{GATES[0]}.spice").read_text()
    text, count = re.subn(r"^\.ends\b", "Cextra A VGND 3e-16\n.ends", text, count=1, flags=re.M)
    assert count == 1, f"no .ends in the extracted {GATES[0]}"
    (tmp_path / f"{GATES[0]}.spice").write_text(text)


def test_failure_on_the_pending_list_is_open(tmp_path, capsys):
    failing_copy(tmp_path)
    path = pending(tmp_path, [f"atrail:pairs:{GATES[0]}/A/A_N   the extra capacitor"])
    assert pairs.main(["--extracted", str(tmp_path), "--pending", str(path), GATES[0]]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^A/A_N .* open$", out, re.M)

    # the same failure unlisted fails
    path = pending(tmp_path, [])
    assert pairs.main(["--extracted", str(tmp_path), "--pending", str(path), GATES[0]]) == 1
    assert re.search(r"^A/A_N .* FAIL$", capsys.readouterr().out, re.M)


@pytest.mark.parametrize("row, message", [
    (f"atrail:pairs:{GATES[0]}/T/T_N   not failing", "pair T/T_N passes, so its pending row"),
    (f"atrail:pairs:{GATES[0]}/Q/Q_N   no such pair", "names pair Q/Q_N, which the cell does not declare"),
    (f"atrail:pairs:{GATES[0]}/A   reason", "is not atrail:pairs:CELL/NET/NET"),
    (f"atrail:pairs:{GATES[0]}/A/A_N", "is not atrail:pairs:CELL/NET/NET"),
])
def test_bad_pending_rows_fail(tmp_path, capsys, row, message):
    failing_copy(tmp_path)
    path = pending(tmp_path, [f"atrail:pairs:{GATES[0]}/A/A_N   the extra capacitor", row]
                   if "A/A_N" not in row else [row])
    assert pairs.main(["--extracted", str(tmp_path), "--pending", str(path), GATES[0]]) == 1
    assert message in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, capsys):
    assert pairs.main(["--pending", str(tmp_path / "none"), GATES[0]]) == 1
    assert "cannot be read" in capsys.readouterr().err
