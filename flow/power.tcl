# Power of the routed modulator at tt
#
# Reads the routed design with the typical Liberty corner and the design's
# SDC, sets CLKR to 12 MHz (the 12 MHz word), extracts the parasitics with
# the nominal rules and prints fdac_power_mw, the total of report_power.
# Activity: the switching of every net and pin comes from a VCD of an Icarus
# run of this run's own gate-level netlist (tb/fdac_power_tb.sv: word 702.5,
# MASH-1-1, DAC mode, CLKR at 12 MHz, a window of settled DAC edges), read
# with read_vcd. Every signal pin must be annotated from it.
# Environment: POWER_ODB, POWER_SDC, POWER_LIBERTY, POWER_RCX_RULES,
# POWER_SPEF for the parasitics written, POWER_VCD and POWER_SCOPE, the
# instance path of fdac in the VCD.

foreach name {POWER_ODB POWER_SDC POWER_LIBERTY POWER_RCX_RULES POWER_SPEF POWER_VCD POWER_SCOPE} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}

# Design and corner
read_db $::env(POWER_ODB)
read_liberty $::env(POWER_LIBERTY)
read_sdc $::env(POWER_SDC)

# Raw clock of the 12 MHz word; the DAC clock follows it
create_clock -name CLKR -period [expr { 1000.0 / 12.0 }] [get_ports CLKR]
set_propagated_clock [all_clocks]
# The report brings the generated clock's period up to date.
report_clock_properties

# Parasitics of the routed nets
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(POWER_RCX_RULES)
write_spef $::env(POWER_SPEF)
read_spef $::env(POWER_SPEF)

# Activity of the gate-level run
sta::with_output_to_variable vcd_report { read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD) }
puts $vcd_report
if { ![regexp {Annotated ([0-9]+) pin activities} $vcd_report -> annotated] } {
  error "read_vcd reported no annotation"
}

# Every signal pin annotated
sta::with_output_to_variable annotation { report_activity_annotation }
puts $annotation
if { ![regexp {unannotated\s+([0-9]+)} $annotation -> unannotated] || $unannotated != 0 } {
  error "pins without activity from the VCD: $annotation"
}

report_power -digits 6
set power [sta::design_power [sta::cmd_scene]]
set total [lindex $power 3]
if { ![string is double -strict $total] || $total <= 0.0 } {
  error "no total power: $power"
}
puts [format "fdac_power_mw = %.5f" [expr { $total * 1e3 }]]
