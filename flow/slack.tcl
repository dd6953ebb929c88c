# Worst slack at one corner
#
# Reads the routed design with one Liberty corner, extracts its parasitics
# with that corner's rules, and prints setup_CORNER_ns and hold_CORNER_ns.
# Environment: SLACK_ODB, SLACK_SDC, SLACK_LIBERTY, SLACK_RCX_RULES, SLACK_CORNER,
# SLACK_SPEF for the parasitics written, and SLACK_CLOCKS, the clocks that the
# SDC must define.

foreach name {SLACK_ODB SLACK_SDC SLACK_LIBERTY SLACK_RCX_RULES SLACK_CORNER SLACK_SPEF SLACK_CLOCKS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set corner $::env(SLACK_CORNER)

# Design and corner
read_db $::env(SLACK_ODB)
read_liberty $::env(SLACK_LIBERTY)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed nets
define_process_corner -ext_model_index 0 $corner
extract_parasitics -ext_model_file $::env(SLACK_RCX_RULES)

# Extraction fills the database only: the timer reads it back as SPEF.
write_spef $::env(SLACK_SPEF)
read_spef $::env(SLACK_SPEF)

# Every driver with loads annotated
sta::with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
set unannotated 0
foreach line [split $annotation "\n"] {
  if { ![regexp {^ (\S+)$} $line -> name] } {
    continue
  }
  # Unconnected outputs (tie cells, dummy clock loads, unused sums) need none.
  set pin [get_pins -quiet $name]
  set net [expr { $pin eq "" ? "NULL" : [$pin net] }]
  if { $pin eq "" || ($net ne "NULL" && [llength [get_pins -of_objects $net]] + [llength [get_ports -of_objects $net]] > 1) } {
    puts "unannotated driver $name"
    incr unannotated
  }
}
if { $unannotated > 0 } {
  error "$unannotated drivers with loads have no parasitics"
}

# Every signal net routed
set block [ord::get_db_block]
set missing 0
foreach net [$block getNets] {
  if { [$net getSigType] ne "SIGNAL" || [$net getITermCount] + [$net getBTermCount] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr missing
  }
}
if { $missing > 0 } {
  error "$missing signal nets have no routed wire"
}

# Clocks and constrained paths present
foreach clock $::env(SLACK_CLOCKS) {
  if { [llength [get_clocks -quiet $clock]] != 1 } {
    error "clock $clock is not defined"
  }
}
sta::with_output_to_variable problems { check_setup -verbose }
if { [string trim $problems] ne "" } {
  puts $problems
  error "the constraints leave problems at $corner"
}

# Worst slack
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {kind value} [list setup $setup hold $hold] {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no constrained $kind path at $corner: $value"
  }
  puts [format "%s_%s_ns = %.4f" $kind $corner $value]
}
