# ---------------------------------------------------------------------------
# tapcell.tcl -- well taps of the Atrail rows
# ---------------------------------------------------------------------------

# An inner row gets a tap every two distances, after the distance is rounded
# down to whole sites. 13.4 um becomes 12.96 um, so taps stand 25.92 um apart,
# inside the template's 27 um (14 um would give 27.84 um). A tap also closes
# each end of every row, which keeps the first and last cells of a row as
# near to a tap as the rest.
tapcell \
  -distance 13.4 \
  -tapcell_master "$::env(TAP_CELL_NAME)" \
  -endcap_master "$::env(TAP_CELL_NAME)"
