# ---------------------------------------------------------------------------
# test_libread.py -- Liberty reader on the kit and on garbled files
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

import pytest

from atrail.libread import LibertyError, Table, read

CASES = Path(__file__).parent / "cases" / "verilog"
CELLS = CASES / "atr_cells.lib"
KIT_CELL = "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    assert path.is_file(), f"no kit Liberty {path}"
    return read(path)


def test_kit_library(kit):
    assert kit.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert len(kit.cells) > 400
    assert kit.time_unit == pytest.approx(1e-9)
    assert kit.capacitance_unit == pytest.approx(1e-12)
    assert kit.leakage_unit == pytest.approx(1e-9)


def test_kit_inverter(kit):
    cell = kit.cell(KIT_CELL)
    assert cell.number("area") == pytest.approx(3.7536)
    output = cell.child("pin", "Y")
    assert output.get("function") == "(!A)"
    assert [pin.name for pin in cell.children("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]

    timing = output.child("timing")
    assert timing.get("related_pin") == "A"
    rise = timing.lookup("cell_rise")
    assert rise.shape == (7, 7)
    assert rise.template == "del_1_7_7"
    assert rise.index_1[0] == pytest.approx(0.01)
    assert rise.index_2[-1] == pytest.approx(0.181284)
    assert rise.at(0, 0) == pytest.approx(0.0203433)
    assert rise.at(6, 6) == pytest.approx(1.6968695)
    assert rise.values[1][0] == pytest.approx(0.0255253)
    assert rise.middle == (3, 3)
    assert cell.line == 76927


def test_kit_scalar_tables(kit):
    scalars = []
    stack = [kit.root]
    while stack:
        group = stack.pop()
        stack.extend(group.groups)
        if group.table is not None and group.name == "scalar":
            scalars.append(group.table)
    assert scalars
    assert all(table.shape == () and len(table.flat) == 1 for table in scalars)


def test_case_library():
    library = read(CELLS)
    assert list(library.cells) == ["atr_conb_1", "atr_inv_1", "atr_tap_1"]
    timing = library.cell("atr_inv_1").child("pin", "Y").child("timing")
    fall = timing.lookup("cell_fall")
    assert fall.shape == (5, 5)
    assert fall.at(*fall.middle) == pytest.approx(0.05535)
    assert library.energy_unit == pytest.approx(1e-12)

    lines = CELLS.read_text().splitlines()
    assert lines[library.cell("atr_tap_1").line - 1].strip() == 'cell ("atr_tap_1") {'


def test_table_positions():
    table = Table("cell_rise", "t", ((1.0, 2.0), (1.0, 2.0, 3.0)), (1, 2, 3, 4, 5, 6))
    assert table.at(1, 0) == 4
    assert table.values == [[1, 2, 3], [4, 5, 6]]
    for position in ((2, 0), (0, 3), (-1, 0), (0,)):
        with pytest.raises(IndexError):
            table.at(*position)


# Garbled files: a marker line, its replacement, and the line the error names
GARBLED = {
    "missing close": ("        }\n        pin (\"Y\")", "        pin (\"Y\")", 4, "not closed"),
    "extra close": ("    cell (\"atr_inv_1\") {", "}\n    cell (\"atr_inv_1\") {", None,
                    "unbalanced braces"),
    "unterminated string": ('function : "(!A)";', 'function : "(!A);', 'function : "(!A);',
                            "unterminated string"),
    "unterminated comment": ("(ns) by 5 output loads (pF) */", "(ns) by 5 output loads (pF)",
                             "/* 5 input", "unterminated comment"),
    "short row": ("0.05620, 0.08220, 0.17320", "0.05620, 0.17320", 'cell_rise ("delay_5x5")',
                  "indices need 5 x 5"),
    "long index": ('index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000");\n'
                   '                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");\n'
                   '                    values ("0.01590',
                   'index_1 ("0.0100, 0.0400, 0.1000, 0.3000, 0.8000, 1.5");\n'
                   '                    index_2 ("0.0005, 0.0020, 0.0060, 0.0200, 0.0600");\n'
                   '                    values ("0.01590',
                   'cell_fall ("delay_5x5")', "indices need 6 x 5"),
    "not a number": ("0.05620, 0.08220", "0.05620, 0.08x20", 'cell_rise ("delay_5x5")',
                     "not a number"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled(tmp_path, case):
    old, new, marker, message = GARBLED[case]
    text = CELLS.read_text()
    assert text.count(old) == 1, f"case {case}: the marker text is not unique"
    garbled = text.replace(old, new)
    path = tmp_path / f"{case.replace(' ', '_')}.lib"
    path.write_text(garbled)

    if isinstance(marker, int):
        line = marker
    elif marker is None:
        line = garbled.splitlines().index("}") + 1
    else:
        line = next(n for n, text in enumerate(garbled.splitlines(), 1) if marker in text)
    with pytest.raises(LibertyError) as caught:
        read(path)
    assert f"{path}:{line}:" in str(caught.value)
    assert message in str(caught.value)


def test_missing_file(tmp_path):
    path = tmp_path / "nokit.lib"
    with pytest.raises(LibertyError, match="nokit.lib"):
        read(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("/* nothing */\n")
    with pytest.raises(LibertyError, match=f"{path}:.*no library group"):
        read(path)
