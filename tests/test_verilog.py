# ---------------------------------------------------------------------------
# test_verilog.py -- Verilog models from the Liberty, simulated with Icarus
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from atrail import verilog
from atrail.libread import Table, read
from atrail.cells import FunctionError, parse_function
from atrail.cells import value as evaluate
from atrail.verilog import VerilogError, entry, expression, greatest
from icarus import simulate

CASES = Path(__file__).parent / "cases" / "verilog"
CELLS = CASES / "atr_cells.lib"
NAMES = ["atr_inv_1", "atr_conb_1", "atr_tap_1"]
SUPPLY_LINES = re.compile(r"\b(VPWR|VGND|VPB|VNB)\b")


def garble(tmp_path: Path, old: str, new: str, count: int = 1) -> Path:
    text = CELLS.read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times"
    path = tmp_path / "garbled_tt_025C_1v80.lib"
    path.write_text(text.replace(old, new))
    return path


@pytest.fixture(scope="module")
def models(tmp_path_factory) -> dict[str, Path]:
    out = tmp_path_factory.mktemp("verilog")
    verilog.write(NAMES, CELLS, out)
    return {name: out / f"{name}.v" for name in NAMES}


# Entry chooser

def square(values: list[float]) -> Table:
    size = int(len(values) ** 0.5)
    index = tuple(float(k) for k in range(size))
    return Table("cell_rise", "t", (index, index), tuple(values))


def test_entry_at_table_maximum():
    values = [0.1] * 25
    values[12] = 0.9
    table = square(values)
    assert entry(table) == 0.9
    assert min(table.flat) <= entry(table) <= max(table.flat)


def test_entry_at_table_minimum():
    values = [0.5] * 25
    values[12] = -0.2
    table = square(values)
    assert entry(table) == -0.2
    assert min(table.flat) <= entry(table) <= max(table.flat)


@pytest.mark.parametrize("shape", [(), (1,), (2,), (5,), (1, 1), (2, 2), (4, 6), (7, 7)])
def test_entry_is_a_table_value(shape):
    indices = tuple(tuple(float(k) for k in range(size)) for size in shape)
    count = 1
    for size in shape:
        count *= size
    flat = tuple(float(k) * 0.1 for k in range(count))
    table = Table("cell_fall", "t", indices, flat)
    middle = tuple((size - 1) // 2 for size in shape)
    assert table.middle == middle
    assert entry(table) == table.at(*middle)
    assert entry(table) in flat


def test_greatest_in_both_orders():
    low, high = square([0.2] * 25), square([0.3] * 25)
    assert greatest([low, high]) == greatest([high, low]) == 0.3


@pytest.mark.parametrize("slow_first", [True, False])
def test_greatest_arc_in_both_orders(tmp_path, slow_first):
    text = CELLS.read_text()
    start = text.index("            timing () {")
    end = text.index("            internal_power () {")
    arc = text[start:end]
    slow = arc.replace("0.08220", "0.09990").replace("0.05535", "0.04440")
    assert slow.count("0.09990") == 1 and slow.count("0.04440") == 1
    arcs = slow + arc if slow_first else arc + slow
    path = tmp_path / "two_arcs_tt_025C_1v80.lib"
    path.write_text(text[:start] + arcs + text[end:])

    verilog.write(["atr_inv_1"], path, tmp_path)
    model = (tmp_path / "atr_inv_1.v").read_text()
    assert re.search(r"\(A => Y\) = \(0\.100, 0\.055\);", model), model


# Liberty functions

@pytest.mark.parametrize("function, inputs, truth", [
    ("(!A)", "A", [1, 0]),
    ("A'", "A", [1, 0]),
    ("A B", "AB", [0, 0, 0, 1]),
    ("A*B+!A*!B", "AB", [1, 0, 0, 1]),
    ("A^B&A", "AB", [0, 0, 1, 0]),
    ("!(A|B)", "AB", [1, 0, 0, 0]),
])
def test_function(function, inputs, truth):
    tree = parse_function(function)
    states = [dict(zip(inputs, (k >> n & 1 for n in reversed(range(len(inputs))))))
              for k in range(2 ** len(inputs))]
    assert [evaluate(tree, state) for state in states] == truth


def test_function_expression():
    assert expression(parse_function("!(A & B) | C'")) == "~(A & B) | ~C"
    assert expression(parse_function("1")) == "1'b1"


@pytest.mark.parametrize("function", ["(A", "A &", "A # B", ""])
def test_function_unreadable(function):
    with pytest.raises(FunctionError):
        parse_function(function)


# Generated files

def test_header_and_determinism(models, tmp_path):
    verilog.write(NAMES, CELLS, tmp_path)
    for name, path in models.items():
        text = path.read_text()
        assert (tmp_path / f"{name}.v").read_text() == text
        head = "\n".join(text.splitlines()[:4])
        assert "generated from the Liberty by make verilog (atrail.verilog)" in head
        assert "tests/cases/verilog/atr_cells.lib" in head
        assert str(verilog.ROOT) not in text and str(tmp_path.parent) not in text
        assert not re.search(r"\b(19|20)\d\d-\d\d-\d\d\b", text)
        assert "`timescale 1ns/1ps" in text and "`celldefine" in text


def test_ports(models):
    expected = {"atr_inv_1": "A, Y", "atr_conb_1": "HI, LO", "atr_tap_1": None}
    for name, path in models.items():
        lines = path.read_text().splitlines()
        start = lines.index(f"module {name} (")
        first = lines[start + 1].strip()
        if expected[name] is None:
            assert first == "`ifdef USE_POWER_PINS"
        else:
            assert first == expected[name]

        # power pins only between `ifdef USE_POWER_PINS and `endif
        inside = False
        for line in lines[start:]:
            if line.startswith("`ifdef USE_POWER_PINS"):
                inside = True
            elif line.startswith("`endif"):
                inside = False
            elif SUPPLY_LINES.search(line):
                assert inside, f"{name}: {line!r} outside `ifdef USE_POWER_PINS"


def test_specify_comment_names_entry(models):
    text = models["atr_inv_1"].read_text()
    assert "index_1[(n - 1) / 2]" in text and "index_2[(n - 1) / 2]" in text
    assert re.search(r"\(A => Y\) = \(0\.082, 0\.055\);\s+// 0\.1 ns, 0\.006 pF", text)
    assert "specify" not in models["atr_conb_1"].read_text()


@pytest.mark.parametrize("power", [False, True])
def test_models_compile(models, tmp_path, power):
    options = ("-DUSE_POWER_PINS",) if power else ()
    for path in models.values():
        simulate(tmp_path, path, options=options)


@pytest.mark.parametrize("liberty", [CELLS, verilog.LIBERTY], ids=["case", "committed"])
def test_inverter_simulation(liberty, tmp_path):
    verilog.write(["atr_inv_1"], liberty, tmp_path)
    timing = read(liberty).cell("atr_inv_1").child("pin", "Y").child("timing")
    expected = {edge: entry(timing.lookup(f"cell_{edge}")) for edge in ("rise", "fall")}

    lines = simulate(tmp_path, tmp_path / "atr_inv_1.v", CASES / "atr_inv_1_tb.v",
                     options=("-gspecify",))
    assert ["timeout"] not in lines
    states = [line[1:] for line in lines if line[0] == "state"]
    assert states == [["0", "1"], ["1", "0"], ["0", "1"]]

    measured = {line[0]: (float(line[1]), line[2]) for line in lines if line[0] in expected}
    assert measured["fall"][1] == "0" and measured["rise"][1] == "1"
    for edge in expected:
        assert measured[edge][0] == pytest.approx(expected[edge], abs=1e-3), edge


def test_case_catches_swapped_edges():
    timing = read(CELLS).cell("atr_inv_1").child("pin", "Y").child("timing")
    rise, fall = (entry(timing.lookup(kind)) for kind in ("cell_rise", "cell_fall"))
    assert abs(rise - fall) > 5e-3


def test_tie_simulation(models, tmp_path):
    lines = simulate(tmp_path, models["atr_conb_1"], CASES / "atr_conb_1_tb.v")
    assert lines == [["tie", "1", "0"]]


# Failures

def test_missing_liberty(tmp_path):
    path = tmp_path / "nokit_tt_025C_1v80.lib"
    with pytest.raises(VerilogError) as caught:
        verilog.write(["atr_inv_1"], path, tmp_path)
    assert "atr_inv_1" in str(caught.value) and str(path) in str(caught.value)


def test_cell_missing_from_liberty(tmp_path):
    text = CELLS.read_text()
    start = text.index('    cell ("atr_conb_1")')
    end = text.index('    cell ("atr_inv_1")')
    path = tmp_path / "no_tie_tt_025C_1v80.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(VerilogError) as caught:
        verilog.write(["atr_conb_1"], path, tmp_path)
    assert "atr_conb_1" in str(caught.value) and str(path) in str(caught.value)
    assert not (tmp_path / "atr_conb_1.v").exists()


def test_function_names_unknown_pin(tmp_path):
    path = garble(tmp_path, 'function : "(!A)";', 'function : "(!B)";')
    with pytest.raises(VerilogError) as caught:
        verilog.write(["atr_inv_1"], path, tmp_path)
    message = str(caught.value)
    assert "atr_inv_1" in message and str(path) in message and "names B" in message


def test_function_differs_from_description(tmp_path):
    path = garble(tmp_path, 'function : "(!A)";', 'function : "A";')
    with pytest.raises(VerilogError, match="atr_inv_1.*differs"):
        verilog.write(["atr_inv_1"], path, tmp_path)


def test_arc_missing(tmp_path):
    path = garble(tmp_path, 'related_pin : "A";\n                timing_sense',
                  'related_pin : "Z";\n                timing_sense')
    with pytest.raises(VerilogError, match="atr_inv_1.*no timing arc A -> Y"):
        verilog.write(["atr_inv_1"], path, tmp_path)


def test_slow_corner_refused(tmp_path):
    path = garble(tmp_path, 'library ("atr__tt_025C_1v80")', 'library ("atr__ss_100C_1v60")')
    with pytest.raises(VerilogError, match="typical"):
        verilog.write(["atr_inv_1"], path, tmp_path)


def test_command_line_failure(tmp_path, capsys):
    path = tmp_path / "nokit_tt_025C_1v80.lib"
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path), "atr_inv_1"]) == 1
    error = capsys.readouterr().err
    assert "atr_inv_1" in error and str(path) in error
