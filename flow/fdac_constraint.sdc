# Frequency-word modulator constraints

current_design fdac

# Raw clock
# CLKR reaches about 10.5 MHz at the top of the span at ff and up to about
# 18 MHz at the DAC's full scale; 55 ns leaves margin above both.
set clkr_period 55.0
create_clock -name CLKR -period $clkr_period [get_ports CLKR]

# DAC clock
# Generated on the gate after the prescaler's MSB, never on the register's
# own output (the clock tree builder stops on that). The prescale is
# PRESCALE_BITS of rtl/fdac.sv.
set prescale_bits 2
set dac_divide [expr { 1 << $prescale_bits }]
set dac_period [expr { $clkr_period * $dac_divide }]
set dac_gate [get_pins -of_objects [get_nets dac_clock] -filter "direction == output"]
if { [llength $dac_gate] != 1 } {
  error "no single driver of the net dac_clock"
}
create_generated_clock -name DAC_CLOCK -source [get_ports CLKR] -divide_by $dac_divide $dac_gate

# Enable as the latches' clock
# The configuration latches are transparent while EN is low. EN is slow and
# rises at least one CLKR period before the first DAC edge (the oscillator
# starts from EN), so the two domains are asynchronous. EN also opens the
# DAC clock's gate; it does not clock the DAC flops through it.
set en_period 1000.0
create_clock -name EN -period $en_period [get_ports EN]
set_sense -type clock -stop_propagation -clocks [get_clocks EN] $dac_gate
set_clock_groups -asynchronous -group [get_clocks {CLKR DAC_CLOCK}] -group [get_clocks EN]

# Latches timed as closed
# The configuration latches are transparent only while EN is low and the DAC
# clock stands still; the clock gates' latches are transparent while the DAC
# clock is low and close before its edge. Their path from D to Q is not
# timed (the timer crashed on it, borrowing through a latch while checking a
# common clock path): D is checked at the closing edge and Q is launched by
# the opening edge, EN falling or the DAC clock falling.
set_disable_timing -from D -to Q [get_lib_cells */sky130_fd_sc_hd__dlxtn_*]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port electrical environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Host inputs
# TUNESEL, SD_MODE, FCW and FCW_LOAD settle a quarter of an EN period
# after EN rises, before EN falls and the latches open, and are held until
# EN rises again. While running, FCW is held from its
# toggle until FCW_ACK follows and FCW_LOAD passes a synchroniser; both are
# timed as if launched a quarter DAC period after a DAC edge.
set host_inputs [get_ports {TUNESEL SD_MODE[*] FCW[*] FCW_LOAD}]
set_input_delay -max [expr { $en_period / 4 }] -clock EN $host_inputs
set_input_delay -min 0.0 -clock EN $host_inputs
set running_inputs [get_ports {FCW[*] FCW_LOAD}]
set_input_delay -max [expr { $dac_period / 4 }] -clock DAC_CLOCK -add_delay $running_inputs
set_input_delay -min 0.0 -clock DAC_CLOCK -add_delay $running_inputs

# DAC outputs
# tdac has no latches: THERM, BIN and FCW_ACK settle within half a DAC
# period of its edge. DAC_MODE comes from its latch, opened by EN falling,
# and settles within a quarter of an EN period.
set dac_outputs [get_ports {THERM[*] BIN[*] FCW_ACK}]
set_output_delay -max [expr { $dac_period / 2 }] -clock DAC_CLOCK $dac_outputs
set_output_delay -min 0.0 -clock DAC_CLOCK $dac_outputs
set_output_delay -max [expr { $en_period / 4 }] -clock EN [get_ports DAC_MODE]
set_output_delay -min 0.0 -clock EN [get_ports DAC_MODE]
