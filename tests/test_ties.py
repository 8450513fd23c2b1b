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


# ---------------------------------------------------------------------------
# the filler
# ---------------------------------------------------------------------------
FILL = "atr_fill_1"


@pytest.fixture(scope="module")
def fill_ext(tmp_path_factory):
    build = tmp_path_factory.mktemp("fill")
    flow.layout(FILL, build=build)
    return ties.extract(FILL, build=build, run=build / "extract").read_text()


def drawn_fill(tmp_path, monkeypatch, script):
    """Build the filler from a case script in a copy of its cell folder."""
    root = tmp_path / "project"
    shutil.copytree(ROOT / "cells" / FILL, root / "cells" / FILL)
    shutil.copytree(ROOT / "tech", root / "tech")
    shutil.copy(CASES / script, root / "cells" / FILL / f"{FILL}.tcl")
    monkeypatch.setattr(flow, "ROOT", root)
    build = tmp_path / "build"
    flow.layout(FILL, build=build)
    return root, build


def fill_extraction(text: str, folder: Path) -> ties.Extraction:
    path = folder / "fill.ext"
    path.write_text(text)
    return ties.read_ext(path, FILL)


def test_fill_ties_nothing(fill_ext, tmp_path, capsys):
    build = tmp_path / "build"
    flow.layout(FILL, build=build)
    command = [FILL, "--build", str(build), "--run", str(tmp_path / "run"),
               "--netlist", str(CASES / "atr_fill_1.spice")]
    assert ties.main(command) == 0
    assert capsys.readouterr() == ("rails_apart = 1\nwells_alone = 1\ndevices = 0\n", "")

    fill = fill_extraction(fill_ext, tmp_path)
    assert fill.ports == {"VPB": {"nw"}, "VPWR": {"m1"}, "VNB": {"pw"}, "VGND": {"m1"}}
    assert fill.net("VPB") == {"VPB"} and fill.net("VNB") == {"VNB"}


@pytest.mark.parametrize("script, figures, findings", [
    ("atr_fill_1_rails_shorted.tcl", {"rails_apart": 0, "wells_alone": 1, "devices": 0},
     ("VPWR and VGND are one net",)),
    ("atr_fill_1_wells_tied.tcl", {"rails_apart": 1, "wells_alone": 0, "devices": 0},
     ("VPB is joined to VPWR", "VNB is joined to VGND")),
    ("atr_fill_1_device.tcl", {"rails_apart": 1, "wells_alone": 1, "devices": 1},
     ("1 device extracted",)),
])
def test_drawn_fill_fault_fails(script, figures, findings, tmp_path, monkeypatch):
    root, build = drawn_fill(tmp_path, monkeypatch, script)
    verdict = ties.check(FILL, build=build, root=root)
    assert verdict.figures == figures
    assert verdict.findings == findings


@pytest.mark.parametrize("joined, findings", [
    ('equiv "VPB" "VNB"\n', ("VPB is joined to VNB", "VNB is joined to VPB")),
    ('equiv "VNB" "VGND"\n', ("VNB is joined to VGND",)),
])
def test_fill_well_joined_in_either_order_fails(joined, findings, fill_ext, tmp_path):
    verdict = ties.judge_fill(FILL, fill_extraction(fill_ext + joined, tmp_path))
    assert verdict.figures == {"rails_apart": 1, "wells_alone": 0, "devices": 0}
    assert verdict.findings == findings


def test_fill_devices_are_counted(fill_ext, tmp_path):
    device = "device msubckt sky130_fd_pr__nfet_01v8 30 126 31 127 l=30 w=130\n"
    verdict = ties.judge_fill(FILL, fill_extraction(fill_ext + 2 * device, tmp_path))
    assert verdict.figures["devices"] == 2
    assert verdict.findings == ("2 devices extracted",)


def test_fill_device_line_cut_short_fails(fill_ext, tmp_path):
    with pytest.raises(ties.TiesError, match=r"cell atr_fill_1: .*line \d+: cannot read 'device'"):
        fill_extraction(fill_ext + "device\n", tmp_path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(line_of(text, 'port "VNB"') + "\n", ""), "has no port label VNB"),
    (lambda text: text + 'port "A" 5 0 0 96 100 li\n', "labels A, but a filler has the supply ports alone"),
    (lambda text: text.replace(line_of(text, 'port "VPB"'),
                               line_of(text, 'port "VPB"').replace(" nw", " m1")),
     "port VPB is labelled on m1"),
    (lambda text: text.replace(line_of(text, 'port "VGND"'),
                               line_of(text, 'port "VGND"').replace(" m1", " pw")),
     "port VGND is labelled on a well"),
])
def test_fill_with_odd_labels_is_refused(edit, message, fill_ext, tmp_path):
    with pytest.raises(ties.TiesError, match=f"cell atr_fill_1: .*{message}"):
        ties.judge_fill(FILL, fill_extraction(edit(fill_ext), tmp_path))


def test_fill_that_declares_ties_is_refused(tmp_path, monkeypatch):
    root, build = drawn_fill(tmp_path, monkeypatch, "atr_fill_1_wells_tied.tcl")
    description = root / "cells" / FILL / f"{FILL}.toml"
    description.write_text(description.read_text() + '\n[ties]\nVPB = "VPWR"\n')
    with pytest.raises(ties.TiesError, match="atr_fill_1.toml declares ties, which a filler must not have"):
        ties.check(FILL, build=build, root=root)


def test_fill_missing_layout_fails(tmp_path, capsys):
    assert ties.main([FILL, "--build", str(tmp_path)]) == 1
    assert "error: cell atr_fill_1: no layout" in capsys.readouterr().err
