# ---------------------------------------------------------------------------
# test_cascade.py -- chain choice, wire loads and estimate of the cascade bench
# ---------------------------------------------------------------------------
from __future__ import annotations

import dataclasses
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from atrail import block, cascade, libread

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cascade"
BLOCK_CASES = ROOT / "tests" / "cases" / "block"
NETWORK = ROOT / "block" / "network.toml"
SMALL = CASES / "small.spef"
TYPICAL = ROOT / "lib" / "atr__tt_025C_1v80.lib"
BUILD = ROOT / "build"

# input capacitance in pF of atr_sabl_and2_1, as the committed tt Liberty gives it


def pin_capacitance(cell: str, pin: str) -> float:
    """A pin's capacitance as the committed Liberty states it, in pF."""
    for group in libread.read(TYPICAL).cell(cell).children("pin"):
        if group.name == pin:
            return group.number("capacitance")
    raise AssertionError(f"no pin {pin} of {cell} in {TYPICAL}")


AND2_A = pin_capacitance("atr_sabl_and2_1", "A")
AND2_A_N = pin_capacitance("atr_sabl_and2_1", "A_N")


@pytest.fixture(scope="module")
def typical():
    return libread.read(TYPICAL)


@pytest.fixture(scope="module")
def network():
    return block.read(NETWORK)


def reversed_gates(network: block.Network) -> block.Network:
    return dataclasses.replace(network, gates=tuple(reversed(network.gates)))


# ---------------------------------------------------------------------------
# chain choice
# ---------------------------------------------------------------------------
def test_every_five_gate_chain_of_the_sbox(network):
    assert cascade.longest_chains(network) == [
        ("add1", "round1_nor", "round1_xor", "round3_nor", "round3_xor"),
        ("add2", "round0_nor", "round0_xor", "round2_nor", "round2_xor"),
        ("add2", "round0_nor", "round0_xor", "round3_nor", "round3_xor"),
        ("add2", "round1_nor", "round1_xor", "round3_nor", "round3_xor"),
        ("add3", "round0_nor", "round0_xor", "round2_nor", "round2_xor"),
        ("add3", "round0_nor", "round0_xor", "round3_nor", "round3_xor"),
    ]
    assert cascade.longest_chains(reversed_gates(network)) == cascade.longest_chains(network)


@pytest.mark.parametrize("case", ["chain_long_first", "chain_long_last", "chain_a", "chain_b"])
def test_longer_chain_in_both_orders(case):
    network = block.read(BLOCK_CASES / f"{case}.toml")
    expected = {"chain_long_first": [("g1", "g2")], "chain_long_last": [("g1", "g2")],
                "chain_a": [("g1", "g2", "g3")], "chain_b": [("g1", "g2", "g3")]}[case]
    assert cascade.longest_chains(network) == expected


def tie_loads(heavy: str, extra: float) -> dict[str, float]:
    """Every rail of the tie case at 2 fF, the driven rails of one chain higher."""
    loads = {rail: 2e-15 for rail in ("p", "p_n", "q", "q_n", "s", "s_n", "r", "r_n",
                                       "a", "a_n", "b", "b_n", "c", "c_n", "d", "d_n")}
    loads[heavy] += extra
    return loads


@pytest.mark.parametrize("heavy, chosen", [("p", ("g1", "g2")), ("r_n", ("g3", "g4"))])
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_tie_goes_to_the_heavier_chain(heavy, chosen, order):
    network = block.read(CASES / "tie.toml")
    if order == "reversed":
        network = reversed_gates(network)
    chains = cascade.longest_chains(network)
    assert chains == [("g1", "g2"), ("g3", "g4")]
    # a chain's rails carry 8 fF, and a share of 1e-9 of that (8e-24 F) is a tie
    assert cascade.choose(network, chains, tie_loads(heavy, 1.6e-23)) == chosen
    assert cascade.choose(network, chains[::-1], tie_loads(heavy, 1.6e-23)) == chosen


@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_equal_loads_go_by_instance_names(order):
    network = block.read(CASES / "tie.toml")
    if order == "reversed":
        network = reversed_gates(network)
    chains = cascade.longest_chains(network)
    assert cascade.choose(network, chains, tie_loads("p", 0.0)) == ("g1", "g2")
    assert cascade.choose(network, chains, tie_loads("p", 4e-24)) == ("g1", "g2")
    assert cascade.choose(network, chains, tie_loads("s", 4e-24)) == ("g1", "g2")


def test_chain_without_a_load_fails():
    network = block.read(CASES / "tie.toml")
    loads = tie_loads("p", 0.0)
    del loads["q_n"]
    with pytest.raises(cascade.CascadeError, match="no load for net q_n"):
        cascade.choose(network, cascade.longest_chains(network), loads)


# ---------------------------------------------------------------------------
# vectors
# ---------------------------------------------------------------------------
CHAIN = ("add2", "round0_nor", "round0_xor", "round3_nor", "round3_xor")


def x_values(vector) -> dict[str, int]:
    return {f"x{bit}": vector.rails[f"x{bit}"] for bit in range(4)}


def test_vectors_carry_the_chain_through_every_nor(network):
    # round0_nor takes x2 on its B pair and waits for it whatever x3 is;
    # round3_nor takes y3 on its A pair and waits for it only with y2 low,
    # so x3 = NOR(x2, x1), and x2, x1 and x0 then set every rising rail:
    # eight patterns
    found = cascade.vectors(network, CHAIN, held=[])
    assert len(found) == 8
    for vector in found:
        values = x_values(vector)
        assert values["x3"] == 1 - (values["x2"] | values["x1"])
    patterns = {(values["x2"], values["x1"], values["x0"])
                for values in map(x_values, found)}
    assert len(patterns) == 8


@pytest.mark.parametrize("x3, x2, x1, rails", [
    # x2 = 1 rises on x2, round0_nor gives t0 = 0 on t0_n, y3 = x0 ^ t0 = 0
    (0, 1, 1, ["x2", "t0_n", "y3_n", "t3", "y0_n"]),
    # y2 = x3 ^ NOR(x2, x1) = 1 raises t3_n before y3 arrives
    (1, 1, 1, None),
    # x3 = 1 with x2 at the spacer leaves t0_n low until x2 arrives
    (1, 0, 0, ["x2_n", "t0_n", "y3_n", "t3", "y0"]),
], ids=["carried", "side_input_high", "waits_for_b"])
def test_side_inputs_and_the_chain(network, x3, x2, x1, rails):
    inputs = {signal: 0 for signal in network.inputs} | {"d3": x3, "d2": x2, "d1": x1}
    found = cascade.rising_pins(network, CHAIN, cascade.evaluate(network, inputs))
    if rails is None:
        assert found is None
    else:
        assert [rail for _, rail, _ in found] == rails


def test_rails_follow_the_sbox(network):
    # S4[d ^ k] with y3 the top bit; S4[0x5] = 0xA
    inputs = {signal: 0 for signal in network.inputs} | {"d0": 1, "d2": 1}
    rails = cascade.evaluate(network, inputs)
    assert [rails[f"y{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 1, 0]
    assert all(rails[f"y{bit}"] != rails[f"y{bit}_n"] for bit in range(4))


# ---------------------------------------------------------------------------
# SPEF and wire loads
# ---------------------------------------------------------------------------
def test_small_spef_reads(typical):
    parasitics = cascade.read_spef(SMALL)
    assert sorted(parasitics.nets) == ["p", "p_n", "q"]
    p = parasitics.net("p")
    assert p.total == pytest.approx(3e-15)
    assert [pin.node for pin in p.loads] == ["g2:A"]
    assert p.resistors == [("g1:Y", "p:1", 10.0), ("p:1", "g2:A", 20.0)]
    assert p.coupling == [("p:1", "p_n:1", pytest.approx(0.5e-15))]
    assert parasitics.instances()["g2"] == ("atr_sabl_and2_1", {"A": "p", "A_N": "p_n", "Y": "q"})

    # wire, then the pin of g2, then the port's 5 fF
    assert cascade.net_load(p, typical, 5e-15) == pytest.approx(3e-15 + AND2_A * 1e-12)
    assert cascade.net_load(parasitics.net("p_n"), typical, 5e-15) == pytest.approx(
        2e-15 + AND2_A_N * 1e-12)
    assert cascade.net_load(parasitics.net("q"), typical, 5e-15) == pytest.approx(6.5e-15)


def test_missing_net_fails():
    parasitics = cascade.read_spef(SMALL)
    with pytest.raises(cascade.CascadeError, match=r"small\.spef: no net r in the SPEF"):
        parasitics.net("r")


def test_missing_spef_fails(tmp_path):
    with pytest.raises(cascade.CascadeError, match="no SPEF .*none.spef"):
        cascade.read_spef(tmp_path / "none.spef")


GARBLED = {
    "value": ("3 *1:1 0.0005", "3 *1:1 0.0oo5", r":33: garbled SPEF, '0.0oo5' is not a number"),
    "negative": ("2 *5:A_N 0.0005", "2 *5:A_N -0.0005", r":46: garbled SPEF, '-0.0005' is not"),
    "unmapped": ("*I *4:Y O", "*I *9:Y O", r":28: garbled SPEF, \*9 is not in the name map"),
    "total": ("*D_NET *1 0.003", "*D_NET *1 0.009", r"net p lists 3.0000 fF against its total of 9.0000 fF"),
    "short resistor": ("1 *5:Y q 5", "1 *5:Y q", r"unparsed line '1 \*5:Y q' in net q"),
    "unit": ("*C_UNIT 1 PF", "*C_UNIT 1 XF", r":12: garbled SPEF, unknown C_UNIT '1 XF'"),
    "no end": ("*RES\n1 *5:Y q 5\n*END", "*RES\n1 *5:Y q 5", r"net q has no \*END"),
    "twice": ("*D_NET *3 0.0015", "*D_NET *1 0.0015", r"net p appears twice"),
    "stray": ("*PORTS\nq O", "*PORTS\nq O\nthis is no SPEF", r"unparsed line 'this is no SPEF'"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_spef_fails(tmp_path, case):
    old, new, message = GARBLED[case]
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(cascade.CascadeError, match=message):
        cascade.read_spef(path)


def test_spef_without_nets_or_text_fails(tmp_path):
    empty = tmp_path / "empty.spef"
    empty.write_text('*SPEF "ieee 1481-1999"\n*C_UNIT 1 PF\n')
    with pytest.raises(cascade.CascadeError, match="no \\*D_NET"):
        cascade.read_spef(empty)
    binary = tmp_path / "binary.spef"
    binary.write_bytes(b"*SPEF \xff\xfe\n")
    with pytest.raises(cascade.CascadeError, match="cannot be read"):
        cascade.read_spef(binary)


def test_pin_cut_from_its_net_fails(tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(SMALL.read_text().replace("2 *1:1 *5:A 20\n", ""))
    net = cascade.read_spef(path).net("p")
    with pytest.raises(cascade.CascadeError, match="g2:A of net p is not joined to g1:Y"):
        cascade.connected(net, cascade.read_spef(path))


def small_circuit(wired: list[str]) -> cascade.Circuit:
    parasitics = cascade.read_spef(SMALL)
    routed = parasitics.instances()
    return cascade.Circuit(("g1",), {"g1": "atr_sabl_xor2_1"}, wired, [], [],
                           {name: pins for name, (_, pins) in routed.items()},
                           {name: cell for name, (cell, _) in routed.items()})


@pytest.mark.parametrize("wired", [["p", "p_n"], ["p_n", "p"]])
def test_coupling_between_wired_nets_is_written_once(typical, wired):
    lines = cascade.wires(small_circuit(wired), cascade.read_spef(SMALL), typical, 5e-15)
    coupling = [line for line in lines if "n_p__1 n_p_n__1" in line or "n_p_n__1 n_p__1" in line]
    assert len(coupling) == 1 and coupling[0].endswith(" 5e-16")
    loads = [line for line in lines if "$ g2/" in line]
    assert sorted(line.split()[-1] for line in loads) == ["g2/A", "g2/A_N"]
    assert any(line.endswith(f"0 {AND2_A * 1e-12:.6g}  $ g2/A") for line in loads)


def test_coupling_to_a_net_outside_goes_to_ground(typical):
    lines = cascade.wires(small_circuit(["p"]), cascade.read_spef(SMALL), typical, 5e-15)
    grounded = [line for line in lines if line.split()[1:3] == ["n_p__1", "0"]]
    assert sorted(line.split()[3] for line in grounded) == ["5e-16", "5e-16"]
    assert not any("n_p_n" in line for line in lines)


def test_port_load_on_an_output_net(typical):
    lines = cascade.wires(small_circuit(["q"]), cascade.read_spef(SMALL), typical, 5e-15)
    assert "n_q 0 5e-15  $ port load" in " ".join(lines)


# ---------------------------------------------------------------------------
# constraints and data-to-output report
# ---------------------------------------------------------------------------
def test_block_constraints():
    period, load = cascade.read_constraints(ROOT / "block" / "constraint.sdc")
    assert period == pytest.approx(8e-9)
    assert load == pytest.approx(5e-15)


def test_constraints_without_an_output_load_fail(tmp_path):
    text = (ROOT / "block" / "constraint.sdc").read_text()
    path = tmp_path / "constraint.sdc"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("set_load")))
    with pytest.raises(cascade.CascadeError, match="no set_load on \\[all_outputs\\]"):
        cascade.read_constraints(path)


def test_data_to_output_report(tmp_path):
    committed = ROOT / "lib" / "atr__tt_025C_1v80.data_to_output.txt"
    data = cascade.read_data_to_output(committed)
    row = next(line.split() for line in committed.read_text().splitlines()
               if line.split()[:4] == ["atr_sabl_xor2_1", "Y_N", "0.1225", "0.005"])
    assert data["atr_sabl_xor2_1", "Y_N"][0.1225, 0.005] == (float(row[4]), float(row[5]))
    assert len(data["atr_sabl_and2_1", "Y"]) == 9

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(committed.read_text().replace(row[5], row[5][:3] + "x" + row[5][4:], 1))
    with pytest.raises(cascade.CascadeError, match=r"garbled.txt:\d+: unparsed line"):
        cascade.read_data_to_output(garbled)
    with pytest.raises(cascade.CascadeError, match="no data-to-output report"):
        cascade.read_data_to_output(tmp_path / "none.txt")


def test_setup_stand_in_and_low_width(typical):
    # the greatest setup of the AND2's rails is the B pair's fall, 8.54491 ps
    assert cascade.setup(typical, "atr_sabl_and2_1") == pytest.approx(8.54491e-12)
    assert cascade.clock_low_width(typical, {"atr_sabl_and2_1", "atr_sabl_xor2_1"}) == pytest.approx(
        0.530683e-9)


# ---------------------------------------------------------------------------
# estimate and arithmetic against hand calculations
# ---------------------------------------------------------------------------
def table(kind: str, flat) -> libread.Table:
    return libread.Table(kind, "hand", ((0.02, 0.10), (0.002, 0.010)), tuple(flat))


# rows are input transition (ns), columns load (pF)
CLOCK_ARCS = {
    ("atr_sabl_xor2_1", "Y_N"): (table("cell_rise", (0.20, 0.30, 0.24, 0.34)),
                                 table("rise_transition", (0.05, 0.15, 0.07, 0.17))),
    ("atr_sabl_xor2_1", "Y"): (table("cell_rise", (2.0, 3.0, 2.4, 3.4)),
                               table("rise_transition", (0.5, 1.5, 0.7, 1.7))),
}


def linear(slew: float, load: float) -> tuple[float, float]:
    """Delay 0.10 + 0.6 (slew - 0.05) + 12.5 (load - 0.002) ns, and a transition."""
    return (0.10 + 0.6 * (slew - 0.05) + 12.5 * (load - 0.002),
            0.04 + 0.2 * (slew - 0.05) + 10.0 * (load - 0.002))


DATA = {
    ("atr_sabl_and2_1", "Y"): {(slew, load): linear(slew, load)
                               for slew in (0.05, 0.15) for load in (0.002, 0.010)},
    ("atr_sabl_and2_1", "Y_N"): {(slew, load): (9.0, 9.0)
                                 for slew in (0.05, 0.15) for load in (0.002, 0.010)},
}


def test_estimate_by_hand():
    stages = [cascade.Stage("g1", "atr_sabl_xor2_1", "Y_N", 6e-15),
              cascade.Stage("g2", "atr_sabl_and2_1", "Y", 4e-15),
              cascade.Stage("g3", "atr_sabl_and2_1", "Y", 10e-15)]
    result = cascade.estimate(stages, 0.06e-9, CLOCK_ARCS, DATA)

    # g1: the middle of the CLK tables, 0.27 ns and a 0.11 ns transition
    # g2: 0.10 + 0.6 * 0.06 + 12.5 * 0.002 = 0.161 ns, transition 0.04 + 0.012 + 0.02 = 0.072 ns
    # g3: 0.10 + 0.6 * 0.022 + 12.5 * 0.008 = 0.2132 ns
    assert result.delays == pytest.approx((0.27e-9, 0.161e-9, 0.2132e-9))
    assert result.transitions[:2] == pytest.approx((0.11e-9, 0.072e-9))
    assert result.total == pytest.approx(0.6442e-9)


def test_estimate_outside_the_tables_fails():
    stages = [cascade.Stage("g1", "atr_sabl_xor2_1", "Y_N", 20e-15)]
    with pytest.raises(cascade.CascadeError, match="stage 1 \\(g1, atr_sabl_xor2_1 Y_N\\).*load"):
        cascade.estimate(stages, 0.06e-9, CLOCK_ARCS, DATA)
    stages = [cascade.Stage("g1", "atr_sabl_xor2_1", "Y_N", 6e-15),
              cascade.Stage("g2", "atr_sabl_xor2_1", "Y", 4e-15)]
    with pytest.raises(cascade.CascadeError, match="stage 2 .*not in the data-to-output report"):
        cascade.estimate(stages, 0.06e-9, CLOCK_ARCS, DATA)


@pytest.mark.parametrize("setup, needed", [(8.5e-12, 1210.2e-12), (-2.7e-12, 1201.7e-12),
                                           (0.0, 1201.7e-12)])
def test_evaluation_needed_by_hand(setup, needed):
    assert cascade.evaluation_needed(1200e-12, setup, 1.7e-12) == pytest.approx(needed)


@pytest.mark.parametrize("evaluation, precharge, period", [(1210e-12, 530e-12, 2420e-12),
                                                           (500e-12, 735.9e-12, 1471.8e-12)])
def test_shortest_period_takes_the_longer_half(evaluation, precharge, period):
    assert cascade.shortest_period(evaluation, precharge) == pytest.approx(period)


def test_difference_by_hand():
    assert cascade.difference(1215.7e-12, 1220.2e-12) == pytest.approx(-0.368792, abs=1e-5)
    assert cascade.difference(1342.2e-12, 1220.2e-12) == pytest.approx(9.99836, abs=1e-5)
    with pytest.raises(cascade.CascadeError, match="not positive"):
        cascade.difference(1e-9, 0.0)


@pytest.mark.parametrize("rises, falls, spread", [
    ((0.2897e-9, 0.2914e-9, 0.2900e-9), (4.3513e-9, 4.3520e-9, 4.3515e-9), 1.7e-12),
    ((0.2897e-9, 0.2900e-9, 0.2899e-9), (4.3529e-9, 4.3513e-9, 4.3520e-9), 1.6e-12),
])
def test_skew_is_the_larger_spread(rises, falls, spread):
    tree = {f"g{index}/CLK": (0.1e-9, rise, fall) for index, (rise, fall) in enumerate(zip(rises, falls))}
    assert cascade.skew(tree) == pytest.approx(spread)


@pytest.mark.parametrize("simulated, fits", [(249.9e-12, True), (150.1e-12, True),
                                             (250.1e-12, False), (149.9e-12, False)])
def test_clock_tree_agrees_with_opensta(simulated, fits):
    if fits:
        cascade.agree(simulated, 200e-12, "CLK latency", "here")
    else:
        with pytest.raises(cascade.CascadeError, match="here: simulated CLK latency .* more than 25%"):
            cascade.agree(simulated, 200e-12, "CLK latency", "here")


def run_of(index: int, delay: float) -> cascade.Run:
    vector = cascade.Vector(index, {}, {}, ())
    return cascade.Run(vector, Path("deck.sp"), 1e-9, 80e-12, (1e-9 + delay,), (400e-12,))


@pytest.mark.parametrize("order", [1, -1])
def test_latest_run_in_both_orders(order):
    runs = [run_of(2, 1200e-12), run_of(3, 1200.1e-12), run_of(5, 1190e-12)][::order]
    assert cascade.latest(runs).vector.index == 3
    ties = [run_of(7, 1200e-12), run_of(4, 1200e-12)][::order]
    assert cascade.latest(ties).vector.index == 4


# ---------------------------------------------------------------------------
# run checks
# ---------------------------------------------------------------------------
def figures(**changes) -> dict[str, list[float]]:
    found = {"clock_rise": 1.7e-9, "clock_20": 1.67e-9, "clock_80": 1.75e-9}
    for number in range(2):
        found |= {f"arrive_{number}": 2.0e-9 + number * 0.2e-9, f"level_{number}": 1.79,
                  f"glitch_{number}": 0.01, f"clock_fall_{number}": 5.8e-9,
                  f"clear_{number}": 6.3e-9, f"final_{number}": 0.0}
    found |= changes
    return {name: [value] for name, value in found.items()}


def two_gates():
    circuit = cascade.Circuit(("g1", "g2"), {}, [], [], [], {}, {})
    vector = cascade.Vector(0, {}, {}, (("Y", "p", "p_n"), ("Y_N", "q_n", "q")))
    return circuit, vector


@pytest.mark.parametrize("change, message", [
    ({"level_1": 0.9 * 1.8 - 0.001}, "g2 Y_N reaches only 1.619 V"),
    ({"glitch_0": 0.1 * 1.8 + 0.001}, "g1 Y: the other rail p_n rises to 0.181 V"),
    ({"final_1": 0.1 * 1.8 + 0.001}, "g2 Y_N is still at 0.181 V at the end of precharge"),
    ({"arrive_1": 1.99e-9}, "g2 Y_N rises before the gate ahead of it"),
    ({"clock_rise": 2.01e-9}, "g1 rises before its CLK"),
    ({"clear_0": math.nan}, "no single finite figure clear_0"),
])
def test_failed_run_checks(change, message):
    circuit, vector = two_gates()
    with pytest.raises(cascade.CascadeError, match=f"here: .*{message}"):
        cascade.check_run(circuit, vector, figures(**change), 1.8, "here")


def test_run_just_inside_the_levels_passes():
    circuit, vector = two_gates()
    arrivals, clears = cascade.check_run(
        circuit, vector, figures(level_0=0.9 * 1.8 + 0.001, glitch_1=0.1 * 1.8 - 0.001), 1.8, "here")
    assert arrivals == pytest.approx((2.0e-9, 2.2e-9))
    assert clears == pytest.approx((0.5e-9, 0.5e-9))


# ---------------------------------------------------------------------------
# the routed block
# ---------------------------------------------------------------------------
def built(*paths: Path):
    for path in paths:
        if not path.is_file():
            pytest.fail(f"no {path}: run make build and make block")


def test_plan_of_the_routed_block(network):
    built(ROOT / cascade.SPEF)
    parasitics = cascade.read_spef(ROOT / cascade.SPEF)
    chain = ("add3", "round0_nor", "round0_xor", "round2_nor", "round2_xor")
    cascade.check_routed(network, parasitics, chain)
    circuit = cascade.plan(network, parasitics, chain)

    # x3 also feeds round1_xor and y3 also round3_nor; t2 and y1 feed no other gate
    sabl = {name for name, cell in circuit.instances.items() if cell != cascade.CLOCK_BUFFER}
    assert sabl == {*chain, "round1_xor", "round3_nor"}
    buffers = [name for name, cell in circuit.instances.items() if cell == cascade.CLOCK_BUFFER]
    assert buffers and len(circuit.clock_nets) == len(buffers) + 1
    # the fan-out gates drive their own nets too, so round1_xor gives round3_nor its y2
    for rail in ("x3", "x3_n", "t0", "t0_n", "y3", "y3_n", "t2", "t2_n", "y1", "y1_n",
                 "y2", "y2_n", "t3", "t3_n"):
        assert rail in circuit.wired
    assert circuit.held == sorted(["d3", "d3_n", "k3", "k3_n", "x0", "x0_n", "x1", "x1_n",
                                   "x2", "x2_n", "t1", "t1_n"])


def test_routed_gate_on_another_net_fails(network, tmp_path):
    built(ROOT / cascade.SPEF)
    text = (ROOT / cascade.SPEF).read_text()
    names = dict(line.split()[::-1] for line in text.splitlines()
                 if line.startswith("*") and len(line.split()) == 2 and line.split()[0][1:].isdigit())
    moved = text.replace(f"*I {names['round0_nor']}:A I", f"*I {names['round0_nor']}:B I", 1)
    assert moved != text
    path = tmp_path / "moved.spef"
    path.write_text(moved)
    with pytest.raises(cascade.CascadeError, match="pin round0_nor/A is on"):
        cascade.check_routed(network, cascade.read_spef(path),
                             ("add3", "round0_nor", "round0_xor", "round2_nor", "round2_xor"))


def test_clock_tree_of_the_routed_block(network, tmp_path):
    built(ROOT / cascade.SPEF, ROOT / cascade.ODB)
    tree = cascade.clock_tree(network, TYPICAL, ROOT / cascade.ODB, ROOT / cascade.SPEF,
                              ROOT / "block" / "constraint.sdc", tmp_path, "here")
    assert sorted(tree) == sorted(f"{gate.instance}/CLK" for gate in network.gates)
    for slew, rise, fall in tree.values():
        # two atr_clkbuf_4 in series, and the fall a half period of 4 ns later
        assert 50e-12 < slew < 200e-12 and 100e-12 < rise < 400e-12
        assert 4e-9 < fall - rise < 4.2e-9
    assert 0 <= cascade.skew(tree) < 20e-12


def test_clock_tree_without_a_database_fails(network, tmp_path):
    with pytest.raises(cascade.CascadeError, match="here: no routed database .*none.odb"):
        cascade.clock_tree(network, TYPICAL, tmp_path / "none.odb", SMALL,
                           ROOT / "block" / "constraint.sdc", tmp_path, "here")


def command(tmp_path: Path, *arguments: str) -> subprocess.CompletedProcess:
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "atrail.cascade", "--corner", "tt",
                           "--run", str(tmp_path / "run"), *arguments],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def test_network_net_missing_from_the_spef_fails(tmp_path):
    result = command(tmp_path, "--spef", str(SMALL))
    assert result.returncode == 1
    assert "no net d0 in the SPEF" in result.stderr
    assert "chain_delay_ps" not in result.stdout


def test_failed_simulation_exits_non_zero(tmp_path):
    built(ROOT / cascade.SPEF, ROOT / cascade.ODB, BUILD / "extracted" / "atr_clkbuf_4.spice")
    result = command(tmp_path, "--netlist", str(CASES / "dead_sabl.spice"),
                     "--netlist", str(BUILD / "extracted" / "atr_clkbuf_4.spice"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "ngspice failed for cell atr_sabl_xor2_1, corner tt, deck" in result.stderr
    assert "chain_delay_ps" not in result.stdout
