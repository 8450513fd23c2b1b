# ---------------------------------------------------------------------------
# flow.py -- schematic netlisting and Magic layout runs
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .cells import CellError, description

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build")

# Magic complaints that leave the exit code at 0 and the views half written
MAGIC_COMPLAINTS = re.compile(r"^(Error|layout error)\b|Exactly one label may be present", re.M)


class FlowError(RuntimeError):
    pass


def pdk_root() -> Path:
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise FlowError("PDK_ROOT is not set")
    root = Path(value)
    if not (root / "sky130A").is_dir():
        raise FlowError(f"no sky130A under PDK_ROOT ({root})")
    return root


def cells() -> list[str]:
    return sorted(path.name for path in (ROOT / "cells").iterdir()
                  if (path / f"{path.name}.sch").exists())


def source(cell: str, suffix: str) -> Path:
    path = ROOT / "cells" / cell / f"{cell}{suffix}"
    if not path.exists():
        raise FlowError(f"cell {cell}: no source {path}")
    return path


def netlist(cell: str, build: Path = BUILD) -> Path:
    """Netlist the xschem schematic for LVS, as a subcircuit."""
    schematic = source(cell, ".sch")
    out = (build / "schematic").resolve()
    out.mkdir(parents=True, exist_ok=True)
    target = out / f"{cell}.spice"
    target.unlink(missing_ok=True)

    # xschem exits 1 without a netlist when HOME has no .xschem folder
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    rcfile = pdk_root() / "sky130A/libs.tech/xschem/xschemrc"
    command = [
        "xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
        "--tcl", "set top_is_subckt 1; set lvs_netlist 1; set undo_type memory",
        "-o", str(out), "-N", target.name, str(schematic),
    ]
    result = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent)
    if result.returncode != 0 or not target.exists():
        raise FlowError(f"cell {cell}: xschem failed on {schematic} "
                        f"(exit {result.returncode}): {result.stderr.strip()[-400:]}")

    # keep the netlist free of this machine's paths, so two runs agree
    lines = [line for line in target.read_text().splitlines()
             if not line.startswith("** sch_path")]
    target.write_text(f"** {cell} schematic netlist, written by xschem\n"
                      + "\n".join(lines) + "\n")
    return target


def magic(runner: Path, log: Path, timeout: float | None = None) -> subprocess.CompletedProcess:
    """Run a Tcl script in batch Magic under the kit's magicrc, from the script's folder."""
    rcfile = pdk_root() / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), runner.name],
                            capture_output=True, text=True, cwd=runner.parent, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    return result


def complaint(result: subprocess.CompletedProcess) -> str | None:
    """The first line of a Magic complaint that left the exit code at 0."""
    text = result.stdout + result.stderr
    found = MAGIC_COMPLAINTS.search(text)
    return text[found.start():].splitlines()[0].strip() if found else None


def layout(cell: str, build: Path = BUILD) -> Path:
    """Draw the cell in Magic; writes the .mag, GDS and LEF views."""
    script = source(cell, ".tcl")
    folders = {name: (build / name).resolve() for name in ("mag", "gds", "lef")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    for name, suffix in (("gds", ".gds"), ("lef", ".lef"), ("mag", ".mag")):
        (folders[name] / f"{cell}{suffix}").unlink(missing_ok=True)

    runner = folders["mag"] / f"{cell}.run.tcl"
    runner.write_text(
        "if {[catch {source " + str(script) + "} message]} {\n"
        "    puts stderr \"layout error: $message\"\n"
        "    exit 1\n"
        "}\n"
        "quit -noprompt\n")
    log = folders["mag"] / f"{cell}.log"
    result = magic(runner, log)

    gds = folders["gds"] / f"{cell}.gds"
    lef = folders["lef"] / f"{cell}.lef"
    if result.returncode != 0 or not gds.exists() or not lef.exists():
        raise FlowError(f"cell {cell}: Magic failed on {script} (log {log})")
    line = complaint(result)
    if line:
        raise FlowError(f"cell {cell}: Magic complained on {script}: {line} (log {log})")
    lef.write_text(f"# {cell}.lef -- abstract written by Magic's lef write from "
                   f"cells/{cell}/{cell}.tcl (make layout); do not edit\n" + lef.read_text())
    return gds


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.flow")
    parser.add_argument("step", choices=("netlist", "layout", "cells"))
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--kind", help="with cells: only the cells of this kind")
    args = parser.parse_args(argv)

    try:
        if args.step == "cells":
            names = cells()
            if args.kind:
                names = [name for name in names if description(name)[1].get("kind") == args.kind]
            print(" ".join(names))
        for cell in args.cells:
            {"netlist": netlist, "layout": layout}[args.step](cell)
    except (FlowError, CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
