# ---------------------------------------------------------------------------
# test_platform.py -- assembly of the ORFS platform atr130
# ---------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import shutil
from pathlib import Path

import pytest

from atrail import platform

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "tech" / "atr130"

KIT_LEF = """VERSION 5.7 ;
SITE unit
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.48 BY 3.33 ;
END unit

LAYER li1
  TYPE ROUTING ;
END li1

END LIBRARY
"""


def cell_lef(name: str, pins: list[str]) -> str:
    body = "".join(f"  PIN {pin}\n    DIRECTION INOUT ;\n  END {pin}\n" for pin in pins)
    return (f"VERSION 5.7 ;\nMACRO {name}\n  CLASS CORE ;\n  SIZE 0.96 BY 3.33 ;\n"
            f"  SITE atr_core ;\n{body}END {name}\nEND LIBRARY\n")


def role_pins() -> dict[str, set[str]]:
    """Every cell that the committed template names, with the pins it asks for."""
    values = platform.settings(TEMPLATES / "config.mk")
    pins: dict[str, set[str]] = {}
    for role in platform.ROLES:
        cell, *ports = values[role].split()
        cells = [cell] if role.endswith(("_AND_PORT", "_AND_PORTS")) else values[role].split()
        for name in cells:
            pins.setdefault(name, set()).update(ports)
    return pins


@pytest.fixture
def project(tmp_path: Path) -> dict[str, Path]:
    """A project, kit platform and PDK of hand-made files around the committed templates."""
    root, flow_home, pdk_root = tmp_path / "project", tmp_path / "flow", tmp_path / "pdk"
    for folder in ("lef", "lib", "build/gds"):
        (root / folder).mkdir(parents=True)
    shutil.copytree(TEMPLATES, root / "tech" / "atr130")
    shutil.copyfile(ROOT / "lef" / "atr_site.lef", root / "lef" / "atr_site.lef")

    cells = role_pins()
    cells.setdefault("atr_sabl_and2_1", set())
    for name, pins in cells.items():
        (root / "lef" / f"{name}.lef").write_text(cell_lef(name, sorted(pins | {"VPWR", "VGND"})))
        (root / "build" / "gds" / f"{name}.gds").write_bytes(b"gds")
    liberty = "library (atr) {\n" + "".join(f"  cell ({name}) {{\n  }}\n" for name in cells) + "}\n"
    for name in platform.LIBERTY:
        (root / "lib" / name).write_text(liberty)

    kit = flow_home / "platforms" / platform.KIT_PLATFORM
    (kit / "lef").mkdir(parents=True)
    (kit / platform.KIT_TECH_LEF).write_text(KIT_LEF)
    for name in platform.KIT_FILES:
        (kit / name).write_text(f"{name}\n")
    layer_map = pdk_root / platform.LAYER_MAP
    layer_map.parent.mkdir(parents=True)
    layer_map.write_text("met1 LEFPIN,NET 68 20\n")
    return {"root": root, "flow_home": flow_home, "pdk_root": pdk_root, "kit": kit,
            "out": tmp_path / "atr130"}


def assemble(files: dict[str, Path]) -> Path:
    return platform.assemble(files["out"], root=files["root"], flow_home=files["flow_home"],
                             pdk_root=files["pdk_root"])


# ---------------------------------------------------------------------------
# technology LEF
# ---------------------------------------------------------------------------
def check_tech_lef(text: str) -> None:
    site = re.search(r"^SITE atr_core$(.*?)^END atr_core$", text, re.M | re.S)
    assert site and "SIZE 0.48 BY 3.33 ;" in site.group(1)
    for well in ("nwell", "pwell"):
        layer = re.search(rf"^LAYER {well}$(.*?)^END {well}$", text, re.M | re.S)
        assert layer and "TYPE MASTERSLICE ;" in layer.group(1)
        assert text.index(f"LAYER {well}") < text.index("LAYER li1")


def test_tech_lef_has_site_and_wells(project):
    out = assemble(project)
    check_tech_lef((out / "lef" / "atr130.tlef").read_text())
    assert (out / "sky130A.map").is_file()
    assert {path.name for path in (out / "gds").iterdir()} == \
        {path.name for path in (project["root"] / "build" / "gds").iterdir()}


def test_kit_tech_lef_takes_site_and_wells():
    kit_lef = Path(os.environ["FLOW_HOME"]) / "platforms" / platform.KIT_PLATFORM / platform.KIT_TECH_LEF
    text = platform.technology_lef(kit_lef, ROOT / "lef" / "atr_site.lef")
    check_tech_lef(text)
    assert "SITE unit\n" in text


def test_merged_lef_holds_every_cell_once(project):
    out = assemble(project)
    text = (out / "lef" / "atr130_merged.lef").read_text()
    names = re.findall(r"^MACRO (\S+)$", text, re.M)
    assert sorted(names) == sorted(role_pins().keys() | {"atr_sabl_and2_1"})
    assert text.count("END LIBRARY") == 1


# ---------------------------------------------------------------------------
# missing and garbled inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", [platform.KIT_TECH_LEF, *platform.KIT_FILES])
def test_missing_kit_file(project, name):
    (project["kit"] / name).unlink()
    with pytest.raises(platform.PlatformError, match=f"no kit .*{re.escape(Path(name).name)}"):
        assemble(project)
    assert not project["out"].exists()


def test_missing_layer_map(project):
    (project["pdk_root"] / platform.LAYER_MAP).unlink()
    with pytest.raises(platform.PlatformError, match="no kit layer map"):
        assemble(project)


def test_missing_cell_lef(project):
    (project["root"] / "lef" / "atr_conb_1.lef").unlink()
    with pytest.raises(platform.PlatformError, match="names atr_conb_1, which has no cell LEF"):
        assemble(project)


def test_cell_without_gds(project):
    (project["root"] / "build" / "gds" / "atr_sabl_and2_1.gds").unlink()
    with pytest.raises(platform.PlatformError, match="cell atr_sabl_and2_1: no GDS"):
        assemble(project)


def test_cell_lef_of_another_macro(project):
    path = project["root"] / "lef" / "atr_sabl_and2_1.lef"
    path.write_text(cell_lef("atr_sabl_xor2_1", ["Y"]))
    with pytest.raises(platform.PlatformError, match="expected one MACRO atr_sabl_and2_1"):
        assemble(project)


def test_tie_pin_missing(project):
    path = project["root"] / "lef" / "atr_conb_1.lef"
    path.write_text(cell_lef("atr_conb_1", ["HI", "VPWR", "VGND"]))
    with pytest.raises(platform.PlatformError, match="atr_conb_1 has no pin LO"):
        assemble(project)


def test_kit_lef_without_layers(project):
    (project["kit"] / platform.KIT_TECH_LEF).write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(platform.PlatformError, match="no LAYER"):
        assemble(project)


def test_site_lef_without_site(project):
    (project["root"] / "lef" / "atr_site.lef").write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(platform.PlatformError, match="no SITE"):
        assemble(project)


# ---------------------------------------------------------------------------
# tap distance
# ---------------------------------------------------------------------------
def test_committed_tap_distance_within_limit():
    assert platform.tap_distance(TEMPLATES / "tapcell.tcl") <= 13.4


@pytest.mark.parametrize("distance, fails", [("13.4", False), ("13.41", True), ("14", True)])
def test_tap_distance_limit(tmp_path, distance, fails):
    script = tmp_path / "tapcell.tcl"
    script.write_text(f"tapcell -distance {distance} -tapcell_master atr_tap_1\n")
    if fails:
        with pytest.raises(platform.PlatformError, match="above 13.4 um"):
            platform.tap_distance(script)
    else:
        assert platform.tap_distance(script) == float(distance)


def test_tap_script_without_distance(tmp_path):
    script = tmp_path / "tapcell.tcl"
    script.write_text("tapcell -tapcell_master atr_tap_1\n")
    with pytest.raises(platform.PlatformError, match="no -distance"):
        platform.tap_distance(script)


def test_tap_distance_too_far_stops_assembly(project):
    script = project["root"] / "tech" / "atr130" / "tapcell.tcl"
    script.write_text(script.read_text().replace("-distance 13.4", "-distance 14"))
    with pytest.raises(platform.PlatformError, match="tap distance 14.0 um"):
        assemble(project)
