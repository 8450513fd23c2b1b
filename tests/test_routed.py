# ---------------------------------------------------------------------------
# test_routed.py -- rail pairs of a routed block, structurally
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from atrail import routed

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "routed"
CLEAN = CASES / "clean.v"
PAIRS = CASES / "clean.pairs"


def run(capsys, netlist: Path, pairs: Path = PAIRS, *options) -> tuple[int, list[str], str]:
    status = routed.main([str(netlist), str(pairs), *options])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def rows(lines: list[str]) -> dict[str, tuple[str, str]]:
    """Result and text of each pair line, by its two nets."""
    found = {}
    for line in lines[1:-1]:
        match = re.match(r"(pass|FAIL)  (\S+) (\S+)\s+(.*)", line)
        if match:
            result, first, second, text = match.groups()
            found[f"{first} {second}"] = (result, text)
    return found


# ---------------------------------------------------------------------------
# blocks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["clean", "supplies"])
def test_clean_block_passes(capsys, case):
    status, lines, error = run(capsys, CASES / f"{case}.v")
    assert status == 0, error
    assert rows(lines) == {
        "d d_n": ("pass", "driven by input ports, 1 load"),
        "k k_n": ("pass", "driven by input ports, 2 loads"),
        "x x_n": ("pass", "driven by u_add (atr_sabl_xor2_1) Y/Y_N, 1 load"),
        "y y_n": ("pass", "driven by u_sbox (atr_sabl_and2_1) Y/Y_N, 1 load"),
    }
    assert lines[-1] == f"block atr_routed_{case}: all 4 pairs pass"


def test_fillers_and_taps_are_left_out():
    graph = routed.connect(routed.read_netlist(CASES / "supplies.v"))
    ends = [end for net in (*graph.drivers.values(), *graph.loads.values()) for end in net]
    assert {end.instance for end in ends} == {None, "u_add", "u_sbox"}

    # the tap's and filler's supply pins are read, and no signal net holds one
    tapped = {end.instance for net in graph.supplies.values() for end in net}
    assert tapped == {"u_add", "u_sbox", "TAP_0", "FILLER_0_0"}
    assert set(graph.supplies) == {"VPWR", "VGND"}


def test_rail_swap_at_an_input_passes(capsys):
    status, lines, _ = run(capsys, CASES / "swap.v")
    assert status == 0
    assert rows(lines)["x x_n"] == ("pass", "driven by u_add (atr_sabl_xor2_1) Y/Y_N, 1 load, 1 swapped")


def test_escaped_names(capsys):
    status, lines, error = run(capsys, CASES / "escaped.v", CASES / "escaped.pairs")
    assert status == 0, error
    found = rows(lines)
    assert list(found) == ["data[3] data_n[3]", "key[3] key_n[3]", "key[0] key_n[0]",
                           "u_add.x[3] u_add.x_n[3]", "y y_n"]
    assert found["u_add.x[3] u_add.x_n[3]"] == (
        "pass", "driven by u_add.g[3] (atr_sabl_xor2_1) Y/Y_N, 1 load")

    # \key_n [0] is bit 0 of the bus key_n, and \clk the port clk
    graph = routed.connect(routed.read_netlist(CASES / "escaped.v"))
    assert [str(end) for end in graph.loads["key_n[0]"]] == ["u_sbox/B_N (atr_sabl_and2_1)"]
    assert len(graph.loads["clk"]) == 2


@pytest.mark.parametrize("case, pair, reason", [
    ("buffer_load_side", "x x_n",
     "x enters rebuffer1/A (atr_inv_1), a pin with no partner; "
     "x_n enters u_sbox/A_N (atr_sabl_and2_1) and x does not enter A of u_sbox"),
    ("buffer_driver_side", "x x_n",
     "x is driven by rebuffer2/Y (atr_inv_1) and x_n by u_add/Y_N (atr_sabl_xor2_1), "
     "of two cell types"),
    ("extra_load", "x x_n",
     "x_n enters u_probe/A (atr_inv_1), a pin with no partner; x and x_n have 1 and 2 loads"),
])
def test_unbalanced_rail_fails(capsys, case, pair, reason):
    status, lines, _ = run(capsys, CASES / f"{case}.v")
    assert status == 1
    found = rows(lines)
    assert found[pair] == ("FAIL", reason)
    assert [result for name, (result, _) in found.items() if name != pair] == ["pass"] * 3


@pytest.mark.parametrize("case, net, pin", [
    ("buffer_load_side", "net2", "u_sbox/A (atr_sabl_and2_1)"),
    ("buffer_driver_side", "net1", "u_add/Y (atr_sabl_xor2_1)"),
])
def test_net_behind_a_buffer_is_in_no_pair(capsys, case, net, pin):
    _, lines, _ = run(capsys, CASES / f"{case}.v")
    assert f"FAIL  {net:<7}{net} is on paired pin {pin} and in no pair of {PAIRS}" in lines
    assert lines[-1] == f"block atr_routed_{case}: 1 of 4 pairs FAIL, 1 net on paired pins in no pair"


def test_rails_into_two_instances_fail(capsys):
    status, lines, _ = run(capsys, CASES / "split.v", CASES / "split.pairs")
    assert status == 1
    found = rows(lines)
    assert found["x x_n"] == ("FAIL", "x enters u_left/A (atr_sabl_and2_1) and x_n does not enter "
                              "A_N of u_left; x_n enters u_right/A_N (atr_sabl_and2_1) and x does "
                              "not enter A of u_right")
    assert found["z z_n"][0] == "FAIL"
    assert [found[pair][0] for pair in ("d d_n", "k k_n", "y0 y0_n", "y1 y1_n")] == ["pass"] * 4
    assert lines[-1] == "block atr_routed_split: 2 of 6 pairs FAIL, 0 nets on paired pins in no pair"


def test_pair_left_out_of_the_file_fails(capsys):
    pairs = CASES / "missing_pair.pairs"
    status, lines, _ = run(capsys, CLEAN, pairs)
    assert status == 1
    assert lines[-3:] == [
        f"FAIL  x      x is on paired pins u_add/Y (atr_sabl_xor2_1), u_sbox/A (atr_sabl_and2_1) "
        f"and in no pair of {pairs}",
        f"FAIL  x_n    x_n is on paired pins u_add/Y_N (atr_sabl_xor2_1), u_sbox/A_N (atr_sabl_and2_1) "
        f"and in no pair of {pairs}",
        "block atr_routed_clean: 0 of 3 pairs FAIL, 2 nets on paired pins in no pair",
    ]


# ---------------------------------------------------------------------------
# limits
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def limits():
    return routed.connect(routed.read_netlist(CASES / "limits.v"))


# pair of limits.v, and its reasons (none when it passes) or its pass text
LIMITS = [
    ("p p_n",   "driven by input ports, 2 loads"),
    ("y y_n",   "driven by u_pass (atr_sabl_and2_1) Y/Y_N, 1 load"),
    ("nd nd_n", ["nd has no driver"]),
    ("nd_n nd", ["nd has no driver"]),
    ("dd dd_n", ["dd has 2 drivers (u_first/Y (atr_sabl_and2_1), u_second/Y (atr_sabl_and2_1))"]),
    ("dd_n dd", ["dd has 2 drivers (u_first/Y (atr_sabl_and2_1), u_second/Y (atr_sabl_and2_1))"]),
    ("q q_n",   ["q has 2 drivers (port q, u_port/Y (atr_sabl_and2_1))"]),
    ("m m_n",   ["m is driven by port m and m_n by u_mixed/Y_N (atr_sabl_and2_1)"]),
    ("m_n m",   ["m_n is driven by u_mixed/Y_N (atr_sabl_and2_1) and m by port m"]),
    ("i0 i0_n", ["i0 is driven by u_one/Y (atr_sabl_and2_1) and i0_n by u_other/Y_N (atr_sabl_and2_1)"]),
    ("j0 j0_n", ["j0 is driven by u_xor/Y (atr_sabl_xor2_1) and j0_n by u_one/Y_N (atr_sabl_and2_1), "
                 "of two cell types"]),
    ("w w_n",   ["w and w_n are driven by pins Y_N and Y of u_reversed (atr_sabl_and2_1), "
                 "the rails swapped at the driver"]),
    ("h h_n",   ["h and h_n are driven by pins HI and LO of u_tie (atr_conb_1), which are not one pair"]),
    ("e e_n",   ["e enters u_extra_true/A (atr_sabl_and2_1) and e_n does not enter A_N of u_extra_true",
                 "e and e_n have 2 and 1 loads"]),
    ("f f_n",   ["f_n enters u_extra_false/A_N (atr_sabl_and2_1) and f does not enter A of u_extra_false",
                 "f and f_n have 1 and 2 loads"]),
    ("c c_n",   ["c enters u_inv_true/A (atr_inv_1), a pin with no partner",
                 "c_n enters u_inv_false/A (atr_inv_1), a pin with no partner"]),
    ("v v_n",   "driven by input ports, 1 load, 1 swapped"),
    ("v_n v",   "driven by input ports, 1 load"),
    ("g g_n",   ["g enters u_apart/A (atr_sabl_and2_1) and g_n does not enter A_N of u_apart",
                 "g_n enters u_apart/B_N (atr_sabl_and2_1) and g does not enter B of u_apart"]),
    ("s s_n",   ["s_n is on supply pin u_tap/VPB (atr_tap_1)"]),
    ("o o_n",   "driven by u_out (atr_sabl_and2_1) Y/Y_N, 1 load"),
    ("t t_n",   ["t is an output port and t_n is not", "t and t_n have 1 and 0 loads"]),
    ("t_n t",   ["t_n and t are driven by pins Y_N and Y of u_half (atr_sabl_and2_1), "
                 "the rails swapped at the driver",
                 "t is an output port and t_n is not", "t_n and t have 0 and 1 loads"]),
    ("io io_n", ["io is an inout port, which has no one direction",
                 "io_n is an inout port, which has no one direction"]),
    ("y none",  ["none is not in the netlist"]),
    ("none y",  ["none is not in the netlist"]),
]


@pytest.mark.parametrize("pair, expected", LIMITS, ids=[pair for pair, _ in LIMITS])
def test_limit(limits, pair, expected):
    verdict = routed.check_pair(limits, *pair.split())
    if isinstance(expected, str):
        assert verdict.passed, verdict.reasons
        assert verdict.detail == expected
    else:
        assert not verdict.passed
        assert verdict.reasons == expected


def test_equal_loads_on_unpaired_pins_fail(limits):
    # c and c_n each enter one atr_inv_1 at A, so the load multisets agree;
    # the pair still fails, because the nets behind the inverters are no pair
    types = {net: sorted((end.cell, end.pin) for end in limits.loads[net]) for net in ("c", "c_n")}
    assert types["c"] == types["c_n"] == [("atr_inv_1", "A")]
    assert not routed.check_pair(limits, "c", "c_n").passed


# ---------------------------------------------------------------------------
# top module
# ---------------------------------------------------------------------------
def test_two_top_candidates_fail(capsys):
    netlist = CASES / "two_tops.v"
    status, lines, error = run(capsys, netlist, CASES / "two_tops.pairs")
    assert status == 1 and not lines
    assert (f"error: {netlist} has 2 top-level candidates (atr_routed_first, atr_routed_second); "
            "name one with --top") in error


@pytest.mark.parametrize("top, status", [("atr_routed_first", 0), ("atr_routed_second", 1)])
def test_named_top_is_read(capsys, top, status):
    result, lines, _ = run(capsys, CASES / "two_tops.v", CASES / "two_tops.pairs", "--top", top)
    assert result == status
    assert lines[0].startswith(f"block {top} ")


def test_absent_top_fails(capsys):
    status, _, error = run(capsys, CLEAN, PAIRS, "--top", "atr_routed_other")
    assert status == 1
    assert f"{CLEAN} holds no module atr_routed_other (modules: atr_routed_clean)" in error


def test_hierarchical_top_fails(capsys):
    netlist = CASES / "hierarchical.v"
    status, _, error = run(capsys, netlist, CASES / "two_tops.pairs")
    assert status == 1
    assert (f"{netlist}:33: block atr_routed_hierarchical: instance u_leaf is of module "
            "atr_routed_leaf; the check reads a flat netlist") in error

    # its leaf alone is flat
    assert run(capsys, netlist, CASES / "two_tops.pairs", "--top", "atr_routed_leaf")[0] == 0


# ---------------------------------------------------------------------------
# bad netlists
# ---------------------------------------------------------------------------
def test_missing_semicolon_fails(capsys):
    netlist = CASES / "garbled.v"
    status, lines, error = run(capsys, netlist)
    assert status == 1 and not lines
    assert f"error: {netlist}:27: expected ';' after instance u_add, found 'atr_sabl_and2_1'" in error


CLEAN_TEXT = CLEAN.read_text()

# what is changed in clean.v, into what, and the message
GARBLED = [
    ("unparsed line",      " wire x;\n",            " wire x;\n%% not Verilog\n",      "unexpected character '%'"),
    ("assign",             "endmodule",             " assign y = x;\nendmodule",           "'assign' statements are not read"),
    ("supply net",         " wire x;\n",            " wire x;\n supply1 VPWR;\n",         "'supply1' statements are not read"),
    ("by position",        "atr_tap_1 TAP_1 ();",   "atr_inv_1 u_position (x, y);",       "connections by position are not read"),
    ("no endmodule",       "endmodule",             "",                                    "file ends where endmodule of module atr_routed_clean was expected"),
    ("open comment",       "endmodule",             "endmodule\n/* open",                "comment is never closed"),
    ("attribute",          " wire x;\n",            " (* keep *) wire x;\n",               "unexpected character '*'"),
    ("parameters",         "atr_tap_1 TAP_1 ();",   "atr_tap_1 #(1) TAP_1 ();",            "parameters of atr_tap_1 are not read"),
    ("two in one",         "atr_tap_1 TAP_1 ();",   "atr_tap_1 TAP_1 (), TAP_2 ();",       "several instances in one statement are not read"),
    ("instance array",     "atr_tap_1 TAP_1 ();",   "atr_tap_1 TAP_1 [1:0] ();",           "instance arrays are not read"),
    ("header directions",  "(clk,",                 "(input clk,",                         "port declarations in the header are not read"),
    ("port twice",         "(clk,",                 "(clk,\n    clk,",                      "port clk is listed twice"),
    ("no direction",       " input clk;\n",         "",                                    "port clk has no direction"),
    ("not in header",      " input clk;\n",         " input clk;\n input spare;\n",        "input spare is not in the header"),
    ("direction twice",    " input d;\n",           " input d;\n output d;\n",             "port d is given a direction twice"),
    ("wire twice",         " wire x;\n",            " wire x;\n wire x;\n",                "wire x is declared twice"),
    ("other width",        " output y;\n",          " output y;\n wire [1:0] y;\n",        "y is declared again with another width"),
    ("instance twice",     "atr_tap_1 TAP_1 ();",   "atr_tap_1 TAP_0 ();",                 "instance TAP_0 appears twice"),
    ("pin twice",          ".A(x),\n    .A_N(x_n)", ".A(x),\n    .A(x_n)",                 "pin A is connected twice"),
    ("no semicolon after", ".Y_N(y_n));",           ".Y_N(y_n)) ;;",                       "unexpected ';'"),
    ("missing parenthesis", ".A(x),\n",             ".A(x,\n",                             "expected ')' after the net on pin A of instance u_sbox"),
    ("constant",           ".B_N(k_n),\n    .CLK(clk),\n    .Y(y)", ".B_N(1'b0),\n    .CLK(clk),\n    .Y(y)",
     "constant 1'b0 on pin B_N; constants come from tie cells"),
    ("concatenation",      ".A(x),",                ".A({x}),",                            "concatenation on pin A is not read"),
    ("part select",        ".A(x),",                ".A(x[1:0]),",                         "part select on pin A is not read"),
    ("undeclared",         " wire x_n;\n",          "",                                    "instance u_add, pin Y_N: net x_n is not declared"),
    ("no bus",             ".A(x),",                ".A(x[0]),",                           "instance u_sbox, pin A: x is no bus"),
    ("whole bus",          " wire x;\n",            " wire [1:0] x;\n",                    "instance u_add, pin Y: the whole bus x is on one pin"),
    ("bit outside",        " input d;\n",           " input [1:0] d;\n",                   None),
    ("escaped bit",        " wire x;\n",            " wire x;\n wire [3:0] bus;\n wire \\bus[2] ;\n",
     "escaped net bus[2] is also bit 2 of bus bus"),
    ("unknown cell",       "atr_tap_1 TAP_1 ();",   "atr_nand9_1 u_new (.A(x));",          "instance u_new: cell atr_nand9_1: no description"),
    ("unknown pin",        ".CLK(clk),\n    .Y(y)", ".CK(clk),\n    .Y(y)",                "instance u_sbox: atr_sabl_and2_1 has no pin CK"),
    ("module twice",       "endmodule",             "endmodule\n" + CLEAN_TEXT,            "module atr_routed_clean is defined twice"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in GARBLED],
                         ids=[case[0] for case in GARBLED])
def test_garbled_netlist_fails(tmp_path, capsys, old, new, message):
    assert CLEAN_TEXT.count(old) >= 1
    text = CLEAN_TEXT.replace(old, new, 1)
    if message is None:
        text = text.replace(".A(d),", ".A(d[2]),")
        message = "instance u_add, pin A: bit 2 is outside d[1:0]"
    netlist = tmp_path / "garbled.v"
    netlist.write_text(text)

    status, lines, error = run(capsys, netlist)
    assert status == 1 and not lines
    assert re.search(f"^error: {re.escape(str(netlist))}(:[0-9]+)?: .*{re.escape(message)}", error), error


@pytest.mark.parametrize("text, message", [
    ("",                      "holds no module"),
    ("// only a comment\n",   "holds no module"),
    ("wire x;\n",             "expected 'module', found 'wire'"),
])
def test_netlist_without_module_fails(tmp_path, text, message):
    netlist = tmp_path / "empty.v"
    netlist.write_text(text)
    with pytest.raises(routed.RouteError, match=re.escape(message)):
        routed.read_netlist(netlist)


def test_missing_netlist_fails(tmp_path, capsys):
    status, lines, error = run(capsys, tmp_path / "nokit.v")
    assert status == 1 and not lines
    assert f"error: no netlist {tmp_path / 'nokit.v'}" in error

    # a folder in its place cannot be read
    status, _, error = run(capsys, tmp_path)
    assert status == 1 and f"error: {tmp_path} cannot be read" in error


# ---------------------------------------------------------------------------
# bad pairs files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("case, message", [
    ("garbled",  "garbled.pairs:3: expected TRUE FALSE, found 'k k_n x x_n'"),
    ("partner",  "partner.pairs:4: net x has no partner"),
    ("twice",    "twice.pairs:5: net x_n is named twice (first on line 4)"),
    ("empty",    "empty.pairs holds no pairs"),
])
def test_bad_pairs_file_fails(capsys, case, message):
    status, lines, error = run(capsys, CLEAN, CASES / f"{case}.pairs")
    assert status == 1 and not lines
    assert f"error: {CASES / message}" in error


@pytest.mark.parametrize("line, message", [
    ("x x",      "net x is named twice (first on line 1)"),
    ("x( x_n",   "'x(' is no net name"),
    ("x x_n;",   "'x_n;' is no net name"),
    ("\\ x_n",   "'' is no net name"),
])
def test_garbled_pair_line_fails(tmp_path, line, message):
    pairs = tmp_path / "bad.pairs"
    pairs.write_text(f"{line}\n")
    with pytest.raises(routed.RouteError, match=f"{re.escape(str(pairs))}:1: {re.escape(message)}"):
        routed.read_pairs(pairs)


def test_escaped_pair_names_lose_their_backslash(tmp_path):
    pairs = tmp_path / "escaped.pairs"
    pairs.write_text("# escaped\n\n\\u_add.x[3] u_add.x_n[3]\n")
    assert routed.read_pairs(pairs) == [("u_add.x[3]", "u_add.x_n[3]")]


def test_missing_pairs_file_fails(tmp_path, capsys):
    status, lines, error = run(capsys, CLEAN, tmp_path / "nokit.pairs")
    assert status == 1 and not lines
    assert f"error: no pairs file {tmp_path / 'nokit.pairs'}" in error

    status, _, error = run(capsys, CLEAN, tmp_path)
    assert status == 1 and f"error: {tmp_path} cannot be read" in error


def test_generated_block_netlist_passes(capsys):
    netlist, pairs = ROOT / "block" / "atr_sbox.v", ROOT / "block" / "atr_sbox.pairs"
    assert routed.main([str(netlist), str(pairs), "--top", "atr_sbox"]) == 0
    assert "all 20 pairs pass" in capsys.readouterr().out


@pytest.mark.parametrize("directive, status", [
    ("`timescale 1ns/1ps", 0), ("`default_nettype none", 0), ("`define WIDTH 4", 1),
])
def test_compiler_directives(tmp_path, capsys, directive, status):
    text = (ROOT / "block" / "atr_sbox.v").read_text()
    text = re.sub(r"^`.*$", "", text, flags=re.M)
    netlist = tmp_path / "block.v"
    netlist.write_text(directive + "\n" + text)
    assert routed.main([str(netlist), str(ROOT / "block" / "atr_sbox.pairs"), "--top", "atr_sbox"]) == status
