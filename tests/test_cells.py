# ---------------------------------------------------------------------------
# test_cells.py -- cell descriptions and Liberty functions
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from atrail import cells

ROOT = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("function, names, table", [
    ("!A", ("A",), {(0,): 1, (1,): 0}),
    ("A ^ B", ("A", "B"), {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A & B)", ("A", "B"), {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A_N | B_N", ("A_N", "B_N"), {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
])
def test_functions(function, names, table):
    for values, expected in table.items():
        assert cells.evaluate(function, dict(zip(names, values))) == expected


def test_xor_binds_tighter_than_or():
    assert cells.evaluate("A | B ^ C", {"A": 0, "B": 1, "C": 1}) == 0
    assert cells.evaluate("A | B ^ C", {"A": 1, "B": 1, "C": 1}) == 1


def test_function_with_an_unknown_pin_fails():
    with pytest.raises(cells.CellError, match="no value for B"):
        cells.evaluate("A & B", {"A": 1})


def test_inverter_description():
    cell = cells.load("atr_inv_1")
    assert cell.inputs == ("A",) and cell.outputs == {"Y": "!A"}
    assert cell.area == pytest.approx(0.96 * 3.33)
    assert list(cell.states()) == [{"A": 0}, {"A": 1}]


def test_tap_ties():
    assert cells.load("atr_tap_1").ties == {"VPB": "VPWR", "VNB": "VGND"}
    assert cells.load("atr_inv_1").ties == {}


def project(tmp_path, text):
    folder = tmp_path / "cells" / "atr_inv_1"
    folder.mkdir(parents=True)
    (folder / "atr_inv_1.toml").write_text(text)
    (tmp_path / "lef").mkdir()
    shutil.copy(ROOT / "lef" / "atr_inv_1.lef", tmp_path / "lef")
    return tmp_path


@pytest.mark.parametrize("text, message", [
    ('kind = "nokit"\ninputs = ["A"]\n[outputs]\nY = "!A"\n', "kind 'nokit'"),
    ('kind = "static"\ninputs = ["A"]\n[outputs]\nY = "!B"\n', "names B, which is no input"),
    ('kind = "static"\ninputs = ["A"]\n[outputs]\nY = "!(A"\n', "unbalanced"),
    ('kind = "static"\ninputs = ["A"\n', "atr_inv_1.toml"),
    ('kind = "tap"\nties = "VPWR"\n', "ties must be a table"),
    ('kind = "tap"\n[ties]\nVDD = "VPWR"\n', "ties names 'VDD', which is no well"),
    ('kind = "tap"\n[ties]\nVPB = "VPB"\n', "ties VPB to 'VPB', which is no rail"),
    ('kind = "tap"\n[ties]\nVNB = 0\n', "ties VNB to 0, which is no rail"),
])
def test_garbled_description_fails(tmp_path, text, message):
    root = project(tmp_path, text)
    with pytest.raises(cells.CellError, match=message):
        cells.load("atr_inv_1", root=root)


def test_missing_description_fails(tmp_path):
    with pytest.raises(cells.CellError, match="cell atr_none_1: no description"):
        cells.load("atr_none_1", root=tmp_path)


def test_missing_lef_fails(tmp_path):
    root = project(tmp_path, 'kind = "static"\ninputs = ["A"]\n[outputs]\nY = "!A"\n')
    (root / "lef" / "atr_inv_1.lef").unlink()
    with pytest.raises(cells.CellError, match="no LEF"):
        cells.load("atr_inv_1", root=root)


# ---------------------------------------------------------------------------
# balanced internal pairs
# ---------------------------------------------------------------------------
SABL = ('kind = "sabl"\ninputs = ["A", "A_N"]\nclock = "CLK"\n'
        'pairs = [["A", "A_N"], ["Y", "Y_N"]]\n{balanced}\n'
        '[outputs]\nY = "A"\nY_N = "A_N"\n')


def test_sabl_gates_declare_their_internal_pairs():
    assert cells.load("atr_sabl_and2_1").balanced == (("S", "S_N"), ("T", "T_N"), ("P", "P_N"))
    assert cells.load("atr_sabl_xor2_1").balanced == (("S", "S_N"), ("T", "T_N"), ("N1", "N2"))
    assert cells.load("atr_inv_1").balanced == ()


def test_pairs_read_without_a_lef(tmp_path):
    root = project(tmp_path, SABL.format(balanced='balanced = [["S", "S_N"]]'))
    (root / "lef" / "atr_inv_1.lef").unlink()
    path, kind, pairs, balanced = cells.net_pairs("atr_inv_1", root=root)
    assert kind == "sabl" and pairs == (("A", "A_N"), ("Y", "Y_N"))
    assert balanced == (("S", "S_N"),)


@pytest.mark.parametrize("balanced, message", [
    ('balanced = "S S_N"', "balanced must be a list of net pairs"),
    ('balanced = [["S", "S_N", "T"]]', r"balanced pair \['S', 'S_N', 'T'\] is not two net names"),
    ('balanced = [["S"]]', "is not two net names"),
    ('balanced = [["S", 1]]', "is not two net names"),
    ('balanced = ["S", "S_N"]', "balanced pair 'S' is not two net names"),
    ('balanced = [["S", "S N"]]', "is not two net names"),
    ('balanced = [["T", "t"]]', "names one net twice"),
    ('balanced = [["S", "S_N"], ["s_n", "T"]]', "net s_n is in more than one balanced pair"),
    ('balanced = [["Y", "T"]]', "names the port Y, whose pair belongs in pairs"),
    ('balanced = [["clk", "T"]]', "names the port clk"),
    ('balanced = [["VGND", "T"]]', "names the port VGND"),
])
def test_malformed_balanced_pair_fails(tmp_path, balanced, message):
    root = project(tmp_path, SABL.format(balanced=balanced))
    with pytest.raises(cells.CellError, match=message):
        cells.load("atr_inv_1", root=root)
    with pytest.raises(cells.CellError, match=message):
        cells.net_pairs("atr_inv_1", root=root)


def test_balanced_pairs_on_a_static_cell_fail(tmp_path):
    text = 'kind = "static"\ninputs = ["A"]\nbalanced = [["S", "S_N"]]\n[outputs]\nY = "!A"\n'
    root = project(tmp_path, text)
    with pytest.raises(cells.CellError, match="only a sabl cell has balanced pairs"):
        cells.load("atr_inv_1", root=root)
