# ---------------------------------------------------------------------------
# test_late_pair.py -- AND2 model against transistors, B pair late
# ---------------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path

import pytest

from atrail import cells, clocked, corners, spice
from icarus import SPECIFY, simulate

ROOT = Path(__file__).resolve().parent.parent
CELL = "atr_sabl_and2_1"
EXTRACTED = ROOT / "build" / "extracted" / f"{CELL}.spice"
MODEL = ROOT / "verilog" / f"{CELL}.v"
BENCH = Path(__file__).parent / "cases" / "late_pair" / f"{CELL}_late_tb.v"

# The A pair is valid (A = 0) soon after CLK rises, while the B pair stays at
# the spacer until a gate delay later, as on round2_nor of the block.  Times
# are the start of each 50 ps edge, in ns.
EDGE = 0.05
CLOCK_RISE = 1.0
A_N_RISE = 1.2
B_RISE = 2.2
SAMPLES = {"spacer": 2.1, "arrived": 3.4}
LOAD = 5e-15
OUTPUTS = ("Y", "Y_N")

# rows of the present model that fail, with what the runs read
MISSES: dict[tuple[str, str], str] = {}


# ---------------------------------------------------------------------------
# transistors
# ---------------------------------------------------------------------------
def ramp(start: float, vdd: float) -> str:
    return f"pwl(0 0 {start}n 0 {start + EDGE}n {vdd:g})"


def deck(corner: corners.Corner) -> str:
    cell = cells.load(CELL, ROOT)
    vdd = corner.vdd
    data = {"A": "0", "A_N": ramp(A_N_RISE, vdd), "B": ramp(B_RISE, vdd), "B_N": "0"}
    lines = clocked.preamble(f"* {CELL} with its B pair late, {corner.label}", corner, EXTRACTED)
    lines += clocked.sources(cell, corner, ramp(CLOCK_RISE, vdd), data)
    lines += clocked.instance(cell, corner, EXTRACTED, {output: f"{LOAD:g}" for output in OUTPUTS})
    end = max(SAMPLES.values()) + 0.1
    lines += [".control", f"tran 1p {end}n"]
    for moment, time in SAMPLES.items():
        for output in OUTPUTS:
            name = f"{moment}_{output.lower()}"
            lines += [f"meas tran {name} find v({clocked.node(output)}) at={time}n",
                      f'echo "@ {name} $&{name}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def level(volts: float, vdd: float, where: str) -> int:
    if volts > clocked.RISEN * vdd:
        return 1
    if volts < clocked.GLITCH * vdd:
        return 0
    raise AssertionError(f"{where}: {volts:.3f} V is neither a 1 nor a 0 at {vdd:g} V")


def transistor_levels(corner: corners.Corner, folder: Path) -> dict[str, tuple[int, ...]]:
    if not EXTRACTED.is_file():
        pytest.fail(f"no extracted netlist {EXTRACTED} (run make extract)")
    names = [f"{moment}_{output.lower()}" for moment in SAMPLES for output in OUTPUTS]
    figures = spice.run(spice.Job("late_pair", deck(corner), CELL, corner.name, tuple(names)), folder)
    return {moment: tuple(level(figures[f"{moment}_{output.lower()}"][0], corner.vdd,
                                f"{CELL} at {corner.name}, {output} at {time} ns")
                          for output in OUTPUTS)
            for moment, time in SAMPLES.items()}


@pytest.fixture(scope="module")
def transistors(tmp_path_factory):
    """Levels of the extracted cell by corner, each corner run once."""
    found = {}

    def levels(name: str) -> dict[str, tuple[int, ...]]:
        if name not in found:
            folder = tmp_path_factory.mktemp(f"late_{name}")
            found[name] = transistor_levels(corners.corner(name), folder)
        return found[name]
    return levels


# ---------------------------------------------------------------------------
# model
# ---------------------------------------------------------------------------
def model_levels(model: Path, folder: Path) -> dict[str, tuple[int, ...]]:
    """Y and Y_N of the model at each sampling time, from Icarus."""
    # Each edge of the bench is its half-swing time.
    top = BENCH.stem
    times = {"CLOCK_RISE": CLOCK_RISE, "A_N_RISE": A_N_RISE, "B_RISE": B_RISE}
    overrides = [f"-P{top}.{name}={start + EDGE / 2:g}" for name, start in times.items()]
    overrides += [f"-P{top}.{moment.upper()}_AT={time:g}" for moment, time in SAMPLES.items()]
    lines = simulate(folder, model, BENCH, options=SPECIFY + tuple(overrides))

    found = {}
    for line in lines:
        if len(line) != 3 or line[0] in found or any(value not in ("0", "1") for value in line[1:]):
            raise AssertionError(f"{model}: unread line {' '.join(line)!r}")
        found[line[0]] = (int(line[1]), int(line[2]))
    if set(found) != set(SAMPLES):
        raise AssertionError(f"{model}: the bench printed {sorted(found)}, not {sorted(SAMPLES)}")
    return found


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_levels(MODEL, tmp_path_factory.mktemp("late_model"))


# ---------------------------------------------------------------------------
# rows
# ---------------------------------------------------------------------------
def rows():
    for corner in corners.SIGNOFF_CORNERS:
        for moment in SAMPLES:
            reason = MISSES.get((corner, moment))
            marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=reason)] if reason else []
            yield pytest.param(corner, moment, marks=marks, id=f"{corner}-{moment}")


@pytest.mark.parametrize("corner, moment", list(rows()))
def test_model_follows_transistors(transistors, model, corner, moment):
    levels = transistors(corner)
    assert model[moment] == levels[moment], (
        f"{CELL} at {corner}, B pair {moment}: (Y, Y_N) = {model[moment]} in the model, "
        f"{levels[moment]} in the extracted cell")
