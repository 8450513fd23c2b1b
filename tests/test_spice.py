# ---------------------------------------------------------------------------
# test_spice.py -- ngspice runner and figure parser
# ---------------------------------------------------------------------------
import pytest

from atrail import spice

GOOD = """* resistor divider
V1 a 0 1.0
R1 a b 1k
R2 b 0 3k
.control
op
echo "@ vb $&v(b)"
.endc
.end
"""


def job(deck, expect=("vb",)):
    return spice.Job("divider", deck, "atr_test_1", "tt", expect)


def test_run_returns_figures(tmp_path):
    figures = spice.run(job(GOOD), tmp_path)
    assert figures["vb"] == [pytest.approx(0.75)]


def test_failed_measure_fails(tmp_path):
    deck = GOOD.replace('echo "@ vb $&v(b)"',
                        "tran 1n 10n\nmeas tran tx trig v(a) val=0.5 rise=5 targ v(b) val=0.5 fall=5\n"
                        'echo "@ vb $&v(b)"')
    with pytest.raises(spice.SpiceError, match="cell atr_test_1, corner tt, deck .*divider.sp"):
        spice.run(job(deck), tmp_path)


def test_ngspice_error_fails(tmp_path):
    deck = GOOD.replace("R2 b 0 3k", "X2 b 0 no_such_subckt")
    with pytest.raises(spice.SpiceError, match="ngspice failed for cell atr_test_1"):
        spice.run(job(deck), tmp_path)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no figure vc"):
        spice.run(job(GOOD, ("vb", "vc")), tmp_path)


def test_garbled_figure_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        spice.parse_figures("@ vb 0.75x\n")
    with pytest.raises(ValueError, match="without a value"):
        spice.parse_figures("@ vb\n")


def test_error_lines_found():
    text = ("Error: measure  tx  trig(TRIG) : out of interval\n"
            " meas tran tx trig v(a) val=0.5 rise=5 targ v(a) val=0.5 fall=5 failed!\n"
            "@ error_count 0\n")
    assert len(spice.find_errors(text)) == 2


def test_pool_gives_each_worker_a_folder(tmp_path):
    jobs = [spice.Job(f"divider{index}", GOOD, "atr_test_1", "tt", ("vb",)) for index in range(4)]
    results = spice.run_pool(jobs, tmp_path, workers=2)
    assert sorted(results) == [f"divider{index}" for index in range(4)]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["worker0", "worker1"]
