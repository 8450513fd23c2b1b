# ---------------------------------------------------------------------------
# tapcell.tcl -- well taps of the Atrail rows
# ---------------------------------------------------------------------------

# Inner rows get a tap every two distances after the distance is rounded
# down to whole sites, so 13.4 um leaves taps 25.92 um apart, inside the
# template's 27 um. 14 um would round to 13.92 and give 27.84.
tapcell \
  -distance 13.4 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
