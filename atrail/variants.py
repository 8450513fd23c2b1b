# ---------------------------------------------------------------------------
# variants.py -- pull-down network variants of the SABL AND2
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import datetime
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import cells, flow, ned, spice

CELL = "atr_sabl_and2_1"
REFERENCE = "atr_sabl_xor2_1"
ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build")
FOLDER = BUILD / "variants"
SCHEMATIC = BUILD / "schematic" / f"{CELL}.spice"
CONFIG = Path("signoff/atr.toml")

FINGER = 0.65
ROW = 3.33
INPUTS = ("A", "A_N", "B", "B_N")
SUPPLY_NETS = ("VPWR", "VPB")

# lane_reach search: the match wanted, the grid and the range tried, in um
MATCH = 0.02
REACH_GRID = 0.01
REACH_RANGE = (0.0, 1.2)
REACH_START = 0.22
REACH_PROBE = 0.40
REACH_TRIES = 6


class VariantError(RuntimeError):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    spare_fingers: int
    keep_mk: int
    text: str


VARIANTS = (
    Variant("plain", 0, 0, "fully connected, plain"),
    Variant("stacked", 0, 1, "stacked B_N leg only"),
    Variant("spares2", 2, 0, "spares of 2 fingers only (the committed default)"),
    Variant("default", 2, 1, "spares of 2 fingers and stacked leg (the first default)"),
    Variant("spares4", 4, 1, "spares of 4 fingers and stacked leg"),
    Variant("spares1", 1, 1, "spares of 1 finger and stacked leg"),
    Variant("spares3", 3, 1, "spares of 3 fingers and stacked leg"),
)


def variant(name: str) -> Variant:
    for item in VARIANTS:
        if item.name == name:
            return item
    raise VariantError(f"no variant {name!r}; known: {', '.join(item.name for item in VARIANTS)}")


# ---------------------------------------------------------------------------
# views of one variant
# ---------------------------------------------------------------------------
def schematic(text: str, item: Variant) -> str:
    """The schematic netlist with the variant's network, whichever network it starts from.

    MB_N, MK and the spares are written anew from MB_N's model and sizes, so
    that a committed default without MK or spares still yields every variant.
    The layout joins the floating contacts of a spare strip, so each strip is
    one device whatever its finger count.
    """
    lines, network, place = [], None, None
    for line in text.splitlines():
        fields = line.split()
        device = fields[0].upper() if fields else ""
        if device in ("XMS", "XMS_N", "XMK"):
            continue
        if device == "XMB_N":
            network, place = fields, len(lines)
            continue
        lines.append(line)
    if network is None:
        raise VariantError(f"{SCHEMATIC}: no device XMB_N")

    def device(name: str, drain: str, gate: str, source: str, fingers: int = 1) -> str:
        text = " ".join([name, drain, gate, source, *network[4:]])
        text = re.sub(r"\bW=\S+", f"W={round(FINGER * fingers, 4):g}", text)
        return re.sub(r"\bnf=\S+", f"nf={fingers}", text)

    group = [device(network[0], network[1], network[2], "K" if item.keep_mk else "F")]
    if item.keep_mk:
        group.append(device("XMK", "K", "VPWR", "F"))
    if item.spare_fingers:
        group.append(device("XMS", "T", "A_N", "P", item.spare_fingers))
        group.append(device("XMS_N", "T_N", "A", "P_N", item.spare_fingers))
    lines[place:place] = group
    return f"** {CELL} variant {item.name}, written by atrail.variants\n" + "\n".join(lines) + "\n"


def configuration(item: Variant, folder: Path) -> str:
    return "\n".join([
        f"# {item.name} variant of {CELL}, written by atrail.variants",
        'kind = "cells"',
        'kit = "sky130"',
        f'name = "atr_variant_{item.name}"',
        "",
        "[library]",
        f'cells = ["{CELL}"]',
        f'layout = "{folder}/gds/{{cell}}.gds"',
        f'schematic = "{folder}/schematic/{{cell}}.spice"',
        f'lef = ["{folder}/lef/{{cell}}.lef", "lef/atr_site.lef"]',
        'joined = ["VPWR", "VGND"]',
        'bias = {VPWR = "vdd", VGND = "0", VPB = "vdd", VNB = "0"}',
        "",
        "[[cell]]",
        f'name = "{CELL}"',
        'legal = "((A ^ A_N) & (B ^ B_N)) | !(A | A_N | B | B_N)"',
        'precharge = "!CLK"',
        "",
    ])


def draw(item: Variant, reach: float, folder: Path) -> Path:
    """Magic run of the cell script with the variant's settings."""
    script = ROOT / "cells" / CELL / f"{CELL}.tcl"
    mag = (folder / "mag").resolve()
    for name in ("mag", "gds", "lef"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    gds = folder / "gds" / f"{CELL}.gds"
    gds.unlink(missing_ok=True)
    runner = mag / f"{CELL}.run.tcl"
    runner.write_text(
        f"set spare_fingers {item.spare_fingers}\n"
        f"set keep_mk {item.keep_mk}\n"
        f"set lane_reach {reach:.3f}\n"
        "if {[catch {source " + str(script) + "} message]} {\n"
        "    puts stderr \"layout error: $message\"\n"
        "    exit 1\n"
        "}\n"
        "quit -noprompt\n")
    log = mag / f"{CELL}.log"
    result = flow.magic(runner, log)
    line = flow.complaint(result)
    if result.returncode != 0 or not gds.exists() or line:
        raise VariantError(f"variant {item.name}: Magic failed at lane_reach {reach:.3f}: "
                           f"{line or 'no GDS'} (log {log})")
    return gds


def extract(item: Variant, folder: Path) -> Path:
    config = folder / "signoff.toml"
    result = subprocess.run(["signoff", "extract", str(config), CELL, "-j", "1",
                             "--to", str(folder / "extracted"), "--out", str(folder / "signoff")],
                            capture_output=True, text=True)
    netlist = folder / "extracted" / f"{CELL}.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise VariantError(f"variant {item.name}: signoff extract failed "
                           f"({(result.stdout + result.stderr).strip()[-400:]})")
    return netlist


def wiring(netlist: Path, net: str) -> float:
    """Extracted wiring capacitance of a net to everything, in fF."""
    total, found = 0.0, False
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C") and net in fields[1:3]:
            total += float(fields[3])
            found = True
    if not found:
        raise VariantError(f"{netlist}: no capacitance on net {net}")
    return total * 1e15


def imbalance(netlist: Path) -> tuple[float, float, float]:
    top, other = wiring(netlist, "t"), wiring(netlist, "t_n")
    return top, other, (top - other) / other


def build(item: Variant, root: Path = FOLDER) -> dict:
    """Schematic, layout and extraction of a variant, with lane_reach tuned."""
    folder = root / item.name
    (folder / "schematic").mkdir(parents=True, exist_ok=True)
    if not SCHEMATIC.is_file():
        raise VariantError(f"no {SCHEMATIC} (run python3 -m atrail.flow netlist {CELL})")
    (folder / "schematic" / f"{CELL}.spice").write_text(schematic(SCHEMATIC.read_text(), item))
    (folder / "signoff.toml").write_text(configuration(item, folder))

    # lane_reach by the secant through two extractions, then on the grid
    tried: dict[float, float] = {}

    def attempt(reach: float) -> float:
        reach = round(min(max(reach, REACH_RANGE[0]), REACH_RANGE[1]) / REACH_GRID) * REACH_GRID
        reach = round(reach, 3)
        if reach not in tried:
            draw(item, reach, folder)
            tried[reach] = imbalance(extract(item, folder))[2]
        return reach

    first, second = attempt(REACH_START), attempt(REACH_PROBE)
    for _ in range(REACH_TRIES):
        best = min(tried, key=lambda reach: abs(tried[reach]))
        if abs(tried[best]) <= MATCH / 4:
            break
        slope = (tried[second] - tried[first]) / (second - first)
        if slope == 0:
            break
        guess = attempt(best - tried[best] / slope)
        if guess == best:
            break
        first, second = best, guess
    reach = min(tried, key=lambda value: abs(tried[value]))
    draw(item, reach, folder)
    netlist = extract(item, folder)

    top, other, difference = imbalance(netlist)
    devices, width = gate_width(folder / "schematic" / f"{CELL}.spice")
    lef = folder / "lef" / f"{CELL}.lef"
    size = cells.lef_size(lef)
    return {"variant": item.name, "reach": reach, "t_fF": top, "t_n_fF": other,
            "t_match": 100 * difference, "devices": devices, "gate_um": width,
            "width_um": size[0], "area_um2": round(size[0] * size[1], 3), "netlist": netlist}


def gate_width(path: Path) -> tuple[int, float]:
    devices, total = 0, 0.0
    for line in path.read_text().splitlines():
        if line.upper().startswith("XM"):
            match = re.search(r"\bW=([0-9.]+)", line)
            if not match:
                raise VariantError(f"{path}: no W on {line!r}")
            devices += 1
            total += float(match.group(1))
    return devices, round(total, 3)


def uncoupled(netlist: Path, folder: Path) -> Path:
    """A copy with every input-to-supply capacitance moved to ground."""
    lines = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].upper().startswith("C"):
            ends = fields[1:3]
            if set(ends) & set(INPUTS) and set(ends) & set(SUPPLY_NETS):
                other = next(end for end in ends if end in INPUTS)
                fields[1:3] = [other, "VGND"]
                line = " ".join(fields)
        lines.append(line)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{netlist.stem}.uncoupled.spice"
    target.write_text("\n".join(lines) + "\n")
    return target


# ---------------------------------------------------------------------------
# study
# ---------------------------------------------------------------------------
def measure(jobs: list[tuple[str, str, str, Path | None]], workers: int) -> dict:
    """NED runs of (label, cell, corner, netlist), each in its own run folder."""
    def one(job):
        label, cell, corner, netlist = job
        result = ned.measure(cell, corner, netlist, runs=FOLDER / "runs", label=label)
        return label, ned.summary(result)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, jobs))


def report(rows: list[dict]) -> str:
    head = (f"{'run':<22} {'dev':>3} {'gate um':>7} {'area':>6} {'reach':>5} {'T/T_N %':>7} "
            f"{'E1':>7} {'E2':>7} {'E3':>7} {'E4':>7} {'eNSD':>6} {'eNED':>6} {'pair':>6} "
            f"{'pNSD':>6} {'pNED':>6} {'pair':>6} {'pre fJ':>7} {'delay ps':>11} {'s':>5}")
    lines = [head]
    for row in rows:
        build_part = (f"{row['devices']:>3} {row['gate_um']:7.2f} {row['area_um2']:6.2f} "
                      f"{row['reach']:5.2f} {row['t_match']:7.2f}" if "devices" in row
                      else f"{'':>3} {'':>7} {'':>6} {'':>5} {'':>7}")
        energies = " ".join(f"{row[f'evaluation_{name}']:7.3f}" for name in ned.TRANSITIONS)
        lines.append(
            f"{row['run']:<22} {build_part} {energies} "
            f"{row['evaluation_nsd']:6.3f} {row['evaluation_ned']:6.3f} {row['evaluation_pair_ned']:6.3f} "
            f"{row['precharge_nsd']:6.3f} {row['precharge_ned']:6.3f} {row['precharge_pair_ned']:6.3f} "
            f"{row['precharge_mean']:7.2f} {row['delay_min']:5.0f}-{row['delay_max']:<5.0f} "
            f"{row['seconds']:5.1f}")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.variants")
    parser.add_argument("variants", nargs="*", help="default: every variant")
    parser.add_argument("--corner", action="append", help="default: tt")
    parser.add_argument("--uncoupled", action="store_true",
                        help="also run each variant with its input-to-supply capacitance on ground")
    parser.add_argument("--reference", action="store_true", help=f"also run {REFERENCE}")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    corners = args.corner or ["tt"]

    try:
        chosen = [variant(name) for name in args.variants] or list(VARIANTS)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            built = list(pool.map(build, chosen))

        jobs = []
        for corner in corners:
            for row in built:
                jobs.append((f"{row['variant']}.{corner}", CELL, corner, row["netlist"]))
                if args.uncoupled:
                    jobs.append((f"{row['variant']}.uncoupled.{corner}", CELL, corner,
                                 uncoupled(row["netlist"], row["netlist"].parent)))
            if args.reference:
                jobs.append((f"{REFERENCE}.{corner}", REFERENCE, corner, None))
                if args.uncoupled:
                    jobs.append((f"{REFERENCE}.uncoupled.{corner}", REFERENCE, corner,
                                 uncoupled(ned.EXTRACTED / f"{REFERENCE}.spice", FOLDER / REFERENCE)))
        results = measure(jobs, args.jobs)
    except (VariantError, ned.NedError, spice.SpiceError, flow.FlowError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    rows = []
    by_name = {row["variant"]: row for row in built}
    for label, figures in results.items():
        name = label.split(".")[0]
        rows.append({"run": label, **by_name.get(name, {}), **figures})
    for row in rows:
        row.pop("netlist", None)

    stamp = datetime.date.today().isoformat()
    text = (f"SABL AND2 network variants, nominal NED sequence (python3 -m atrail.variants "
            f"{' '.join(argv if argv is not None else sys.argv[1:])}), {stamp}\n" + report(rows))
    print(text, end="")
    FOLDER.mkdir(parents=True, exist_ok=True)
    tag = "_".join(corners)
    (FOLDER / f"report_{tag}.txt").write_text(text)
    with (FOLDER / f"report_{tag}.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=sorted({key for row in rows for key in row}))
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
