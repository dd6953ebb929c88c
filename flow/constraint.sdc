# Test-mode controller constraints

current_design tmc

# Clocks
set ref_period 20.0
set osc_period 25.0
create_clock -name REF_CLK -period $ref_period [get_ports REF_CLK]
create_clock -name OSC_CLK -period $osc_period [get_ports OSC_CLK]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Crossings
# The domains meet only through two-flop synchronisers (window and token in,
# echo and token back) and the count, which is frozen before the echo falls
# and read two reference cycles after. Each crossing is bounded to one
# reference period of data path, so the count lands before it is read; hold
# between the asynchronous clocks means nothing.
set_max_delay -ignore_clock_latency -from [get_clocks REF_CLK] -to [get_clocks OSC_CLK] $ref_period
set_max_delay -ignore_clock_latency -from [get_clocks OSC_CLK] -to [get_clocks REF_CLK] $ref_period
set_false_path -hold -from [get_clocks REF_CLK] -to [get_clocks OSC_CLK]
set_false_path -hold -from [get_clocks OSC_CLK] -to [get_clocks REF_CLK]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Port electrical environment
set data_inputs [get_ports {RST_N TEST LIMIT_LO[*] LIMIT_HI[*]}]
set data_outputs [get_ports {SDO DONE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Tester budgets, against the reference clock
set_input_delay -max 4.0 -clock REF_CLK $data_inputs
set_input_delay -min 0.5 -clock REF_CLK $data_inputs
set_output_delay -max 4.0 -clock REF_CLK $data_outputs
set_output_delay -min 0.0 -clock REF_CLK $data_outputs
