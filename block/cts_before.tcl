# ---------------------------------------------------------------------------
# cts_before.tcl -- clock inverters into ports held off CTS
# ---------------------------------------------------------------------------

# CTS dereferences the first instance load of every inverter output on the
# clock net, and crashes where an inverter drives a port alone (capture).
# Such an inverter input is taken off the clock net here and put back on the
# clock root by cts_after.tcl, so the inverter stays where it was written.
source $::env(PLATFORM_DIR)/buffers.tcl

set ::held_clock_inverters {}
set block [ord::get_db_block]
foreach clock [all_clocks] {
  foreach source [get_property $clock sources] {
    set net [$block findNet [get_full_name $source]]
    if { $net == "NULL" } {
      continue
    }
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      set cell [get_lib_cells -quiet -of_objects [get_cells [$inst getName]]]
      if { $cell == "" || ![get_property $cell is_inverter] || ![$iterm isInputSignal] } {
        continue
      }
      set loads [[[$inst getFirstOutput] getNet] get1stSignalInput 0]
      if { $loads == "NULL" } {
        lappend ::held_clock_inverters [list [$inst getName] [[$iterm getMTerm] getName] [$net getName]]
        $iterm disconnect
      }
    }
  }
}
puts "cts: held off the clock tree: $::held_clock_inverters"
