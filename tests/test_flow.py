# ---------------------------------------------------------------------------
# test_flow.py -- netlisting and layout runners
# ---------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from atrail import flow

ROOT = Path(__file__).resolve().parent.parent


def test_cells_have_all_sources():
    for cell in flow.cells():
        for suffix in (".sch", ".sym", ".tcl", ".toml"):
            assert (ROOT / "cells" / cell / f"{cell}{suffix}").exists(), (cell, suffix)


def test_inverter_netlist(tmp_path):
    target = flow.netlist("atr_inv_1", build=tmp_path)
    text = target.read_text()
    assert ".subckt atr_inv_1 A Y VPWR VGND VPB VNB" in text
    assert "sky130_fd_pr__nfet_01v8 L=0.15 W=0.65" in text
    assert "sky130_fd_pr__pfet_01v8 L=0.15 W=1" in text
    assert str(ROOT) not in text


def test_netlist_twice_is_equal(tmp_path):
    first = flow.netlist("atr_conb_1", build=tmp_path / "one").read_text()
    second = flow.netlist("atr_conb_1", build=tmp_path / "two").read_text()
    assert first == second


def test_missing_cell_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="cell nocell: no source"):
        flow.netlist("nocell", build=tmp_path)


def copy_cell(tmp_path, monkeypatch, cell="atr_inv_1"):
    root = tmp_path / "project"
    shutil.copytree(ROOT / "cells" / cell, root / "cells" / cell)
    shutil.copytree(ROOT / "tech", root / "tech")
    monkeypatch.setattr(flow, "ROOT", root)
    return root / "cells" / cell


def test_garbled_schematic_fails(tmp_path, monkeypatch):
    folder = copy_cell(tmp_path, monkeypatch)
    (folder / "atr_inv_1.sch").write_text("v {xschem version=3.4.5\nC {no such\n")
    with pytest.raises(flow.FlowError, match="atr_inv_1"):
        flow.netlist("atr_inv_1", build=tmp_path / "build")


def test_garbled_layout_script_fails(tmp_path, monkeypatch):
    folder = copy_cell(tmp_path, monkeypatch)
    script = folder / "atr_inv_1.tcl"
    script.write_text(script.read_text().replace("atr::rails", "atr::rails_nowhere"))
    with pytest.raises(flow.FlowError, match="cell atr_inv_1: Magic failed"):
        flow.layout("atr_inv_1", build=tmp_path / "build")


def test_port_command_on_two_labels_fails(tmp_path, monkeypatch):
    folder = copy_cell(tmp_path, monkeypatch)
    script = folder / "atr_inv_1.tcl"
    text = script.read_text().replace("atr::finish", "box 0um 0um 0.96um 3.33um\n::magic::port class input\natr::finish")
    script.write_text(text)
    with pytest.raises(flow.FlowError, match="Magic complained .*Exactly one label may be present"):
        flow.layout("atr_inv_1", build=tmp_path / "build")


def test_layout_writes_views(tmp_path):
    flow.layout("atr_tap_1", build=tmp_path)
    lef = (tmp_path / "lef" / "atr_tap_1.lef").read_text()
    assert "SIZE 0.480 BY 3.330" in lef
    assert "SITE atr_core" in lef
    assert (tmp_path / "gds" / "atr_tap_1.gds").stat().st_size > 0


def test_missing_pdk_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent/nokit")
    with pytest.raises(flow.FlowError, match="no sky130A"):
        flow.pdk_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(flow.FlowError, match="PDK_ROOT is not set"):
        flow.pdk_root()


def test_cells_of_one_kind(capsys):
    assert flow.main(["cells", "--kind", "sabl"]) == 0
    names = capsys.readouterr().out.split()
    assert names and all(name.startswith("atr_sabl_") for name in names)
    assert flow.main(["cells", "--kind", "nokind"]) == 0
    assert capsys.readouterr().out.split() == []
