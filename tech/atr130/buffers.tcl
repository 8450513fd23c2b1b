# ---------------------------------------------------------------------------
# buffers.tcl -- atr_clkbuf_4 usable by CTS and the resizer
# ---------------------------------------------------------------------------

# atr_clkbuf_4 is the only buffer of the library. OpenROAD counts a cell
# named like *clkbuf* as a clock buffer, keeps it out of its data buffers and
# then stops CTS and resizing with RSZ-0022 (no buffers found), so the
# clock-buffer name pattern is set to one that no cell matches. The command
# needs a linked design, so it runs as the first hook of each such step.
rsz::set_clock_buffer_string_cmd "atr_no_such_cell"
