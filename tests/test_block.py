# ---------------------------------------------------------------------------
# test_block.py -- the S-box block: function, models and generator
# ---------------------------------------------------------------------------
from __future__ import annotations

import re
from pathlib import Path

import pytest

from atrail import block, cells
from icarus import SPECIFY, simulate

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block"
DESCRIPTION = ROOT / "block" / "network.toml"
NETLIST = ROOT / "block" / "atr_sbox.v"
PAIRS = ROOT / "block" / "atr_sbox.pairs"
BENCH = CASES / "atr_sbox_tb.v"
MODELS = [ROOT / "verilog" / f"{name}.v"
          for name in ("atr_sabl_and2_1", "atr_sabl_xor2_1", "atr_inv_1", "atr_conb_1")]
COMMAND = "python3 -m atrail.block block/network.toml --out block"

# capture, tie_hi and tie_lo as the testbench prints them
STATIC_EVALUATION = "010"
STATIC_PRECHARGE = "110"

# S4 of SKINNY-64 as published in "The SKINNY Family of Block Ciphers and Its
# Low-Latency Variant MANTIS" (section 2.2), S4[x] for x = 0 to 15
SKINNY_S4 = (0xC, 0x6, 0x9, 0x0, 0x1, 0xA, 0x2, 0xB, 0x3, 0x8, 0x5, 0xD, 0x4, 0xE, 0x7, 0xF)


def expected(data: int, key: int) -> int:
    return SKINNY_S4[data ^ key]


def test_table_follows_the_paper_definition():
    # The paper builds S4 from x0 ^ NOR(x3, x2) on (x3, x2, x1, x0), with a
    # left rotation of the four bits after each of the first three rounds.
    def rounds(x: int) -> int:
        for round in range(4):
            x ^= 1 - ((x >> 3 | x >> 2) & 1)
            if round < 3:
                x = (x << 1 | x >> 3) & 0xF
        return x

    assert tuple(rounds(x) for x in range(16)) == SKINNY_S4
    assert sorted(SKINNY_S4) == list(range(16))


# ---------------------------------------------------------------------------
# written netlist
# ---------------------------------------------------------------------------
class Netlist:
    def __init__(self, name: str, ports: dict[str, str], wires: set[str],
                 instances: list[tuple[str, str, dict[str, str]]]):
        self.name, self.ports, self.wires, self.instances = name, ports, wires, instances

    @property
    def nets(self) -> set[str]:
        return set(self.ports) | self.wires

    @property
    def pairs(self) -> list[tuple[str, str]]:
        """Every net X whose false rail X_n is a net too."""
        return sorted((net, net + "_n") for net in self.nets if net + "_n" in self.nets)


def parse(path: Path) -> Netlist:
    """Module, ports, wires and instances of a flat structural netlist."""
    text = re.sub(r"//[^\n]*", "", path.read_text())
    text = re.sub(r"^\s*`[^\n]*", "", text, flags=re.M)
    statements = [part.strip() for part in text.split(";")]
    assert statements[-1] == "endmodule", f"{path}: no endmodule at the end"

    header = re.fullmatch(r"module\s+(\w+)\s*\(([\w\s,]*)\)", statements[0])
    assert header, f"{path}: unparsed module header {statements[0]!r}"
    order = [port.strip() for port in header[2].split(",")]
    ports: dict[str, str] = {}
    wires: set[str] = set()
    instances = []
    for statement in statements[1:-1]:
        declaration = re.fullmatch(r"(input|output)?\s*wire\s+([\w\s,]+)", statement)
        if declaration:
            nets = [net.strip() for net in declaration[2].split(",")]
            for net in nets:
                assert net not in ports and net not in wires, f"{net} declared twice"
                if declaration[1]:
                    ports[net] = declaration[1]
                else:
                    wires.add(net)
            continue
        instance = re.fullmatch(r"(\w+)\s+(\w+)\s*\(((?:\s*\.\w+\(\w+\)\s*,?)*)\)", statement)
        assert instance, f"{path}: unparsed statement {statement!r}"
        pins = dict(re.findall(r"\.(\w+)\((\w+)\)", instance[3]))
        assert len(pins) == instance[3].count("."), f"{instance[2]}: a pin is named twice"
        instances.append((instance[1], instance[2], pins))
    assert sorted(order) == sorted(ports), f"{path}: port list and declarations differ"
    return Netlist(header[1], ports, wires, instances)


@pytest.fixture(scope="module")
def netlist() -> Netlist:
    return parse(NETLIST)


@pytest.fixture(scope="module")
def library(netlist) -> dict[str, cells.Cell]:
    return {cell: cells.read_description(cell)[1] for cell, _, _ in netlist.instances}


def settle(netlist: Netlist, library, clock: int, inputs: dict[str, int]) -> dict[str, int]:
    """Every net's level once the gates stop changing.

    A SABL rail is its cell's function of the input rails ANDed with the
    clock.  Nets start low, which is where precharge leaves them, so rails
    rise through the cascade as they do within one evaluation.
    """
    levels = {net: 0 for net in netlist.nets}
    levels.update(inputs, CLK=clock)
    for _ in range(len(netlist.instances) + 1):
        changed = False
        for cell, _, pins in netlist.instances:
            description = library[cell]
            state = {pin: levels[pins[pin]] for pin in description.inputs}
            for pin, function in description.outputs.items():
                level = cells.evaluate(function, state)
                if description.clock:
                    level &= levels[pins[description.clock]]
                if levels[pins[pin]] != level:
                    levels[pins[pin]] = level
                    changed = True
        if not changed:
            return levels
    pytest.fail("the netlist did not settle")


def rails(data: int, key: int) -> dict[str, int]:
    levels = {}
    for bit in range(4):
        for stem, value in (("d", data), ("k", key)):
            levels[f"{stem}{bit}"] = value >> bit & 1
            levels[f"{stem}{bit}_n"] = 1 - (value >> bit & 1)
    return levels


def test_netlist_ports(netlist):
    pairs = [f"{stem}{bit}" for stem in "dky" for bit in range(4)]
    assert netlist.name == "atr_sbox"
    assert netlist.ports["CLK"] == "input"
    for signal in pairs:
        direction = "output" if signal.startswith("y") else "input"
        assert netlist.ports[signal] == netlist.ports[signal + "_n"] == direction


def test_netlist_connections(netlist, library):
    # every pin of every cell connected, each net driven exactly once
    drivers: dict[str, list[str]] = {net: ["port"] for net, way in netlist.ports.items()
                                     if way == "input"}
    for cell, name, pins in netlist.instances:
        description = library[cell]
        assert set(pins) == set(description.pins), name
        assert set(pins.values()) <= netlist.nets, name
        for pin in description.outputs:
            drivers.setdefault(pins[pin], []).append(name)
        if description.kind == "sabl":
            assert pins[description.clock] == "CLK", name
    assert {net: owners for net, owners in drivers.items() if len(owners) > 1} == {}
    assert set(drivers) == netlist.nets


def test_every_rail_in_a_pair(netlist, library):
    rails_of_pairs = {net for pair in netlist.pairs for net in pair}
    for cell, name, pins in netlist.instances:
        description = library[cell]
        if description.kind == "sabl":
            data = [pin for pair in description.pairs for pin in pair]
            assert {pins[pin] for pin in data} <= rails_of_pairs, name
            # each pin pair takes both rails of one signal, in either order
            for true, false in description.pairs:
                assert {pins[true], pins[false]} in [set(pair) for pair in netlist.pairs], name


def test_static_cells_off_the_rails(netlist, library):
    rails_of_pairs = {net for pair in netlist.pairs for net in pair}
    found = {}
    for cell, name, pins in netlist.instances:
        if library[cell].kind != "sabl":
            found[cell] = pins
            assert not set(pins.values()) & rails_of_pairs, name
    assert found == {"atr_inv_1": {"A": "CLK", "Y": "capture"},
                     "atr_conb_1": {"HI": "tie_hi", "LO": "tie_lo"}}


def test_netlist_function(netlist, library):
    """All 256 data and key values through the written netlist."""
    pairs = netlist.pairs
    assert len(pairs) == 20
    wrong = []
    for data in range(16):
        for key in range(16):
            inputs = rails(data, key)

            # precharge, with the inputs already at their values
            levels = settle(netlist, library, 0, inputs)
            high = [net for pair in pairs for net in pair
                    if levels[net] and net not in inputs]
            if high:
                wrong.append(f"d={data} k={key} precharge: {' '.join(high)} high")
            if (levels["capture"], levels["tie_hi"], levels["tie_lo"]) != (1, 1, 0):
                wrong.append(f"d={data} k={key} precharge: static outputs wrong")

            # spacer at the inputs during precharge too
            spacer = settle(netlist, library, 0, {net: 0 for net in inputs})
            if any(spacer[net] for pair in pairs for net in pair):
                wrong.append(f"d={data} k={key} spacer: a rail is high")

            # evaluation
            levels = settle(netlist, library, 1, inputs)
            for true, false in pairs:
                if levels[true] + levels[false] != 1:
                    wrong.append(f"d={data} k={key}: pair {true} is "
                                 f"({levels[true]}, {levels[false]})")
            result = sum(levels[f"y{bit}"] << bit for bit in range(4))
            if result != expected(data, key):
                wrong.append(f"d={data} k={key}: y={result:x}, S4={expected(data, key):x}")
            if (levels["capture"], levels["tie_hi"], levels["tie_lo"]) != (0, 1, 0):
                wrong.append(f"d={data} k={key} evaluation: static outputs wrong")
    assert wrong == []


def test_pairs_file_matches_netlist(netlist):
    lines = [line.split() for line in PAIRS.read_text().splitlines()
             if line and not line.startswith("#")]
    assert all(len(fields) == 2 for fields in lines)
    assert sorted(tuple(fields) for fields in lines) == netlist.pairs


# ---------------------------------------------------------------------------
# Icarus
# ---------------------------------------------------------------------------
def test_models_in_icarus(tmp_path):
    lines = simulate(tmp_path, *MODELS, NETLIST, BENCH, options=SPECIFY)
    assert lines[-1] == ["done", "256"], "the testbench stopped early"

    phases: dict[str, dict[int, list[str]]] = {"spacer": {}, "precharge": {}, "evaluate": {}}
    for phase, vector, *values in lines[:-1]:
        assert int(vector) not in phases[phase], (phase, vector)
        phases[phase][int(vector)] = values
    assert sorted(phases["spacer"]) == list(range(257))
    assert sorted(phases["precharge"]) == sorted(phases["evaluate"]) == list(range(256))

    wrong = []
    for vector in range(256):
        data, key = vector >> 4, vector & 0xF
        value = expected(data, key)
        true = f"{value:04b}"
        false = f"{value ^ 0xF:04b}"
        if phases["evaluate"][vector] != [true, false, STATIC_EVALUATION]:
            wrong.append(f"d={data} k={key} evaluate {phases['evaluate'][vector]}, "
                         f"expected {[true, false, STATIC_EVALUATION]}")
        if phases["precharge"][vector] != ["0000", "0000", STATIC_PRECHARGE]:
            wrong.append(f"d={data} k={key} precharge {phases['precharge'][vector]}")
    for vector, values in phases["spacer"].items():
        if values != ["0000", "0000", STATIC_PRECHARGE]:
            wrong.append(f"spacer before vector {vector}: {values}")
    assert wrong == []


# ---------------------------------------------------------------------------
# generator
# ---------------------------------------------------------------------------
def test_committed_files_are_generated():
    network = block.read(DESCRIPTION)
    texts = block.texts(network, ROOT / "block")
    assert sorted(texts) == ["atr_sbox.pairs", "atr_sbox.v"]
    assert NETLIST.read_text() == texts["atr_sbox.v"]
    assert PAIRS.read_text() == texts["atr_sbox.pairs"]
    for path in (NETLIST, PAIRS):
        assert f"-- generated by {COMMAND}" in path.read_text().splitlines()[1]


def test_network_summary():
    network = block.read(DESCRIPTION)
    assert dict(network.counts()) == {"atr_sabl_xor2_1": 8, "atr_sabl_and2_1": 4,
                                      "atr_inv_1": 1, "atr_conb_1": 1}
    assert block.chain(network) == ["add3", "round0_nor", "round0_xor", "round2_nor",
                                    "round2_xor"]


def test_command_line(tmp_path, capsys):
    assert block.main([str(DESCRIPTION), "--out", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "longest chain 5 gates" in printed
    text = (tmp_path / "atr_sbox.v").read_text()
    assert f"--out {tmp_path}" in text.splitlines()[1]
    assert text.splitlines()[3:] == NETLIST.read_text().splitlines()[3:]


def test_swaps_written(tmp_path):
    network = block.read(CASES / "good.toml")
    text = block.texts(network, tmp_path)["atr_case.v"]
    # g2 takes p swapped at A and drives q swapped at Y
    assert re.search(r"atr_sabl_and2_1 g2 +\(\.A\(p_n\), \.A_N\(p\), \.B\(c\), \.B_N\(c_n\), "
                     r"\.CLK\(CLK\), \.Y\(q_n\), \.Y_N\(q\)\);", text), text
    assert re.search(r"atr_inv_1 +s1 +\(\.A\(CLK\), \.Y\(clock_bar\)\);", text), text
    assert network.pairs == [("a", "a_n"), ("b", "b_n"), ("c", "c_n"), ("p", "p_n"),
                             ("q", "q_n")]


# one list of unequal chains in both orders, by pin and by description
@pytest.mark.parametrize("case, longest", [
    ("chain_a", ["g1", "g2", "g3"]),
    ("chain_b", ["g1", "g2", "g3"]),
    ("chain_long_first", ["g1", "g2"]),
    ("chain_long_last", ["g1", "g2"]),
])
def test_longest_chain_in_both_orders(case, longest):
    assert block.chain(block.read(CASES / f"{case}.toml")) == longest


# ---------------------------------------------------------------------------
# failures
# ---------------------------------------------------------------------------
# case, the gate or cell that the message must name, and the message
FAILURES = [
    ("unknown_cell",      "gate g2",          "unknown cell atr_sabl_nand2_1"),
    ("static_gate",       "gate g2",          "atr_inv_1 is a static cell, where only a sabl"),
    ("driven_twice",      "gate g2",          "signal p is driven twice, also by gate g1"),
    ("drives_input",      "gate g2",          "signal b is driven twice, also by the block's input"),
    ("never_driven",      "gate g2",          "signal r is never driven"),
    ("dangling",          "gate g2",          "signal r is neither used by a gate nor an output"),
    ("loop",              "gate g2",          "loop through gates g2 g3"),
    ("missing_pin",       "gate g1",          "no signal on pin pair B/B_N of atr_sabl_xor2_1"),
    ("unknown_pin",       "gate g1",          r"C is no pin pair of atr_sabl_and2_1 \(A, B, Y\)"),
    ("bad_signal",        "gate g1",          "pin pair A names '!!a', which is no signal name"),
    ("keyword",           "gate g1",          "pin pair Y names 'nor', which is no signal name"),
    ("same_instance",     "gate g1",          "takes the name g1, already taken by gate g1"),
    ("rail_clash",        "gate g1",          "already taken by the false rail of input a"),
    ("no_instance",       "gate 2",           "instance must be a name"),
    ("output_undriven",   "output r",         "output r is never driven by a gate"),
    ("output_is_input",   "output b",         "output b is an input of the block"),
    ("unused_input",      "input c",          "input c is used by no gate"),
    ("static_rail",       "static cell s1",   "pin A is on p, a rail of a dual-rail pair"),
    ("static_undeclared", "static cell s1",   "drives clock_bar, which is not in static_outputs"),
    ("static_twice",      "static cell s2",   "clock_bar is driven twice, also by static cell s1"),
    ("static_undriven",   "static output",    "static output spare is never driven"),
    ("static_no_use",     "static cell s1",   "use must say what the cell is for"),
    ("static_pins",       "static cell s1",   r"pins HI are not the pins of atr_conb_1 \(HI, LO\)"),
    ("static_sabl",       "static cell s1",   "atr_sabl_and2_1 is a sabl cell"),
    ("garbled",           "",                 "garbled description"),
    ("unknown_key",       "",                 "unknown key gate"),
    ("no_gates",          "",                 "gates must be a list of gate tables"),
    ("not_utf8",          "",                 "cannot be read"),
]


@pytest.mark.parametrize("case, owner, message", FAILURES, ids=[case for case, _, _ in FAILURES])
def test_description_fails(case, owner, message):
    path = CASES / f"{case}.toml"
    with pytest.raises(block.BlockError, match=message) as caught:
        block.read(path)
    assert str(path) in str(caught.value)
    assert owner in str(caught.value)


def test_description_missing(tmp_path):
    path = tmp_path / "nokit.toml"
    with pytest.raises(block.BlockError, match=f"no network description {path}"):
        block.read(path)


def test_command_line_fails(tmp_path, capsys):
    path = CASES / "driven_twice.toml"
    assert block.main([str(path), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"error: {path}: gate g2: signal p is driven twice" in error
    assert list(tmp_path.iterdir()) == []
