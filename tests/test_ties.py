# ---------------------------------------------------------------------------
# test_ties.py -- well ties of the tap, from Magic's extraction
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from atrail import flow, ties

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "ties"
TAP = "atr_tap_1"
DECLARED = {"VPB": "VPWR", "VNB": "VGND"}


@pytest.fixture(scope="module")
def tap_build(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    flow.layout(TAP, build=build)
    return build


def drawn_case(tmp_path, monkeypatch, script):
    """Build the tap from a case script in a copy of its cell folder."""
    root = tmp_path / "project"
    shutil.copytree(ROOT / "cells" / TAP, root / "cells" / TAP)
    shutil.copytree(ROOT / "tech", root / "tech")
    shutil.copy(CASES / script, root / "cells" / TAP / f"{TAP}.tcl")
    monkeypatch.setattr(flow, "ROOT", root)
    build = tmp_path / "build"
    flow.layout(TAP, build=build)
    return root, build


def extraction(name):
    return ties.read_ext(CASES / name, TAP)


# drawn taps

def test_tap_is_tied(tap_build, tmp_path, capsys):
    netlist = CASES / "atr_tap_1.spice"
    command = [TAP, "--build", str(tap_build), "--run", str(tmp_path), "--netlist", str(netlist)]
    assert ties.main(command) == 0
    assert capsys.readouterr() == ("wells_tied = 1\nsupplies_apart = 1\n", "")


def test_tap_without_ties_fails(tmp_path, monkeypatch):
    root, build = drawn_case(tmp_path, monkeypatch, "atr_tap_1_no_ties.tcl")
    verdict = ties.check(TAP, build=build, root=root)
    assert verdict.figures == {"wells_tied": 0, "supplies_apart": 1}
    assert verdict.findings == ("VNB is not joined to VGND", "VPB is not joined to VPWR")


def test_ntap_strapped_to_vgnd_fails(tmp_path, monkeypatch):
    root, build = drawn_case(tmp_path, monkeypatch, "atr_tap_1_ntap_to_vgnd.tcl")
    verdict = ties.check(TAP, build=build, root=root)
    assert verdict.figures == {"wells_tied": 0, "supplies_apart": 0}
    assert verdict.findings == ("VPB is not joined to VPWR, only to VGND, VNB",
                                "VGND, VNB, VPB are one net")


@pytest.mark.parametrize("netlist, message", [
    ("atr_tap_1_three_ports.spice", r"the ports of .*three_ports.spice \(VGND VPB VPWR\) "
                                    r"differ from the port labels"),
    ("none.spice", r"no extracted netlist .*none.spice"),
])
def test_other_netlist_fails(netlist, message):
    with pytest.raises(ties.TiesError, match=f"cell atr_tap_1: {message}"):
        ties.same_ports(TAP, extraction("atr_tap_1.ext"), CASES / netlist)


# runs that cannot judge

def test_missing_layout_fails(tmp_path, capsys):
    assert ties.main([TAP, "--build", str(tmp_path)]) == 1
    assert "error: cell atr_tap_1: no layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "gds").mkdir()
    shutil.copy(CASES / "atr_tap_1.spice", tmp_path / "gds" / f"{TAP}.gds")

    # an extraction left from an earlier run must not stand in for this one
    (tmp_path / "ties" / TAP).mkdir(parents=True)
    shutil.copy(CASES / "atr_tap_1.ext", tmp_path / "ties" / TAP)

    with pytest.raises(ties.TiesError, match=r"cell atr_tap_1: Magic failed to extract .*atr_tap_1.gds"):
        ties.check(TAP, build=tmp_path)


def test_magic_time_out_fails(tap_build, tmp_path, monkeypatch):
    monkeypatch.setattr(ties, "MAGIC_SECONDS", 0.01)
    with pytest.raises(ties.TiesError, match="cell atr_tap_1: Magic took over"):
        ties.check(TAP, build=tap_build, run=tmp_path)


def test_missing_magic_fails(tap_build, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ties.TiesError, match="cell atr_tap_1: magic is not on PATH"):
        ties.check(TAP, build=tap_build, run=tmp_path / "run")


def test_cell_without_ties_is_refused(tap_build):
    with pytest.raises(ties.TiesError, match=r"cell atr_inv_1: .*atr_inv_1.toml declares no ties"):
        ties.check("atr_inv_1", build=tap_build)


# extraction files

def test_labels_join_into_nets():
    tap = extraction("atr_tap_1.ext")
    assert tap.net("VPB") == {"VPB", "VPWR"}
    assert tap.net("VNB") == {"VNB", "VGND"}
    assert tap.ports == {"VPB": {"nw"}, "VPWR": {"m1"}, "VNB": {"pw"}, "VGND": {"m1"}}
    assert ties.judge(TAP, DECLARED, tap).figures == {"wells_tied": 1, "supplies_apart": 1}


def test_joined_rails_fail():
    verdict = ties.judge(TAP, DECLARED, extraction("rails_joined.ext"))
    assert verdict.figures == {"wells_tied": 1, "supplies_apart": 0}
    assert verdict.findings == ("VGND, VNB, VPB, VPWR are one net",)


def test_well_on_another_rail_fails():
    verdict = ties.judge(TAP, {"VPB": "VGND", "VNB": "VGND"}, extraction("atr_tap_1.ext"))
    assert verdict.figures == {"wells_tied": 0, "supplies_apart": 0}
    assert verdict.findings[0] == "VPB is not joined to VGND, only to VPWR"


@pytest.mark.parametrize("name, message", [
    ("empty.ext", "has no tech line"),
    ("nokit.ext", "was extracted for nokit, not sky130A"),
    ("garbled_port.ext", "line 10: cannot read 'port \"VGND\" 2 0 -48 96 m1'"),
    ("garbled_quote.ext", "line 14: unreadable"),
    ("garbled_keyword.ext", "line 12: cannot read 'eqiv"),
    ("truncated.ext", "line 13: cannot read 'substrate \"VNB\" 0 0 0'"),
    ("hierarchy.ext", "line 15: 'use' belongs to a hierarchical layout"),
    ("none.ext", "no extraction"),
])
def test_garbled_extraction_fails(name, message):
    with pytest.raises(ties.TiesError, match=f"cell atr_tap_1: .*{message}"):
        extraction(name)


def test_missing_label_fails():
    with pytest.raises(ties.TiesError, match=r"missing_label.ext has no port label VNB"):
        ties.judge(TAP, DECLARED, extraction("missing_label.ext"))


def test_well_label_on_metal_fails():
    with pytest.raises(ties.TiesError, match="port VPB is labelled on m1, not on a well"):
        ties.judge(TAP, DECLARED, extraction("well_label_on_metal.ext"))


def test_undeclared_well_fails():
    with pytest.raises(ties.TiesError, match="port VNB is drawn on a well, and the cell declares no tie"):
        ties.judge(TAP, {"VPB": "VPWR"}, extraction("atr_tap_1.ext"))
