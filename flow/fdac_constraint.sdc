# Frequency-word modulator constraints

current_design fdac

# Clock
# CLKD reaches about 10.5 MHz at the top of the span at ff; 12 MHz leaves
# margin above that.
set clkd_period 83.333
create_clock -name CLKD -period $clkd_period [get_ports CLKD]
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
# EN, FCW_LOAD, TUNESEL and SD_MODE are asynchronous to CLKD and pass
# synchronisers or the asynchronous load; FCW is held from its toggle until
# FCW_ACK follows. Each is timed as if launched a quarter period after a
# CLKD edge, so every path from a pin, the set and clear of the loaded
# flops included, meets a bound of three quarters of a period.
set host_inputs [get_ports {EN FCW[*] FCW_LOAD SD_MODE[*] TUNESEL}]
set_input_delay -max [expr { $clkd_period / 4 }] -clock CLKD $host_inputs
set_input_delay -min 0.0 -clock CLKD $host_inputs

# DAC outputs
# The tdac latches retime THERM, BIN, DAC_ON and VT_OFF on the divided clock;
# the outputs settle within half a period of the CLKD edge.
set dac_outputs [get_ports {THERM[*] BIN[*] FCW_ACK DAC_ON VT_OFF}]
set_output_delay -max [expr { $clkd_period / 2 }] -clock CLKD $dac_outputs
set_output_delay -min 0.0 -clock CLKD $dac_outputs
