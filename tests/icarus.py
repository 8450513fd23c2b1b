# ---------------------------------------------------------------------------
# icarus.py -- Icarus Verilog runs shared by the tests
# ---------------------------------------------------------------------------
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import pytest

# SystemVerilog and specify path delays, as the cell models need
SPECIFY = ("-g2012", "-gspecify")


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(folder: Path, *sources: Path, options: tuple[str, ...] = ()) -> list[list[str]]:
    """Compile and run with Icarus; the '@' lines of the run, split."""
    binary = folder / "sim.vvp"
    compiled = subprocess.run([tool("iverilog"), *options, "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("@ ")]
