# ---------------------------------------------------------------------------
# keep.tcl -- signal nets of atr_sbox kept as written
# ---------------------------------------------------------------------------

# Every net but the clock's is marked dont_touch before the floorplan, so
# that repair_design cannot buffer or split one rail of a dual-rail pair.
# The clock net stays free for CTS, which buffers it with the clock buffer.
# A clock source is a port here, and a port's net has the port's name.
set clock_nets {}
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    lappend clock_nets [get_full_name $source]
  }
}

set kept 0
foreach net [get_nets *] {
  set name [get_full_name $net]
  if { $name ni $clock_nets } {
    set_dont_touch $net
    incr kept
  }
}
puts "keep: $kept signal nets dont_touch, clock nets left free: $clock_nets"
