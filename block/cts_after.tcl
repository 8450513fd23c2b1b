# ---------------------------------------------------------------------------
# cts_after.tcl -- held clock inverters back on the clock root
# ---------------------------------------------------------------------------
set block [ord::get_db_block]
foreach held $::held_clock_inverters {
  lassign $held inst_name pin net_name
  [[$block findInst $inst_name] findITerm $pin] connect [$block findNet $net_name]
}
puts "cts: back on the clock root: $::held_clock_inverters"
