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


@pytest.fixture(scope="module")
def tap_ext(tap_build, tmp_path_factory):
    """The tap's own extraction, made afresh; the cases below edit its text."""
    return ties.extract(TAP, build=tap_build, run=tmp_path_factory.mktemp("extract")).read_text()


def line_of(text: str, start: str) -> str:
    return next(line for line in text.splitlines() if line.startswith(start))


def extraction(text: str, folder: Path, name: str = "case.ext") -> ties.Extraction:
    path = folder / name
    path.write_text(text)
    return ties.read_ext(path, TAP)


def well_on_metal(text: str) -> str:
    """VPB labelled where VPWR is, on met1."""
    well, rail = line_of(text, 'port "VPB"').split(), line_of(text, 'port "VPWR"').split()
    return text.replace(" ".join(well), " ".join(well[:3] + rail[3:8]))


def port_short_of_a_number(text: str) -> str:
    port = line_of(text, 'port "VGND"')
    words = port.split()
    return text.replace(port, " ".join(words[:6] + words[7:]))


def cut_after_four_words(text: str) -> str:
    line = line_of(text, "substrate ")
    return text[:text.index(line)] + " ".join(line.split()[:5]) + "\n"


EDITS = {
    "empty":     lambda text: "",
    "nokit":     lambda text: text.replace("tech sky130A", "tech nokit"),
    "port":      port_short_of_a_number,
    "quote":     lambda text: text.replace(line_of(text, "equiv"), line_of(text, "equiv")[:-1]),
    "keyword":   lambda text: text.replace("equiv ", "eqiv ", 1),
    "truncated": cut_after_four_words,
    "hierarchy": lambda text: text + "use atr_inv_1 atr_inv_1_0 1 0 0 0 1 0\n",
}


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
def test_other_netlist_fails(netlist, message, tap_ext, tmp_path):
    with pytest.raises(ties.TiesError, match=f"cell atr_tap_1: {message}"):
        ties.same_ports(TAP, extraction(tap_ext, tmp_path), CASES / netlist)


# runs that cannot judge

def test_missing_layout_fails(tmp_path, capsys):
    assert ties.main([TAP, "--build", str(tmp_path)]) == 1
    assert "error: cell atr_tap_1: no layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, tap_ext):
    (tmp_path / "gds").mkdir()
    shutil.copy(CASES / "atr_tap_1.spice", tmp_path / "gds" / f"{TAP}.gds")

    # an extraction left from an earlier run must not stand in for this one
    (tmp_path / "ties" / TAP).mkdir(parents=True)
    (tmp_path / "ties" / TAP / f"{TAP}.ext").write_text(tap_ext)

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

def test_labels_join_into_nets(tap_ext, tmp_path):
    tap = extraction(tap_ext, tmp_path)
    assert tap.net("VPB") == {"VPB", "VPWR"}
    assert tap.net("VNB") == {"VNB", "VGND"}
    assert tap.ports == {"VPB": {"nw"}, "VPWR": {"m1"}, "VNB": {"pw"}, "VGND": {"m1"}}
    assert ties.judge(TAP, DECLARED, tap).figures == {"wells_tied": 1, "supplies_apart": 1}


def test_joined_rails_fail(tap_ext, tmp_path):
    verdict = ties.judge(TAP, DECLARED, extraction(tap_ext + 'equiv "VPWR" "VGND"\n', tmp_path))
    assert verdict.figures == {"wells_tied": 1, "supplies_apart": 0}
    assert verdict.findings == ("VGND, VNB, VPB, VPWR are one net",)


def test_well_on_another_rail_fails(tap_ext, tmp_path):
    verdict = ties.judge(TAP, {"VPB": "VGND", "VNB": "VGND"}, extraction(tap_ext, tmp_path))
    assert verdict.figures == {"wells_tied": 0, "supplies_apart": 0}
    assert verdict.findings[0] == "VPB is not joined to VGND, only to VPWR"


@pytest.mark.parametrize("name, message", [
    ("empty",     "has no tech line"),
    ("nokit",     "was extracted for nokit, not sky130A"),
    ("port",      r"line \d+: cannot read 'port \"VGND\" 2 0 -48 96 m1'"),
    ("quote",     r"line \d+: unreadable"),
    ("keyword",   r"line \d+: cannot read 'eqiv"),
    ("truncated", r"line \d+: cannot read 'substrate \"VNB\" 0 0 0'"),
    ("hierarchy", r"line \d+: 'use' belongs to a hierarchical layout"),
])
def test_garbled_extraction_fails(name, message, tap_ext, tmp_path):
    text = EDITS[name](tap_ext)
    assert text != tap_ext
    with pytest.raises(ties.TiesError, match=f"cell atr_tap_1: .*{message}"):
        extraction(text, tmp_path)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ties.TiesError, match="cell atr_tap_1: no extraction"):
        ties.read_ext(tmp_path / "none.ext", TAP)


def test_missing_label_fails(tap_ext, tmp_path):
    text = tap_ext.replace(line_of(tap_ext, 'port "VNB"') + "\n", "")
    with pytest.raises(ties.TiesError, match=r"case.ext has no port label VNB"):
        ties.judge(TAP, DECLARED, extraction(text, tmp_path))


def test_well_label_on_metal_fails(tap_ext, tmp_path):
    with pytest.raises(ties.TiesError, match="port VPB is labelled on m1, not on a well"):
        ties.judge(TAP, DECLARED, extraction(well_on_metal(tap_ext), tmp_path))


def test_undeclared_well_fails(tap_ext, tmp_path):
    with pytest.raises(ties.TiesError, match="port VNB is drawn on a well, and the cell declares no tie"):
        ties.judge(TAP, {"VPB": "VPWR"}, extraction(tap_ext, tmp_path))
