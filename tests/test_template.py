# ---------------------------------------------------------------------------
# test_template.py -- row template numbers and generated Tcl
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from atrail import template

ROOT = Path(__file__).resolve().parent.parent


def test_committed_tcl_is_generated():
    committed = (ROOT / "tech" / "template.tcl").read_text()
    assert committed == template.render()


def test_nine_met1_tracks_inside_the_row():
    tracks = template.met1_tracks()
    assert len(tracks) == 9
    assert tracks[0] == pytest.approx(0.185)
    assert tracks[-1] == pytest.approx(3.145)
    assert all(0 < track < template.ROW_HEIGHT for track in tracks)


def test_units_on_the_grid():
    assert template.units(1.67) == 167
    assert template.units(0.0) == 0


def test_units_just_off_the_grid():
    with pytest.raises(ValueError, match="10 nm grid"):
        template.units(1.665)
    with pytest.raises(ValueError):
        template.units(0.001)


def test_mask_hints_on_the_grid():
    for name in ("NSDM_TOP", "PSDM_BOTTOM", "IMPLANT_OVERHANG", "ROW_HEIGHT", "SITE_WIDTH"):
        template.units(getattr(template, name))


def test_implant_bands_clear_the_devices():
    # implant enclosure of diffusion is 0.125 um, and a tap's swapped band must
    # keep 0.38 um from the same implant of its neighbour
    assert template.NSDM_TOP - template.NDIFF_TOP >= 0.125 - 1e-9
    assert template.PDIFF_BOTTOM - template.PSDM_BOTTOM >= 0.125 - 1e-9
    assert template.PSDM_BOTTOM - template.NSDM_TOP >= 0.38 - 1e-9
    low, high = template.TAP_PTAP
    assert high <= template.NSDM_TOP - 0.125 + 1e-9
    assert low >= template.IMPLANT_OVERHANG + 0.125 - 1e-9
    low, high = template.TAP_NTAP
    assert low >= template.PSDM_BOTTOM + 0.125 - 1e-9


def test_every_number_reaches_the_tcl():
    text = template.render()
    for name in template.numbers():
        assert re.search(rf"variable {name.lower()}\s", text), name


def test_tap_reach_fits_the_pitch():
    assert template.TAP_PITCH_MAX / 2 <= template.TAP_REACH_MAX


def test_pin_landing_keeps_the_li1_edge_clearance():
    assert template.PIN_LANDING == pytest.approx(template.CONTACT + 2 * template.PIN_MCON_MARGIN)
    assert template.LI1_OFFSET - template.PIN_LANDING / 2 >= template.EDGE_LI1 - 1e-9
