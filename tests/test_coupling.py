# ---------------------------------------------------------------------------
# test_coupling.py -- extracted coupling of the SABL pairs
# ---------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from atrail import coupling

NETLIST = """* hand-made extraction
.subckt atr_sabl_and2_1 A A_N B B_N CLK Y Y_N VPWR VGND VPB VNB
Cw0 A VPWR 5e-16
Cw1 A_N VPWR 2e-16
Cw2 a_n vpwr 3e-16
Cw3 A CLK 1e-16
Cw4 Y VGND 3.5e-16
Cw5 Y_N VGND 3.5e-16
Cw6 S VGND 2e-15
Cw7 S_N VGND 2.1e-15
Cw8 T VGND 9.7e-16
Cw9 T_N VGND 9.6e-16
.ends
"""


def netlist(tmp_path: Path, text: str = NETLIST) -> Path:
    path = tmp_path / "atr_sabl_and2_1.spice"
    path.write_text(text)
    return path


def test_capacitors_summed_by_net_pair(tmp_path):
    table = coupling.capacitances(netlist(tmp_path))
    # two capacitors join A_N and VPWR, one of them in lower case
    assert coupling.between(table, "A_N", "VPWR") == pytest.approx(0.5)
    assert coupling.between(table, "VPWR", "A") == pytest.approx(0.5)
    assert coupling.total(table, "A") == pytest.approx(0.6)


def test_report_gives_the_pair_difference(tmp_path):
    text = coupling.report("atr_sabl_and2_1", netlist(tmp_path))
    rows = {line.split()[0]: line.split()[1:] for line in text.splitlines()[1:]}
    assert [float(value) for value in rows["S/S_N"]] == pytest.approx([2.0, 2.1, -4.76], abs=0.01)
    assert [float(value) for value in rows["T/T_N"]] == pytest.approx([0.97, 0.96, 1.04], abs=0.01)


def test_missing_netlist(tmp_path):
    with pytest.raises(coupling.CouplingError, match="no netlist"):
        coupling.capacitances(tmp_path / "nokit.spice")


@pytest.mark.parametrize("line", ["Cw9 T T_N fast", "Cw9 T", "Cw9 T T_N -1e-16"])
def test_garbled_capacitor(tmp_path, line):
    with pytest.raises(coupling.CouplingError, match="unparsed capacitor"):
        coupling.capacitances(netlist(tmp_path, NETLIST.replace("Cw9 T_N VGND 9.6e-16", line)))


@pytest.mark.parametrize("net", ["T_N", "S"])
def test_pair_net_without_capacitance(tmp_path, net):
    text = "\n".join(line for line in NETLIST.splitlines() if f" {net} " not in line)
    with pytest.raises(coupling.CouplingError, match=f"no capacitance on {net}"):
        coupling.report("atr_sabl_and2_1", netlist(tmp_path, text))


# ---------------------------------------------------------------------------
# one pair against every other net
# ---------------------------------------------------------------------------
PAIRED = """* hand-made extraction
.subckt atr_sabl_and2_1 A A_N B B_N CLK Y Y_N VPWR VGND VPB VNB
Cp0 A A_N 9e-16
Cp1 A B 1.35e-16
Cp2 A_N B 2e-18
Cp3 A CLK 3e-16
Cp4 A_N CLK 4e-16
Cp5 A VPWR 5e-16
Cp6 a_n vpwr 5e-16
Cp7 A_N Y 4e-17
Cp8 A Y_N 4e-17
.ends
"""


@pytest.mark.parametrize("first, second", [("A", "A_N"), ("A_N", "A")])
def test_neighbours_largest_difference_first(tmp_path, first, second):
    table = coupling.capacitances(netlist(tmp_path, PAIRED))
    rows = coupling.neighbours(table, first, second)
    # B leans to A and CLK to A_N; equal differences go by name
    assert [row[0] for row in rows] == ["B", "CLK", "Y", "Y_N", "VPWR"]
    found = {net: (one, other) for net, one, other in rows}
    sign = 1 if first == "A" else -1
    assert sign * (found["B"][0] - found["B"][1]) == pytest.approx(0.133)
    assert sign * (found["CLK"][0] - found["CLK"][1]) == pytest.approx(-0.1)
    assert found["VPWR"] == pytest.approx((0.5, 0.5))


def test_pair_report_totals(tmp_path, capsys):
    netlist(tmp_path, PAIRED)
    assert coupling.main(["atr_sabl_and2_1", "--folder", str(tmp_path), "--pair", "a", "a_n"]) == 0
    rows = {line.split()[0]: line.split()[1:] for line in capsys.readouterr().out.splitlines()[2:]
            if line.strip()}
    assert [float(value) for value in rows["between"]] == pytest.approx([0.9, 0.9, 0.0])
    assert [float(value) for value in rows["total"]] == pytest.approx([1.875, 1.842, 0.033])
    assert [float(value) for value in rows["B"]] == pytest.approx([0.135, 0.002, 0.133])


def test_pair_net_missing_names_the_cell(tmp_path, capsys):
    netlist(tmp_path, PAIRED)
    assert coupling.main(["atr_sabl_and2_1", "--folder", str(tmp_path), "--pair", "A", "Q"]) == 1
    assert "cell atr_sabl_and2_1: no capacitance on Q" in capsys.readouterr().err


def test_pair_report_of_a_garbled_netlist_fails(tmp_path, capsys):
    netlist(tmp_path, PAIRED.replace("Cp3 A CLK 3e-16", "Cp3 A CLK three"))
    assert coupling.main(["atr_sabl_and2_1", "--folder", str(tmp_path), "--pair", "A", "A_N"]) == 1
    assert "unparsed capacitor" in capsys.readouterr().err
