# ---------------------------------------------------------------------------
# test_pins.py -- router access to every signal pin
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from atrail import flow, template

ROOT = Path(__file__).resolve().parent.parent
HALF_MCON = template.CONTACT / 2


def pins(lef_text: str) -> dict[str, list[tuple[str, list[float]]]]:
    found = {}
    for match in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", lef_text, re.M | re.S):
        name, body = match.group(1), match.group(2)
        shapes, layer = [], None
        for line in body.splitlines():
            line = line.strip()
            if line.startswith("LAYER"):
                layer = line.split()[1]
            elif line.startswith("RECT"):
                shapes.append((layer, [float(value) for value in line.split()[1:5]]))
        found[name] = shapes
    return found


def access_points(shapes, width):
    tracks_x = [template.LI1_OFFSET + index * template.LI1_PITCH
                for index in range(round(width / template.LI1_PITCH))]
    points = []
    for x in tracks_x:
        for y in template.met1_tracks():
            for layer, (x1, y1, x2, y2) in shapes:
                if (layer == "li1" and x1 <= x - HALF_MCON + 1e-9 and x + HALF_MCON <= x2 + 1e-9
                        and y1 <= y - HALF_MCON + 1e-9 and y + HALF_MCON <= y2 + 1e-9):
                    points.append((x, y))
    return points


@pytest.mark.parametrize("cell", flow.cells())
def test_every_signal_pin_has_an_access_point(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    width = float(re.search(r"SIZE ([0-9.]+) BY", text).group(1))
    for name, shapes in pins(text).items():
        if name in ("VPWR", "VGND", "VPB", "VNB"):
            continue
        assert access_points(shapes, width), f"{cell}/{name} covers no track crossing"


def test_pin_just_off_the_track_has_none():
    shapes = [("li1", [0.156, 1.41, 0.435, 1.75])]
    assert access_points(shapes, 0.96) == []
    shapes = [("li1", [0.155, 1.41, 0.435, 1.75])]
    assert access_points(shapes, 0.96) == [(0.24, 1.665)]


def test_pin_on_another_layer_has_none():
    assert access_points([("met2", [0.0, 0.0, 0.96, 3.33])], 0.96) == []
