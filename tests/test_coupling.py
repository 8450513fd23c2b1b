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
