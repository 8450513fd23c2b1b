# ---------------------------------------------------------------------------
# test_precharge.py -- precharge check on written traces and netlists
# ---------------------------------------------------------------------------
from __future__ import annotations

import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from atrail import libread, precharge

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "precharge"
LIBERTY = ROOT / "lib" / "atr__tt_025C_1v80.lib"
MODELS = ROOT / "verilog"
BLOCK = ROOT / "block" / "atr_sbox.v"
BLOCK_PAIRS = ROOT / "block" / "atr_sbox.pairs"
FAULT = ROOT / "tests" / "faults" / "precharge_y_n_high.patch"

STATIC_LIBERTY = CASES / "static.lib"
LIMIT = 50_000  # fs, the largest delay of both cells of static.lib


def written_cases() -> dict[str, str]:
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.cases()


@pytest.fixture(scope="session")
def traces(tmp_path_factory) -> Path:
    """The written traces, made afresh for each run: no waveform is committed."""
    folder = tmp_path_factory.mktemp("traces")
    for name, text in written_cases().items():
        (folder / name).write_text(text)
    return folder


@pytest.fixture
def check(traces):
    def judge(name: str, pairs: str = "static.pairs", cycles: int = 3) -> precharge.Result:
        trace = precharge.read_vcd(traces / name)
        return precharge.judge(trace, precharge.read_pairs(CASES / pairs), cycles,
                               liberty=STATIC_LIBERTY)
    return judge


def failures(result: precharge.Result) -> dict[str, list[str]]:
    found = {verdict.pair.name: verdict.failures for verdict in result.verdicts
             if verdict.failures}
    if result.failures:
        found["trace"] = result.failures
    return found


def command(*arguments) -> list[str]:
    return [str(argument) for argument in arguments]


# ---------------------------------------------------------------------------
# written traces
# ---------------------------------------------------------------------------
def test_good_trace_passes(check):
    result = check("pass.vcd")
    assert result.passed, failures(result)
    assert len(result.cycles) == 3
    static = result.verdicts[1]
    assert static.limit == LIMIT
    # the 30 ps windows, one of them over the closing precharge end, and
    # not the x before the first capture
    assert static.longest == (16_040_000, 30_000)


def test_held_high_fails(check):
    result = check("held_high.vcd")
    assert not result.passed
    found = failures(result)["a a_n"]
    assert found[0] == "cycle 1 evaluation end (16.0000 ns): (1, 1), expected exactly one rail high"
    assert found[1] == "cycle 2 precharge end (20.0000 ns): (1, 1), expected (0, 0)"


def test_every_vector_passes(check):
    result = check("vectors_256.vcd", "precharged.pairs", 256)
    assert result.passed, failures(result)
    assert len(result.cycles) == 256


def test_short_trace_fails(check):
    result = check("vectors_255.vcd", "precharged.pairs", 256)
    assert failures(result) == {
        "trace": ["the trace holds 255 whole cycles of CLK, fewer than the 256 vectors need"]}


@pytest.mark.parametrize("name, passed", [("window_50.vcd", True), ("window_51.vcd", False),
                                          ("window_high_51.vcd", False)])
def test_static_window_against_limit(name, passed, check):
    result = check(name)
    assert result.passed == passed, failures(result)
    assert result.verdicts[1].longest[1] == (50_000 if passed else 51_000)
    if not passed:
        state = "(1, 1)" if "high" in name else "(0, 0)"
        assert failures(result) == {"q q_n": [
            f"{state} for 0.0510 ns from 16.0400 ns, longer than the 0.0500 ns of fall_first"]}


@pytest.mark.parametrize("name, pair, message", [
    ("x_judged.vcd", "a a_n", "cycle 1 evaluation end (16.0000 ns): a is x"),
    ("z_judged.vcd", "a a_n", "cycle 2 precharge end (20.0000 ns): a_n is z"),
    ("static_x.vcd", "q q_n", "phase end at 20.0000 ns: q is x"),
])
def test_unknown_at_judged_time_fails(name, pair, message, check):
    assert failures(check(name)) == {pair: [message]}


def test_unknown_between_judged_times_passes(check):
    result = check("x_between.vcd")
    assert result.passed, failures(result)


def test_partner_missing_from_trace(check):
    assert failures(check("no_partner.vcd")) == {"a a_n": ["a is in the trace without its partner a_n"]}


def test_pair_missing_from_trace(check):
    assert failures(check("pass.vcd", "order.pairs")) == {
        "b b_n": ["b is not in the trace", "b_n is not in the trace"]}


def test_partner_missing_from_pair_list():
    with pytest.raises(precharge.PrechargeError, match=r"single.pairs:2: net q has no partner"):
        precharge.read_pairs(CASES / "single.pairs")


@pytest.mark.parametrize("name, cycle, start", [("order_first.vcd", 0, 16_040_000),
                                                ("order_last.vcd", 2, 24_040_000)])
def test_greatest_in_both_orders(name, cycle, start, check):
    result = check(name, "order.pairs")
    assert result.passed, failures(result)
    # b carries a 0 in cycles 0 and 2, so its false rail rises
    assert result.settle["evaluation"] == (900_000, "b_n", cycle)
    assert result.verdicts[2].longest == (start, 40_000)


@pytest.mark.parametrize("cell", ["fall_first", "rise_first"])
def test_largest_liberty_delay_in_both_orders(cell):
    assert precharge.largest_delay(libread.read(STATIC_LIBERTY), cell) == LIMIT


def test_driver_without_delay_fails():
    with pytest.raises(precharge.PrechargeError, match="cell no_arcs has no cell_rise or cell_fall"):
        precharge.largest_delay(libread.read(STATIC_LIBERTY), "no_arcs")


def test_driver_not_in_liberty(tmp_path, traces):
    pairs = tmp_path / "nokit.pairs"
    pairs.write_text("q q_n static nokit_inv_1\n")
    with pytest.raises(precharge.PrechargeError, match="no cell nokit_inv_1"):
        precharge.judge(precharge.read_vcd(traces / "pass.vcd"), precharge.read_pairs(pairs), 3,
                        liberty=STATIC_LIBERTY)


def test_garbled_trace(traces):
    with pytest.raises(precharge.PrechargeError, match=r"no \$enddefinitions"):
        precharge.read_vcd(traces / "garbled.vcd")


def test_missing_trace(tmp_path):
    with pytest.raises(precharge.PrechargeError, match="no trace"):
        precharge.read_vcd(tmp_path / "nokit.vcd")


@pytest.mark.parametrize("old, new, message", [
    ("$timescale 1ps $end", "", r"no \$timescale"),
    ("$timescale 1ps $end", "$timescale 3ps $end", "timescale '3ps' is not read"),
    ("#12000\n", "#12x00\n", "time '#12x00' is not read"),
    ("#12000\n", "#3000\n", "time #3000 goes back"),
    ("#12000\n1!", "#12000\n1?", "code \\? is not declared"),
    ("#12000\n1!", "#12000\n7!", "value change '7!' is not read"),
    ("$var wire 1 \" a $end", "$var wire 1 \" a", r"\$var has no \$end before \$var"),
    ("$upscope $end\n$upscope $end", "$upscope $end", "scope tb is never closed"),
    ("#0\n", "", "value change before the first time"),
    ("$enddefinitions $end", "$enddefinitions $end\n$var", r"unexpected '\$var' among"),
])
def test_garbled_variants(tmp_path, old, new, message, traces):
    text = (traces / "pass.vcd").read_text()
    assert old in text
    path = tmp_path / "garbled.vcd"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(precharge.PrechargeError, match=message):
        precharge.read_vcd(path)


def test_comment_is_free_text(tmp_path, traces):
    path = tmp_path / "comment.vcd"
    path.write_text((traces / "pass.vcd").read_text().replace(
        "Generated by", "Its $var and $scope lines were generated by", 1))
    result = precharge.judge(precharge.read_vcd(path), precharge.read_pairs(CASES / "static.pairs"),
                             3, liberty=STATIC_LIBERTY)
    assert result.passed, failures(result)


def test_clock_missing(tmp_path, traces):
    trace = precharge.read_vcd(traces / "pass.vcd")
    with pytest.raises(precharge.PrechargeError, match="clock CLOCK is not in the trace"):
        precharge.judge(trace, precharge.read_pairs(CASES / "static.pairs"), 3, "CLOCK",
                        STATIC_LIBERTY)


def test_clock_unknown(tmp_path, traces):
    path = tmp_path / "clock.vcd"
    path.write_text((traces / "pass.vcd").read_text().replace("#12000\n1!", "#12000\nx!", 1))
    with pytest.raises(precharge.PrechargeError, match=r"clock CLK is x at 12.0000 ns"):
        precharge.judge(precharge.read_vcd(path), precharge.read_pairs(CASES / "static.pairs"), 3,
                        liberty=STATIC_LIBERTY)


@pytest.mark.parametrize("text, message", [
    ("a a_n b\n", "expected TRUE FALSE or TRUE FALSE static CELL"),
    ("a a_n dynamic cell\n", "expected TRUE FALSE or TRUE FALSE static CELL"),
    ("a a_n\nb a\n", "net a is named twice"),
    ("a( a_n\n", "is no net name"),
    ("# nothing\n", "holds no pairs"),
])
def test_garbled_pair_list(tmp_path, text, message):
    path = tmp_path / "garbled.pairs"
    path.write_text(text)
    with pytest.raises(precharge.PrechargeError, match=message):
        precharge.read_pairs(path)


def test_missing_pair_list(tmp_path):
    with pytest.raises(precharge.PrechargeError, match="no pairs file"):
        precharge.read_pairs(tmp_path / "nokit.pairs")


def test_command_line_on_a_trace(capsys, traces):
    code = precharge.main(command("--vcd", traces / "pass.vcd", CASES / "static.pairs",
                                  "--cycles", 3, "--lib", STATIC_LIBERTY))
    text = capsys.readouterr().out
    assert code == 0
    assert "pairs 2 (1 precharged, 1 static), cycles 3, vectors 3, failures 0" in text
    assert text.rstrip().endswith(": PASS")

    code = precharge.main(command("--vcd", traces / "vectors_255.vcd", CASES / "precharged.pairs",
                                  "--cycles", 256))
    text = capsys.readouterr().out
    assert code == 1
    assert "cycles 255, vectors 256, failures 1" in text


def test_command_line_errors(capsys, traces):
    assert precharge.main(command("--vcd", traces / "garbled.vcd", CASES / "static.pairs",
                                  "--cycles", 3)) == 1
    assert "no $enddefinitions" in capsys.readouterr().err
    for arguments in (["--vcd", traces / "pass.vcd", CASES / "static.pairs"],
                      [BLOCK, BLOCK_PAIRS, "--vcd", traces / "pass.vcd", "--cycles", 3],
                      [BLOCK, BLOCK_PAIRS, "--cycles", 3]):
        with pytest.raises(SystemExit) as stop:
            precharge.main(command(*arguments))
        assert stop.value.code == 2


# ---------------------------------------------------------------------------
# netlists through Icarus
# ---------------------------------------------------------------------------
def run(netlist: Path, pairs: Path, out: Path, models: Path = MODELS) -> precharge.Result:
    bench, vcd = precharge.simulate(netlist, precharge.read_pairs(pairs), out, models)
    return precharge.judge(precharge.read_vcd(vcd), precharge.read_pairs(pairs), bench.vectors,
                           liberty=LIBERTY)


def test_generated_block_passes(tmp_path, capsys):
    code = precharge.main(command(BLOCK, BLOCK_PAIRS, "--out", tmp_path, "--lib", LIBERTY))
    text = capsys.readouterr().out
    assert code == 0, text
    assert "pairs 20 (20 precharged, 0 static), cycles 256, vectors 256, failures 0" in text
    assert (tmp_path / "precharge.txt").read_text() in text
    assert "note: Icarus applies none of the" in text

    # every net of every pair, and the clock, is in the trace
    trace = precharge.read_vcd(tmp_path / "trace.vcd")
    nets = {net for pair in precharge.read_pairs(BLOCK_PAIRS) for net in (pair.true, pair.false)}
    assert set(trace.variables) == nets | {"CLK"}


def test_broken_model_fails(tmp_path):
    models = tmp_path / "verilog"
    shutil.copytree(MODELS, models)
    subprocess.run(["patch", "-p1"], input=FAULT.read_text(), cwd=tmp_path, check=True,
                   text=True, capture_output=True)
    result = run(BLOCK, BLOCK_PAIRS, tmp_path / "run", models)
    found = failures(result)
    xor_outputs = {f"{name} {name}_n" for name in ("x0", "x1", "x2", "x3", "y0", "y1", "y2", "y3")}
    assert set(found) == xor_outputs
    pattern = re.compile(r"cycle \d+ precharge end \([0-9.]+ ns\): \(0, 1\), expected \(0, 0\)")
    for messages in found.values():
        assert len(messages) == 257
        assert all(pattern.fullmatch(message) for message in messages)


def delays(cell: str, path: str) -> tuple[float, float]:
    """(rise, fall) of one specify path of a committed model, in ns."""
    text = (MODELS / f"{cell}.v").read_text()
    match = re.search(rf"\({re.escape(path)}\)\s*= \(([0-9.]+), ([0-9.]+)\)", text)
    assert match, f"no path {path} in the model of {cell}"
    return float(match[1]), float(match[2])


def test_figures_against_the_models(tmp_path):
    """The AND2 of the chain is clocked through two buffers, so its last rail
    rises two buffer rises and its CLK-to-Y rise after CLK, and clears two
    buffer falls and its CLK-to-Y_N fall after CLK falls.  s_n rises one
    inverter rise after s falls, which is the longest window of that pair."""
    result = run(CASES / "chain.v", CASES / "chain.pairs", tmp_path)
    assert result.passed, failures(result)

    buffer = delays("atr_clkbuf_4", "A => X")
    true, false = delays("atr_sabl_and2_1", "CLK => Y"), delays("atr_sabl_and2_1", "CLK => Y_N")
    evaluation, net, _ = result.settle["evaluation"]
    assert net == "y"
    assert evaluation == round((2 * buffer[0] + true[0]) * 1e6)
    precharge_delay, net, _ = result.settle["precharge"]
    assert net == "y_n"
    assert precharge_delay == round((2 * buffer[1] + false[1]) * 1e6)

    static = result.verdicts[3]
    assert static.longest[1] == round(delays("atr_inv_1", "A => Y")[0] * 1e6)
    assert static.limit == precharge.largest_delay(libread.read(LIBERTY), "atr_inv_1")


@pytest.mark.parametrize("pairs, message", [
    ("a a_n\nb b_n\ny y_n\ns s_n static atr_clkbuf_4\n",
     "static pair s s_n names atr_clkbuf_4, and s is driven by atr_inv_1"),
    ("a a_n\nb b_n\ny y_n\nc c_n\n", "net c of pair c c_n is not in the netlist"),
    ("a a_n\ny y_n\n", "input port b is in no pair"),
    ("a a_n\nb y\n", "pair b y joins an input port to the output port y"),
    ("a a_n static atr_inv_1\nb b_n\n", "input pair a a_n is marked static"),
])
def test_netlist_refused(tmp_path, pairs, message):
    path = tmp_path / "chain.pairs"
    path.write_text(pairs)
    with pytest.raises(precharge.PrechargeError, match=re.escape(message)):
        precharge.simulate(CASES / "chain.v", precharge.read_pairs(path), tmp_path / "run")


def test_model_missing(tmp_path):
    models = tmp_path / "verilog"
    shutil.copytree(MODELS, models)
    (models / "atr_inv_1.v").unlink()
    with pytest.raises(precharge.PrechargeError, match="cell atr_inv_1 has no model"):
        precharge.simulate(CASES / "chain.v", precharge.read_pairs(CASES / "chain.pairs"),
                           tmp_path / "run", models)


def test_netlist_missing(tmp_path):
    with pytest.raises(precharge.PrechargeError, match="no netlist"):
        precharge.simulate(tmp_path / "nokit.v", precharge.read_pairs(BLOCK_PAIRS), tmp_path)


def test_netlist_garbled(tmp_path):
    path = tmp_path / "chain.v"
    path.write_text((CASES / "chain.v").read_text().replace("endmodule", ""))
    with pytest.raises(precharge.PrechargeError, match="no endmodule|file ends"):
        precharge.simulate(path, precharge.read_pairs(CASES / "chain.pairs"), tmp_path / "run")


def test_model_that_fails_to_compile(tmp_path):
    models = tmp_path / "verilog"
    shutil.copytree(MODELS, models)
    model = models / "atr_inv_1.v"
    model.write_text(model.read_text().replace("assign Y = ~A;", "assign Y = ~;"))
    with pytest.raises(precharge.PrechargeError, match="iverilog failed"):
        precharge.simulate(CASES / "chain.v", precharge.read_pairs(CASES / "chain.pairs"),
                           tmp_path / "run", models)
