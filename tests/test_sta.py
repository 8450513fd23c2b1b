# ---------------------------------------------------------------------------
# test_sta.py -- OpenSTA power and slew reports on library cells
# ---------------------------------------------------------------------------
import re
import subprocess
from pathlib import Path

import pytest

from atrail import corners

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "sta" / "atr_small.v"
COMMITTED = [ROOT / "lib" / corners.corner(name).liberty for name in corners.SIGNOFF_CORNERS]
COMPLAINT = re.compile(r"(?im)^\s*\[?(warning|error|critical)")


def reports(liberty: Path, folder: Path) -> tuple[int, str]:
    script = folder / "reports.tcl"
    script.write_text("\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {NETLIST}",
        "link_design atr_small",
        "create_clock -name clk -period 2",
        "set_input_delay 0.1 -clock clk [get_ports in]",
        "set_output_delay 0.1 -clock clk [get_ports {out high}]",
        "set_input_transition 0.1 [get_ports in]",
        "set_load 0.005 [get_ports {out high}]",
        "report_power",
        "report_check_types -max_slew -max_capacitance",
        'puts "REPORTS DONE"',
    ]) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("liberty", COMMITTED, ids=lambda path: path.name)
def test_power_and_slew_reports_run(liberty, tmp_path):
    code, text = reports(liberty, tmp_path)
    assert code == 0, text
    assert not COMPLAINT.search(text), text
    assert re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+[0-9.]+e-0\d", text, re.M), text
    assert re.search(r"u_third/Y\s+1\.50\s+\S+\s+\S+ \(MET\)", text), text
    assert "REPORTS DONE" in text


def test_net_transition_axis_on_power_stops_the_report(tmp_path):
    text = COMMITTED[0].read_text().replace("input_transition_time", "input_net_transition")
    old = tmp_path / "old.lib"
    old.write_text(text)
    code, output = reports(old, tmp_path)
    assert code != 0 or COMPLAINT.search(output) or "REPORTS DONE" not in output


def test_no_transition_limit_gives_no_slew_check(tmp_path):
    text = re.sub(r"^\s*(default_)?max_transition : .*\n", "", COMMITTED[0].read_text(), flags=re.M)
    bare = tmp_path / "bare.lib"
    bare.write_text(text)
    code, output = reports(bare, tmp_path)
    assert not re.search(r"u_third/Y\s+1\.50", output)
