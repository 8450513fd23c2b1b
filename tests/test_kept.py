# ---------------------------------------------------------------------------
# test_kept.py -- routed block netlist against its structural source
# ---------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from atrail import kept

SOURCE = """/* written back by Yosys */
module atr_sbox(CLK, d0, d0_n, k0, k0_n, y0, y0_n, capture);
  input CLK;
  input d0;
  input d0_n;
  input k0;
  input k0_n;
  output y0;
  output y0_n;
  output capture;
  wire x0;
  wire x0_n;
  atr_sabl_xor2_1 add0 (
    .A(d0), .A_N(d0_n), .B(k0), .B_N(k0_n), .CLK(CLK), .Y(x0), .Y_N(x0_n)
  );
  atr_sabl_and2_1 round0 (
    .A(x0), .A_N(x0_n), .B(x0), .B_N(x0_n), .CLK(CLK), .Y(y0), .Y_N(y0_n)
  );
  atr_inv_1 capture_driver (.A(CLK), .Y(capture));
endmodule
"""

# as the flow writes it back: clock tree of two buffers, taps and a filler
ROUTED = """module atr_sbox (CLK, capture, d0, d0_n, k0, k0_n, y0, y0_n);
 input CLK;
 output capture;
 input d0;
 input d0_n;
 input k0;
 input k0_n;
 output y0;
 output y0_n;
 wire x0;
 wire x0_n;
 wire clknet_0_CLK;
 wire clknet_1_0__leaf_CLK;
 atr_tap_1 TAP_TAPCELL_ROW_0_0 ();
 atr_fill_1 FILLER_0_3 ();
 atr_clkbuf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 atr_clkbuf_4 clkbuf_1_0__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_0__leaf_CLK));
 atr_sabl_xor2_1 add0 (.A(d0),
    .A_N(d0_n),
    .B(k0),
    .B_N(k0_n),
    .CLK(clknet_1_0__leaf_CLK),
    .Y(x0),
    .Y_N(x0_n));
 atr_sabl_and2_1 round0 (.A(x0),
    .A_N(x0_n),
    .B(x0),
    .B_N(x0_n),
    .CLK(clknet_0_CLK),
    .Y(y0),
    .Y_N(y0_n));
 atr_inv_1 capture_driver (.A(CLK),
    .Y(capture));
endmodule
"""

BUFFERS = {"atr_clkbuf_4": ("A", "X")}
FILLERS = {"atr_tap_1", "atr_fill_1"}


def write(tmp_path: Path, name: str, text: str) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def compare(tmp_path: Path, routed: str, source: str = SOURCE) -> list[str]:
    return kept.differences(kept.instances(write(tmp_path, "source.v", source)),
                            kept.instances(write(tmp_path, "routed.v", routed)),
                            {"CLK"}, BUFFERS, FILLERS)


def test_clock_tree_taps_and_fill_keep_the_netlist(tmp_path):
    assert compare(tmp_path, ROUTED) == []


@pytest.mark.parametrize("net, found", [
    ("clknet_1_0__leaf_CLK", []),
    ("x0_n", ["added atr_clkbuf_4 clkload0 is off the clock tree"]),
])
def test_dummy_clock_load(tmp_path, net, found):
    routed = ROUTED.replace("endmodule", f" atr_clkbuf_4 clkload0 (.A({net}));\nendmodule")
    assert compare(tmp_path, routed) == found


def test_buffer_on_one_rail(tmp_path):
    routed = ROUTED.replace(" atr_sabl_and2_1 round0 (.A(x0),",
                            " atr_clkbuf_4 rebuffer1 (.A(x0),\n    .X(net1));\n"
                            " atr_sabl_and2_1 round0 (.A(net1),")
    found = compare(tmp_path, routed)
    assert "added atr_clkbuf_4 rebuffer1 is off the clock tree" in found
    assert "instance round0 pin A is on net1, written on x0" in found


def test_resized_instance(tmp_path):
    found = compare(tmp_path, ROUTED.replace("atr_inv_1 capture_driver", "atr_inv_4 capture_driver"))
    assert found == ["instance capture_driver is atr_inv_4, written as atr_inv_1"]


def test_removed_instance(tmp_path):
    routed = ROUTED.replace(" atr_inv_1 capture_driver (.A(CLK),\n    .Y(capture));\n", "")
    assert compare(tmp_path, routed) == ["instance capture_driver (atr_inv_1) is gone"]


def test_swapped_pins(tmp_path):
    routed = ROUTED.replace(".A(x0),\n    .A_N(x0_n),", ".A(x0_n),\n    .A_N(x0),")
    assert compare(tmp_path, routed) == ["instance round0 pin A is on x0_n, written on x0",
                                         "instance round0 pin A_N is on x0, written on x0_n"]


def test_clock_pin_off_the_tree(tmp_path):
    routed = ROUTED.replace(".CLK(clknet_0_CLK)", ".CLK(x0)")
    assert compare(tmp_path, routed) == ["instance round0 pin CLK is on x0, written on CLK"]


def test_signal_pin_on_the_clock_tree(tmp_path):
    routed = ROUTED.replace(".B(k0),", ".B(clknet_0_CLK),")
    assert compare(tmp_path, routed) == ["instance add0 pin B is on clknet_0_CLK, written on k0"]


def test_other_added_cell(tmp_path):
    routed = ROUTED.replace("endmodule", " atr_inv_1 hold1 (.A(d0),\n    .Y(net2));\nendmodule")
    assert compare(tmp_path, routed) == ["added instance hold1 (atr_inv_1)"]


def test_tap_with_a_signal(tmp_path):
    routed = ROUTED.replace("atr_tap_1 TAP_TAPCELL_ROW_0_0 ()", "atr_tap_1 TAP_TAPCELL_ROW_0_0 (.A(d0))")
    assert compare(tmp_path, routed) == ["added atr_tap_1 TAP_TAPCELL_ROW_0_0 has a signal connection"]


def test_escaped_and_open_pins(tmp_path):
    source = SOURCE.replace(".Y_N(y0_n)\n", ".Y_N()\n")
    routed = ROUTED.replace(".Y_N(y0_n));", ".Y_N());").replace(
        "atr_inv_1 capture_driver", "atr_inv_1 \\capture_driver ")
    assert compare(tmp_path, routed, source) == ["instance capture_driver (atr_inv_1) is gone",
                                                 "added instance \\capture_driver (atr_inv_1)"]


# ---------------------------------------------------------------------------
# missing and garbled inputs
# ---------------------------------------------------------------------------
def test_missing_netlist(tmp_path):
    with pytest.raises(kept.KeptError, match="no netlist"):
        kept.instances(tmp_path / "nokit.v")


@pytest.mark.parametrize("text, message", [
    ("atr_inv_1 u1 (.A(a), .Y(y));\n", "no module"),
    ("module m(a);\n  input a;\n  assign y = a;\nendmodule\n", "unparsed statement"),
    ("module m(a);\n  atr_inv_1 u1 (.A(a) .Y y);\nendmodule\n", "unparsed connection"),
    ("module m(a);\n  atr_inv_1 u1 (.A(a));\n  atr_inv_1 u1 (.A(a));\nendmodule\n", "u1 twice"),
    ("module m(a);\n  input a;\nendmodule\n", "no instance"),
])
def test_garbled_netlist(tmp_path, text, message):
    with pytest.raises(kept.KeptError, match=message):
        kept.instances(write(tmp_path, "bad.v", text))


def platform(tmp_path: Path, pins: str) -> Path:
    folder = tmp_path / "atr130"
    (folder / "lef").mkdir(parents=True)
    (folder / "config.mk").write_text("export CTS_BUF_LIST ?= atr_clkbuf_4\n"
                                      "export TAP_CELL_NAME = atr_tap_1\n"
                                      "export FILL_CELLS ?= atr_fill_1\n")
    (folder / "lef" / "atr130_merged.lef").write_text(
        f"MACRO atr_clkbuf_4\n{pins}END atr_clkbuf_4\nEND LIBRARY\n")
    return folder


def test_roles_from_the_platform(tmp_path):
    pins = "  PIN A\n    DIRECTION INPUT ;\n  END A\n  PIN X\n    DIRECTION OUTPUT ;\n  END X\n"
    assert kept.roles(platform(tmp_path, pins)) == (BUFFERS, FILLERS)


def test_clock_buffer_without_output(tmp_path):
    pins = "  PIN A\n    DIRECTION INPUT ;\n  END A\n"
    with pytest.raises(kept.KeptError, match="clock buffer atr_clkbuf_4: expected one input"):
        kept.roles(platform(tmp_path, pins))


def test_platform_without_merged_lef(tmp_path):
    folder = platform(tmp_path, "")
    (folder / "lef" / "atr130_merged.lef").unlink()
    with pytest.raises(kept.KeptError, match="no merged LEF"):
        kept.roles(folder)
