# ---------------------------------------------------------------------------
# test_sabl_verilog.py -- SABL gate models and their two-gate cascade
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from atrail import cells, verilog
from atrail.verilog import VerilogError
from icarus import SPECIFY, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SABL = CASES / "verilog" / "atr_sabl_cells.lib"
BENCH = CASES / "cascade" / "atr_sabl_cascade_tb.v"
AND2 = "atr_sabl_and2_1"
XOR2 = "atr_sabl_xor2_1"
NAMES = [XOR2, AND2]
HALF_PERIOD = 2.0


def project(folder: Path) -> Path:
    """The SABL descriptions, each with a stand-in LEF.

    The cell loader reads the LEF for the cell's size, which no model uses,
    and the SABL layouts are not in lef/ yet.
    """
    (folder / "lef").mkdir(parents=True)
    for name in NAMES:
        (folder / "cells" / name).mkdir(parents=True)
        shutil.copy(ROOT / "cells" / name / f"{name}.toml", folder / "cells" / name)
        (folder / "lef" / f"{name}.lef").write_text(
            f"MACRO {name}\n  SIZE 2.88 BY 3.33 ;\nEND {name}\n")
    return folder


@pytest.fixture(scope="module")
def root(tmp_path_factory) -> Path:
    return project(tmp_path_factory.mktemp("project"))


@pytest.fixture(scope="module")
def models(root, tmp_path_factory) -> dict[str, Path]:
    out = tmp_path_factory.mktemp("verilog")
    verilog.write(NAMES, SABL, out, root)
    return {name: out / f"{name}.v" for name in NAMES}


# Liberty edits

def garble(tmp_path: Path, old: str, new: str, count: int = 1) -> Path:
    text = SABL.read_text()
    assert text.count(old) == count, f"{old!r} occurs {text.count(old)} times"
    return rewrite(tmp_path, text.replace(old, new))


def rewrite(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "sabl_tt_025C_1v80.lib"
    path.write_text(text)
    return path


def arc_span(text: str, pin: str, timing_type: str) -> tuple[int, int]:
    """Start and end of the AND2's first timing group of one type on a pin."""
    cell = text.index(f"cell ({AND2})")
    start = text.index(f"        pin ({pin}) {{", cell)
    kind = text.index(f"timing_type : {timing_type};", start)
    closing = "\n            }\n"
    return (text.rindex("            timing () {", start, kind),
            text.index(closing, kind) + len(closing))


def write_and(path: Path, out: Path, root: Path) -> str:
    verilog.write([AND2], path, out, root)
    return (out / f"{AND2}.v").read_text()


# Model text

AND2_BODY = """\
    assign Y   = CLK & (A & B);
    assign Y_N = CLK & (B_N | (A_N & B));

    specify
        // (rise, fall) in ns: the greatest cell_rise over the rising_edge
        // arcs and cell_fall over the clear arcs of each output, at the
        // middle entry of each table, index_1[(n - 1) / 2] (clock transition)
        // and index_2[(n - 1) / 2] (output load), rounded down when n is even
        (CLK => Y)   = (0.118, 0.074);  // 0.1225 ns, 0.005 pF
        (CLK => Y_N) = (0.119, 0.074);  // 0.1225 ns, 0.005 pF
        // no paths from the data rails: the Liberty has no data-to-output arc

        // limits in ns: the greatest entry of setup_rising and hold_rising,
        // rise_constraint for a rising rail and fall_constraint for a falling one
        $setup(posedge A, posedge CLK,   0.012);
        $setup(negedge A, posedge CLK,   0.010);
        $hold(posedge CLK, posedge A,    0.008);
        $hold(posedge CLK, negedge A,    0.006);
        $setup(posedge A_N, posedge CLK, 0.012);
        $setup(negedge A_N, posedge CLK, 0.010);
        $hold(posedge CLK, posedge A_N,  0.008);
        $hold(posedge CLK, negedge A_N,  0.006);
        $setup(posedge B, posedge CLK,   0.013);
        $setup(negedge B, posedge CLK,   0.010);
        $hold(posedge CLK, posedge B,    0.007);
        $hold(posedge CLK, negedge B,    0.006);
        $setup(posedge B_N, posedge CLK, 0.013);
        $setup(negedge B_N, posedge CLK, 0.010);
        $hold(posedge CLK, posedge B_N,  0.007);
        $hold(posedge CLK, negedge B_N,  0.006);

        // min_pulse_width_high and min_pulse_width_low in ns
        $width(posedge CLK, 0.250);
        $width(negedge CLK, 0.200);
    endspecify
endmodule
"""


def test_and2_model(models):
    text = models[AND2].read_text()
    head = "\n".join(text.splitlines()[:4])
    assert "generated from the Liberty by make verilog (atrail.verilog)" in head
    assert "tests/cases/verilog/atr_sabl_cells.lib" in head
    assert f"module {AND2} (\n    A, A_N, B, B_N, CLK, Y, Y_N\n" in text
    assert "    input  CLK;\n" in text
    assert text[text.index("    assign Y "):].startswith(AND2_BODY)


def test_xor2_model(models):
    text = models[XOR2].read_text()
    assert "    assign Y   = CLK & ((A & B_N) | (A_N & B));\n" in text
    assert "    assign Y_N = CLK & ((A & B) | (A_N & B_N));\n" in text
    assert re.search(r"\(CLK => Y\)   = \(0\.130, 0\.076\);", text)

    # greatest entry of each 2 by 2 table, in whichever corner it lies
    assert re.search(r"\$setup\(posedge A, posedge CLK, +0\.021\);", text)
    assert re.search(r"\$hold\(posedge CLK, posedge A, +0\.012\);", text)
    assert re.search(r"\$hold\(posedge CLK, negedge A, +0\.010\);", text)
    assert "no negative limit" not in text


@pytest.mark.parametrize("power", [False, True])
def test_models_compile(models, tmp_path, power):
    options = ("-DUSE_POWER_PINS",) if power else ()
    for path in models.values():
        simulate(tmp_path, path, options=SPECIFY + options)


def test_negative_hold_written_as_zero(root, tmp_path):
    path = garble(tmp_path, 'values ("0.0082");', 'values ("-0.0040");')
    text = write_and(path, tmp_path, root)
    assert "$setup and $hold take no negative limit, so those are written as 0" in text
    assert re.search(r"\$hold\(posedge CLK, posedge A, +0\.000\);  // -0\.0040 ns in the Liberty",
                     text)


# Greatest over arcs

@pytest.mark.parametrize("slow_first", [True, False])
@pytest.mark.parametrize("pin, timing_type, old, new, expected", [
    ("Y", "rising_edge", "0.11791", "0.12999", r"\(CLK => Y\)   = \(0\.130, 0\.074\);"),
    ("Y", "clear", "0.07362", "0.08111", r"\(CLK => Y\)   = \(0\.118, 0\.081\);"),
    ("A", "setup_rising", '"0.0123"', '"0.0188"', r"\$setup\(posedge A, posedge CLK, +0\.019\);"),
])
def test_greatest_arc_in_both_orders(root, tmp_path, slow_first, pin, timing_type, old, new,
                                     expected):
    text = SABL.read_text()
    start, end = arc_span(text, pin, timing_type)
    arc = text[start:end]
    slow = arc.replace(old, new)
    assert slow.count(new) == 1
    arcs = slow + arc if slow_first else arc + slow
    model = write_and(rewrite(tmp_path, text[:start] + arcs + text[end:]), tmp_path, root)
    assert re.search(expected, model), model


# Failures

def assert_fails(root: Path, tmp_path: Path, path: Path, pattern: str):
    with pytest.raises(VerilogError, match=pattern) as caught:
        verilog.write([AND2], path, tmp_path, root)
    assert AND2 in str(caught.value) and str(path) in str(caught.value)
    assert not (tmp_path / f"{AND2}.v").exists()


AND2_FLOP = 'next_state : "A&B";\n            clear : "!CLK";'


@pytest.mark.parametrize("old, new, pattern", [
    ('next_state : "A&B";', 'next_state : "A|B";',
     r"next_state 'A\|B' of output Y differs from the description's 'A&B'"),
    ('next_state : "B_N|(A_N&B)";', 'next_state : "B_N|(A_N&B_N)";', "output Y_N differs"),
    # equal to the description on every valid pair, not with the B pair at the spacer
    ('next_state : "B_N|(A_N&B)";', 'next_state : "A_N|B_N";',
     r"next_state 'A_N\|B_N' of output Y_N differs from the description's 'B_N\|\(A_N&B\)' "
     r"at \{'A': 0, 'A_N': 1, 'B': 0, 'B_N': 0\}"),
    ('next_state : "A&B";', 'next_state : "A&CLK";', "names CLK, which is no input"),
    (AND2_FLOP, AND2_FLOP.replace('"!CLK"', '"CLK"'), r"has clear 'CLK', not '!CLK'"),
    (AND2_FLOP, 'next_state : "A&B";', "has no clear"),
    ('clocked_on : "CLK";\n            next_state : "A&B";',
     'clocked_on : "!CLK";\n            next_state : "A&B";', r"has clocked_on '!CLK', not 'CLK'"),
    ('function : "IQ";', 'function : "IQN";', "function 'IQN', which names no ff state"),
    ('function : "IQ";', 'function : "A&B";', "names no ff state"),
])
def test_flop_differs(root, tmp_path, old, new, pattern):
    text = SABL.read_text()
    cell = text.index(f"cell ({AND2})")
    assert text.count(old, cell, text.index(f"cell ({XOR2})")) == 1
    at = text.index(old, cell)
    path = rewrite(tmp_path, text[:at] + new + text[at + len(old):])
    assert_fails(root, tmp_path, path, pattern)


@pytest.mark.parametrize("pin, timing_type, pattern", [
    ("Y", "clear", "no clear arc CLK -> Y"),
    ("Y_N", "rising_edge", "no rising_edge arc CLK -> Y_N"),
    ("A", "hold_rising", "no hold_rising arc CLK -> A"),
    ("B_N", "setup_rising", "no setup_rising arc CLK -> B_N"),
])
def test_arc_missing(root, tmp_path, pin, timing_type, pattern):
    text = SABL.read_text()
    start, end = arc_span(text, pin, timing_type)
    assert_fails(root, tmp_path, rewrite(tmp_path, text[:start] + text[end:]), pattern)


def test_table_missing(root, tmp_path):
    text = SABL.read_text()
    start, end = arc_span(text, "Y", "clear")
    arc = text[start:end]
    table = arc[arc.index("                cell_fall"):arc.index("                fall_transition")]
    edited = text[:start] + arc.replace(table, "") + text[end:]
    assert_fails(root, tmp_path, rewrite(tmp_path, edited),
                 "clear arc CLK -> Y has no cell_fall")


def test_data_arc_refused(root, tmp_path):
    text = SABL.read_text()
    start, end = arc_span(text, "Y", "rising_edge")
    data = (text[start:end].replace('related_pin : "CLK"', 'related_pin : "A"')
            .replace("timing_type : rising_edge", "timing_type : combinational"))
    edited = text[:end] + data + text[end:]
    assert_fails(root, tmp_path, rewrite(tmp_path, edited),
                 "takes no combinational arc A -> Y")


def test_constraint_shape_refused(root, tmp_path):
    path = garble(tmp_path, 'rise_constraint (scalar) {\n                    values ("0.0123");',
                  'rise_constraint (atr_constraint_template) {\n'
                  '                    index_1 ("0.01, 0.1, 1.5");\n'
                  '                    index_2 ("0.01, 0.1, 1.5");\n'
                  '                    values ("0.01, 0.01, 0.01", "0.01, 0.01, 0.01", '
                  '"0.01, 0.01, 0.01");')
    assert_fails(root, tmp_path, path, "rise_constraint of setup_rising arc CLK -> A is 3 by 3")


@pytest.mark.parametrize("old, new, pattern", [
    ("min_pulse_width_high : 0.25;", "", "clock CLK has no min_pulse_width_high"),
    ("min_pulse_width_low : 0.20;", "min_pulse_width_low : fast;", "is not a number"),
    ("clock : true;", "clock : false;", "pin CLK is not marked clock : true"),
])
def test_clock_pin_garbled(root, tmp_path, old, new, pattern):
    text = SABL.read_text()
    at = text.index(old)
    assert_fails(root, tmp_path, rewrite(tmp_path, text[:at] + new + text[at + len(old):]),
                 pattern)


def test_liberty_missing(root, tmp_path):
    assert_fails(root, tmp_path, tmp_path / "nokit_tt_025C_1v80.lib", "no such Liberty file")


def test_liberty_garbled(root, tmp_path):
    text = SABL.read_text()
    at = text.index(f"cell ({AND2})")
    path = rewrite(tmp_path, text[:at] + "cell (" + text[at + len(f"cell ({AND2})"):])
    assert_fails(root, tmp_path, path, "unclosed argument list of 'cell'")


@pytest.mark.parametrize("text, message", [
    ('kind = "sabl"\ninputs = ["A", "A_N"]\n[outputs]\nY = "A"\n', "needs clock"),
    ('kind = "sabl"\ninputs = ["A"]\nclock = "A"\n[outputs]\nY = "A"\n',
     "clock A is also a data pin"),
    ('kind = "sabl"\ninputs = ["A"]\nclock = "CLK"\npairs = [["A", "Z"]]\n[outputs]\nY = "A"\n',
     "pairs must hold every data pin exactly once"),
    ('kind = "sabl"\ninputs = ["A", "A_N"]\nclock = "CLK"\npairs = [["A", "Y"], ["A_N", "Y_N"]]\n'
     '[outputs]\nY = "A"\nY_N = "A_N"\n', "joins an input to an output"),
    ('kind = "static"\ninputs = ["A"]\nclock = "CLK"\n[outputs]\nY = "!A"\n',
     "only a sabl cell has a clock"),
])
def test_description_garbled(tmp_path, text, message):
    root = project(tmp_path)
    (root / "cells" / AND2 / f"{AND2}.toml").write_text(text)
    with pytest.raises(cells.CellError, match=message):
        cells.load(AND2, root)


# Two-gate cascade

def faults(lines: list[list[str]]) -> list[str]:
    """Cycles in which a pair is wrong by the end of its evaluation, or not
    (0, 0) by the end of its precharge."""
    found = ["the run timed out"] if ["timeout"] in lines else []
    evaluations = {int(line[1]): line[2:] for line in lines if line[0] == "evaluate"}
    precharges = {int(line[1]): line[2:] for line in lines if line[0] == "precharge"}
    for vector in range(8):
        a, b, c = vector >> 2 & 1, vector >> 1 & 1, vector & 1
        x = a ^ b
        y = x & c
        expected = [str(bit) for bit in (a, b, c, x, 1 - x, y, 1 - y)]
        if evaluations.get(vector) != expected:
            found.append(f"vector {vector}: A B C X X_N Y Y_N {evaluations.get(vector)}, "
                         f"expected {expected}")
    for vector in range(-1, 8):
        if precharges.get(vector) != ["0"] * 4:
            found.append(f"precharge after {vector}: X X_N Y Y_N {precharges.get(vector)}")
    return found


def rise_delays(models: dict[str, Path]) -> dict[str, float]:
    """The clock-to-rail rise delay of each cascade net, from the models."""
    nets = {XOR2: {"Y": "X", "Y_N": "X_N"}, AND2: {"Y": "Y", "Y_N": "Y_N"}}
    delays = {}
    for name, path in models.items():
        for pin, rise in re.findall(r"\(CLK => (\w+)\)\s*= \(([0-9.]+),", path.read_text()):
            delays[nets[name][pin]] = float(rise)
    return delays


def test_cascade_evaluates_in_phase(models, tmp_path):
    lines = simulate(tmp_path, models[XOR2], models[AND2], BENCH, options=SPECIFY)
    assert faults(lines) == []

    # every rail that rises does so inside its own evaluation half
    arrivals = [(int(line[1]), line[2], float(line[3])) for line in lines if line[0] == "arrive"]
    assert {vector for vector, _, _ in arrivals} == set(range(8))
    delays = rise_delays(models)
    for vector, net, time in arrivals:
        assert delays[net] - 1e-6 <= time < HALF_PERIOD, (vector, net, time)


def flop_form(text: str) -> str:
    """The model as its ff groups alone give it: each rail loaded when CLK
    rises and cleared when it falls."""
    pattern = re.compile(r"^    assign (\w+)\s*= CLK & \((.*)\);$", re.M)
    variant, count = pattern.subn(
        lambda match: (f"    reg {match[1]}_state = 1'b0;\n"
                       f"    always @(posedge CLK or negedge CLK)\n"
                       f"        {match[1]}_state <= CLK ? ({match[2]}) : 1'b0;\n"
                       f"    assign {match[1]} = {match[1]}_state;"),
        text)
    assert count == 2
    return variant


def test_flop_form_fails_cascade(models, tmp_path):
    sources = []
    for name, path in models.items():
        sources.append(tmp_path / path.name)
        sources[-1].write_text(flop_form(path.read_text()))
    lines = simulate(tmp_path, *sources, BENCH, options=SPECIFY)

    # The ports rise 50 ps after CLK, so the XOR loads the spacer and both
    # gates keep (0, 0) through every evaluation.
    found = faults(lines)
    assert [fault.split(":")[0] for fault in found] == [f"vector {k}" for k in range(8)]
    evaluations = [line[2:] for line in lines if line[0] == "evaluate"]
    assert len(evaluations) == 8
    assert all(values[3:] == ["0", "0", "0", "0"] for values in evaluations)
