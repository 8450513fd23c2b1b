# ---------------------------------------------------------------------------
# test_summary.py -- the cell table printed from a Liberty
# ---------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from atrail import summary

CELLS = Path(__file__).parent / "cases" / "verilog" / "atr_cells.lib"
NAMES = ["atr_inv_1", "atr_conb_1", "atr_tap_1"]


@pytest.fixture(scope="module")
def lines() -> list[str]:
    return summary.summary(NAMES, CELLS).splitlines()


def test_header(lines):
    assert lines[0].startswith("Liberty tests/cases/verilog/atr_cells.lib")
    assert "middle entry" in lines[0]
    assert lines[1].split()[:3] == ["cell", "area", "um2"]


def test_columns_aligned(lines):
    table = lines[1:]
    assert len({len(line) for line in table}) == 1
    ends = [index + len(heading) for heading, _ in summary.COLUMNS[1:]
            for index in [table[0].index(heading)]]
    for line in table[1:]:
        assert all(line[end - 1] != " " and (end == len(line) or line[end] == " ")
                   for end in ends), line


def test_inverter(lines):
    figures = lines[2].split()
    assert figures[0] == "atr_inv_1"
    area, slew, load, delay, transition, energy, leakage = map(float, figures[1:])
    assert area == pytest.approx(3.1968)
    assert (slew, load) == (pytest.approx(0.1), pytest.approx(0.006))
    assert delay == pytest.approx((0.0822 + 0.05535) / 2, abs=1e-4)
    assert transition == pytest.approx((0.076 + 0.052) / 2, abs=1e-4)
    assert energy == pytest.approx((2.6 + 2.12) / 2, abs=1e-3)
    assert leakage == pytest.approx(0.0047)


def test_tie_and_tap(lines):
    assert lines[3].split() == ["atr_conb_1", "4.7952", "-", "-", "-", "-", "-", "0.0031"]
    assert lines[4].split() == ["atr_tap_1", "1.5984", "-", "-", "-", "-", "-", "-"]


def test_committed_liberty():
    lines = summary.summary(NAMES, summary.LIBERTY).splitlines()
    assert lines[0].startswith("Liberty lib/atr__tt_025C_1v80.lib")
    figures = lines[2].split()
    assert figures[0] == "atr_inv_1" and "-" not in figures
    assert all(float(value) > 0 for value in figures[1:])


def test_missing_cell(tmp_path):
    text = CELLS.read_text()
    start = text.index('    cell ("atr_tap_1")')
    path = tmp_path / "no_tap.lib"
    path.write_text(text[:start] + "}\n")
    with pytest.raises(summary.SummaryError) as caught:
        summary.summary(["atr_tap_1"], path)
    assert "atr_tap_1" in str(caught.value) and str(path) in str(caught.value)


def test_missing_liberty(tmp_path, capsys):
    path = tmp_path / "nokit.lib"
    assert summary.main(["--lib", str(path), "atr_inv_1"]) == 1
    error = capsys.readouterr().err
    assert "atr_inv_1" in error and str(path) in error
