# ---------------------------------------------------------------------------
# test_pins.py -- router access to every signal pin
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from atrail import flow, template

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"VPWR", "VGND", "VPB", "VNB"}


def nm(value_um: float) -> int:
    """A length in whole nm, so that edges compare exactly."""
    return round(value_um * 1000)


# template numbers in nm
REACH      = nm(template.PIN_LANDING) // 2
LI1_OFFSET = nm(template.LI1_OFFSET)
LI1_PITCH  = nm(template.LI1_PITCH)
MET1_Y     = [nm(y) for y in template.met1_tracks()]


class LefError(ValueError):
    pass


# ---------------------------------------------------------------------------
# LEF reading
# ---------------------------------------------------------------------------
def read_lef(text: str) -> tuple[int, dict[str, list[tuple[str, tuple[int, ...]]]]]:
    """Cell width and each pin's shapes as (layer, (x1, y1, x2, y2)) in nm."""
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise LefError("no SIZE")
    width = nm(number(size.group(1)))

    opened = re.findall(r"^\s*PIN\s+(\S+)\s*$", text, re.M)
    blocks = re.findall(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", text, re.M | re.S)
    if not opened:
        raise LefError("no PIN")
    if len(blocks) != len(opened):
        raise LefError(f"{len(opened) - len(blocks)} PIN without its END")

    pins = {}
    for name, body in blocks:
        shapes, layer = [], None
        for line in body.splitlines():
            fields = line.replace(";", " ").split()
            if not fields:
                continue
            if fields[0] == "LAYER":
                if len(fields) != 2:
                    raise LefError(f"pin {name}: LAYER needs one name: {line.strip()}")
                layer = fields[1]
            elif fields[0] == "RECT":
                if layer is None:
                    raise LefError(f"pin {name}: RECT before any LAYER")
                if len(fields) != 5:
                    raise LefError(f"pin {name}: RECT needs four numbers: {line.strip()}")
                shapes.append((layer, tuple(nm(number(field)) for field in fields[1:])))
        if not shapes:
            raise LefError(f"pin {name} has no shape")
        pins[name] = shapes
    return width, pins


def number(field: str) -> float:
    try:
        return float(field)
    except ValueError:
        raise LefError(f"not a number: {field}") from None


# ---------------------------------------------------------------------------
# coverage by a union of rectangles
# ---------------------------------------------------------------------------
def samples(low, high, edges):
    if low == high:
        return [low]
    cuts = sorted({low, high, *(edge for edge in edges if low < edge < high)})
    return [(a + b) / 2 for a, b in zip(cuts, cuts[1:])]


def covered(rects, x1, y1, x2, y2) -> bool:
    """The box lies wholly on the union of the rectangles."""
    xs = samples(x1, x2, [edge for rect in rects for edge in (rect[0], rect[2])])
    ys = samples(y1, y2, [edge for rect in rects for edge in (rect[1], rect[3])])
    return all(any(left <= x <= right and bottom <= y <= top
                   for left, bottom, right, top in rects)
               for x in xs for y in ys)


# ---------------------------------------------------------------------------
# the pin access rule
# ---------------------------------------------------------------------------
def li1_tracks(width):
    return list(range(LI1_OFFSET, width, LI1_PITCH))


def landing(rects, x, y) -> bool:
    return covered(rects, x - REACH, y - REACH, x + REACH, y + REACH)


def landings(rects, width):
    """Track crossings where the pin holds an mcon with its margin."""
    return [(x, y) for x in li1_tracks(width) for y in MET1_Y if landing(rects, x, y)]


def runs(intervals):
    merged = []
    for low, high in sorted(intervals):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return merged


def unusable(rects, width):
    """Where a li1 track meets the pin with no room for a centred mcon."""
    faults = []
    for x in li1_tracks(width):
        reaching = [rect for rect in rects if rect[0] <= x <= rect[2]]
        if not reaching:
            continue

        # crossings offered to the router
        for y in MET1_Y:
            inside = any(bottom <= y <= top for _, bottom, _, top in reaching)
            if inside and not landing(rects, x, y):
                faults.append(f"crossing x {x} y {y} nm has no room for the mcon")

        # width across the track and length along it
        edges = [edge for rect in rects for edge in (rect[1], rect[3])]
        for low, high in runs((rect[1], rect[3]) for rect in reaching):
            if high - low < 2 * REACH:
                faults.append(f"track x {x} nm crosses y {low} to {high} nm, too short")
            for y in samples(low, high, edges):
                if not covered(rects, x - REACH, y, x + REACH, y):
                    faults.append(f"track x {x} nm crosses at y {y:.0f} nm, too narrow")
                    break
    return faults


def check_file(path: Path) -> list[str]:
    if not path.is_file():
        raise LefError(f"no LEF at {path}")
    return check(path.read_text())


def check(lef_text: str) -> list[str]:
    """Every fault of the rule in one cell's LEF; an empty list passes."""
    width, pins = read_lef(lef_text)
    faults = []
    for name, shapes in pins.items():
        if name in SUPPLIES:
            continue
        rects = [rect for layer, rect in shapes if layer == "li1"]
        if not landings(rects, width):
            faults.append(f"{name}: no track crossing holds an mcon with its margin")
        faults += [f"{name}: {fault}" for fault in unusable(rects, width)]
    return faults


# ---------------------------------------------------------------------------
# every cell of the library
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", flow.cells())
def test_every_signal_pin_keeps_the_access_rule(cell):
    assert check_file(ROOT / "lef" / f"{cell}.lef") == []


# ---------------------------------------------------------------------------
# the rule at its limits
# ---------------------------------------------------------------------------
def lef(*rects, layer="li1", width=0.96):
    lines = [f"        RECT {' '.join(f'{value:.3f}' for value in rect)} ;" for rect in rects]
    return (f"MACRO cell\n  SIZE {width:.3f} BY 3.330 ;\n  PIN A\n    PORT\n"
            f"      LAYER {layer} ;\n" + "\n".join(lines) + "\n    END\n  END A\nEND cell\n")


# margin just met around the crossing at x 0.24, y 1.665
EXACT = (0.115, 1.54, 0.365, 1.79)


def test_margin_just_met_is_a_landing():
    width, pins = read_lef(lef(EXACT))
    rects = [rect for _, rect in pins["A"]]
    assert landings(rects, width) == [(240, 1665)]
    assert check(lef(EXACT)) == []


@pytest.mark.parametrize("side, step", [(0, 0.005), (1, 0.005), (2, -0.005), (3, -0.005)])
def test_margin_just_short_on_each_side_fails(side, step):
    shape = list(EXACT)
    shape[side] += step
    faults = check(lef(tuple(shape)))
    assert "A: no track crossing holds an mcon with its margin" in faults


def test_shape_just_clear_of_a_track_passes():
    # the second rectangle stops 5 nm short of the track at x 0.72
    assert check(lef(EXACT, (0.365, 1.54, 0.715, 1.71))) == []


def test_narrow_leg_on_a_track_fails():
    # HI's old leg, 0.035 too narrow on the left of the track at x 1.2
    faults = check(lef((1.035, 2.24, 1.355, 2.92), (1.15, 0.45, 1.355, 2.24), width=1.44))
    assert any("crossing x 1200 y 555" in fault for fault in faults)
    assert any("too narrow" in fault for fault in faults)


def test_shape_touching_a_track_fails():
    faults = check(lef(EXACT, (0.365, 1.54, 0.72, 1.71)))
    assert any("x 720" in fault and "too narrow" in fault for fault in faults)


def test_crossing_just_inside_the_end_fails():
    # LO drawn to y 1.30 offers the crossing at 1.295 without room above it
    faults = check(lef((0.595, 0.80, 0.845, 1.30)))
    assert faults == ["A: crossing x 720 y 1295 nm has no room for the mcon"]


def test_crossing_just_outside_the_end_passes():
    assert check(lef((0.595, 0.80, 0.845, 1.29))) == []


def test_run_just_long_enough_passes_and_shorter_fails():
    assert check(lef((0.595, 0.80, 0.845, 1.05))) == []
    faults = check(lef((0.595, 0.80, 0.845, 1.045)))
    assert any("too short" in fault for fault in faults)


def test_union_of_pieces_is_one_landing():
    # Magic splits a pin into strips; the router sees their union
    assert check(lef((0.115, 1.54, 0.365, 1.66), (0.115, 1.66, 0.365, 1.79))) == []


def test_pin_on_another_layer_has_no_landing():
    faults = check(lef((0.0, 0.0, 0.96, 3.33), layer="met2"))
    assert faults == ["A: no track crossing holds an mcon with its margin"]


# ---------------------------------------------------------------------------
# garbled or missing LEF
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text, message", [
    (lef(EXACT).replace("1.540", "1.54O"), "not a number"),
    (lef(EXACT).replace(" 1.790 ;", " ;"), "four numbers"),
    (lef(EXACT).replace("  END A\n", ""), "without its END"),
    (lef(EXACT).replace("      LAYER li1 ;\n", ""), "before any LAYER"),
    (lef(EXACT).replace("LAYER li1", "LAYER"), "needs one name"),
    (lef(EXACT).replace("SIZE", "SIZ"), "no SIZE"),
    (lef(), "has no shape"),
    ("", "no SIZE"),
    ("MACRO cell\n  SIZE 0.960 BY 3.330 ;\nEND cell\n", "no PIN"),
])
def test_garbled_lef_is_refused(text, message):
    with pytest.raises(LefError, match=message):
        check(text)


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(LefError, match="no LEF"):
        check_file(tmp_path / "atr_inv_1.lef")
