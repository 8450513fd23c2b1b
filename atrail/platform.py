# ---------------------------------------------------------------------------
# platform.py -- ORFS platform atr130 assembled from kit and views
# ---------------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE_FILES = ("config.mk", "buffers.tcl", "pdn.tcl", "tapcell.tcl", "make_tracks.tcl")
KIT_PLATFORM = "sky130hs"
KIT_TECH_LEF = "lef/sky130_fd_sc_hs.tlef"
KIT_FILES = ("setRC.tcl", "rcx_patterns.rules", "sky130hs.lyt", "sky130hs.lyp")
LAYER_MAP = "sky130A/libs.tech/klayout/tech/sky130A.map"
SITE_LEF = "atr_site.lef"
LIBERTY = ("atr__tt_025C_1v80.lib", "atr__ss_100C_1v60.lib")

# tapcell rounds its distance down to whole sites and puts an inner row's
# taps two distances apart, which must stay within the 27 um of the template
TAP_DISTANCE_MAX = 13.4

# cells that config.mk names by role, and whether each needs Liberty
ROLES = {
    "TAP_CELL_NAME": False,
    "TIEHI_CELL_AND_PORT": True,
    "TIELO_CELL_AND_PORT": True,
    "MIN_BUF_CELL_AND_PORTS": True,
    "CTS_BUF_LIST": True,
    "FILL_CELLS": False,
}

# masterslice layers as the kit's sky130 tech LEFs declare them; the cells'
# VPB and VNB pins lie on these
WELL_LAYERS = """LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER pwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE PWELL ;" ;
END pwell

"""

ASSIGNMENT = re.compile(r"^\s*export\s+([A-Z_0-9]+)\s*[?:+]?=\s*(.*?)\s*$")
MACRO = re.compile(r"^MACRO\s+(\S+)\s*$", re.M)
SITE_BLOCK = re.compile(r"^SITE[ \t]+(\S+)[ \t]*$.*?^END[ \t]+\1[ \t]*$", re.M | re.S)
CELL_NAME = re.compile(r"^\s*cell\s*\(\s*\"?([A-Za-z_0-9]+)\"?\s*\)", re.M)


class PlatformError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------
def environment_path(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise PlatformError(f"{name} is not set")
    return Path(value)


def need(path: Path, what: str) -> Path:
    if not path.is_file():
        raise PlatformError(f"no {what} {path}")
    return path


def settings(config: Path) -> dict[str, str]:
    """The exported variables of a config.mk template, last one wins."""
    values = {}
    for line in need(config, "platform template").read_text().splitlines():
        match = ASSIGNMENT.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def role_cells(values: dict[str, str], config: Path) -> dict[str, list[str]]:
    """Cell names of each role; a *_AND_PORT(S) setting names its cell first."""
    cells = {}
    for role in ROLES:
        words = values.get(role, "").split()
        if not words:
            raise PlatformError(f"{config}: {role} names no cell")
        cells[role] = words[:1] if role.endswith(("_AND_PORT", "_AND_PORTS")) else words
    return cells


def tap_distance(tapcell: Path) -> float:
    text = need(tapcell, "tap script").read_text()
    match = re.search(r"-distance\s+([0-9.]+)", text)
    if not match:
        raise PlatformError(f"{tapcell}: no -distance")
    distance = float(match.group(1))
    if distance > TAP_DISTANCE_MAX:
        raise PlatformError(f"{tapcell}: tap distance {distance} um is above "
                            f"{TAP_DISTANCE_MAX} um")
    return distance


# ---------------------------------------------------------------------------
# technology LEF
# ---------------------------------------------------------------------------
def site_block(site_lef: Path) -> str:
    match = SITE_BLOCK.search(need(site_lef, "site LEF").read_text())
    if not match:
        raise PlatformError(f"{site_lef}: no SITE")
    return match.group(0)


def technology_lef(kit_lef: Path, site_lef: Path) -> str:
    """The kit's technology LEF with the Atrail site and the well layers."""
    text = need(kit_lef, "kit technology LEF").read_text()
    site = site_block(site_lef)
    name = site.split()[1]
    if re.search(rf"^SITE\s+{name}\s*$", text, re.M):
        raise PlatformError(f"{kit_lef}: already has SITE {name}")
    if re.search(r"^LAYER\s+(nwell|pwell)\s*$", text, re.M):
        raise PlatformError(f"{kit_lef}: already has a well layer")

    first_layer = re.search(r"^LAYER\s", text, re.M)
    if not first_layer:
        raise PlatformError(f"{kit_lef}: no LAYER")
    cut = first_layer.start()
    return text[:cut] + site + "\n\n" + WELL_LAYERS + text[cut:]


# ---------------------------------------------------------------------------
# cell views
# ---------------------------------------------------------------------------
def cell_lefs(lef_folder: Path) -> dict[str, Path]:
    lefs = {}
    for path in sorted(lef_folder.glob("*.lef")):
        if path.name == SITE_LEF:
            continue
        names = MACRO.findall(path.read_text())
        if names != [path.stem]:
            raise PlatformError(f"{path}: expected one MACRO {path.stem}, found {names}")
        lefs[path.stem] = path
    if not lefs:
        raise PlatformError(f"no cell LEF in {lef_folder}")
    return lefs


def macro_text(path: Path) -> str:
    text = path.read_text()
    start = MACRO.search(text).start()
    end = text.rfind("END LIBRARY")
    if end < start:
        raise PlatformError(f"{path}: no END LIBRARY")
    return text[start:end].rstrip() + "\n"


def merged_lef(lefs: dict[str, Path]) -> str:
    header = 'VERSION 5.7 ;\nDIVIDERCHAR "/" ;\nBUSBITCHARS "[]" ;\n\n'
    return header + "\n".join(macro_text(path) for path in lefs.values()) + "END LIBRARY\n"


def liberty_cells(path: Path) -> set[str]:
    return set(CELL_NAME.findall(need(path, "Liberty").read_text()))


def lef_pins(path: Path) -> set[str]:
    return set(re.findall(r"^\s*PIN\s+(\S+)", path.read_text(), re.M))


def check_roles(values: dict[str, str], config: Path, lefs: dict[str, Path],
                gds: dict[str, Path], liberty: set[str]) -> None:
    for role, cells in role_cells(values, config).items():
        for cell in cells:
            where = f"{config}: {role} names {cell}"
            if cell not in lefs:
                raise PlatformError(f"{where}, which has no cell LEF")
            if cell not in gds:
                raise PlatformError(f"{where}, which has no GDS")
            if ROLES[role] and cell not in liberty:
                raise PlatformError(f"{where}, which has no Liberty")
        if role.endswith(("_AND_PORT", "_AND_PORTS")):
            cell, *ports = values[role].split()
            missing = [port for port in ports if port not in lef_pins(lefs[cell])]
            if missing:
                raise PlatformError(f"{config}: {role}: {cell} has no pin {' '.join(missing)}")


# ---------------------------------------------------------------------------
# assembly
# ---------------------------------------------------------------------------
def assemble(out: Path, root: Path = ROOT, flow_home: Path | None = None,
             pdk_root: Path | None = None, templates: Path | None = None) -> Path:
    flow_home = flow_home or environment_path("FLOW_HOME")
    pdk_root = pdk_root or environment_path("PDK_ROOT")
    templates = templates or root / "tech" / "atr130"
    kit = flow_home / "platforms" / KIT_PLATFORM

    # project inputs
    config = templates / "config.mk"
    values = settings(config)
    tap_distance(templates / "tapcell.tcl")
    for name in TEMPLATE_FILES:
        need(templates / name, "platform template")
    lefs = cell_lefs(root / "lef")
    gds = {path.stem: path for path in sorted((root / "build" / "gds").glob("atr_*.gds"))}
    for cell in lefs:
        if cell not in gds:
            raise PlatformError(f"cell {cell}: no GDS {root / 'build' / 'gds' / (cell + '.gds')} "
                                "(make build)")
    libraries = [need(root / "lib" / name, "Liberty") for name in LIBERTY]
    liberty = liberty_cells(libraries[0])
    check_roles(values, config, lefs, gds, liberty)

    # kit inputs
    tech = technology_lef(kit / KIT_TECH_LEF, root / "lef" / SITE_LEF)
    kit_files = [need(kit / name, "kit file") for name in KIT_FILES]
    layer_map = need(pdk_root / LAYER_MAP, "kit layer map")

    # write the platform afresh
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True)
    (out / "lef" / "atr130.tlef").write_text(tech)
    (out / "lef" / "atr130_merged.lef").write_text(merged_lef(lefs))
    for path in libraries:
        shutil.copyfile(path, out / "lib" / path.name)
    for cell in lefs:
        shutil.copyfile(gds[cell], out / "gds" / gds[cell].name)
    for name in TEMPLATE_FILES:
        shutil.copyfile(templates / name, out / name)
    for path in kit_files:
        shutil.copyfile(path, out / path.name)
    shutil.copyfile(layer_map, out / layer_map.name)
    return out


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="atrail.platform")
    parser.add_argument("--out", type=Path, default=Path("build/atr130"))
    parser.add_argument("--templates", type=Path, default=ROOT / "tech" / "atr130")
    args = parser.parse_args(argv)
    try:
        out = assemble(args.out, templates=args.templates)
    except PlatformError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"platform atr130 in {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
