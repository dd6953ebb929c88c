# Power of a routed design at tt
#
# Reads the routed design with the typical Liberty corner, extracts its
# parasitics with the nominal rules, sets CLKD to 6 MHz (the divided clock of
# the 12 MHz setting) and prints power_tt_uw, the total of report_power.
# Activity: every net that is not a clock makes 0.5 transitions per CLKD
# period. An LFSR bit changes on half the periods, and the word, the
# synchronisers and most thermometer outputs stay still for many, so the
# figure is meant as an upper estimate.
# Environment: POWER_ODB, POWER_SDC, POWER_LIBERTY, POWER_RCX_RULES and
# POWER_SPEF for the parasitics written.

foreach name {POWER_ODB POWER_SDC POWER_LIBERTY POWER_RCX_RULES POWER_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}

# Design and corner
read_db $::env(POWER_ODB)
read_liberty $::env(POWER_LIBERTY)
read_sdc $::env(POWER_SDC)

# Divided clock of the 12 MHz setting
set clkd_period [expr { 1000.0 / 6.0 }]
create_clock -name CLKD -period $clkd_period [get_ports CLKD]
set_propagated_clock [all_clocks]

# Parasitics of the routed nets
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(POWER_RCX_RULES)
write_spef $::env(POWER_SPEF)
read_spef $::env(POWER_SPEF)

# Stated activity
set_power_activity -global -activity 0.5 -duty 0.5
set_power_activity -input -activity 0.5 -duty 0.5

report_power -digits 3
set power [sta::design_power [sta::cmd_scene]]
set total [lindex $power 3]
if { ![string is double -strict $total] || $total <= 0.0 } {
  error "no total power: $power"
}
puts [format "power_tt_uw = %.3f" [expr { $total * 1e6 }]]
