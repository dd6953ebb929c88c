dac_off oscillator at the 6 MHz setting with the tuning DAC placed and off, against the oscillator alone
* xdut is the whole IP with TUNESEL low and fdac running in Icarus; xalone is the oscillator
* without the DAC, on sources of its own that copy benches/sources.sp.
.param vtune_v=0.4286 icmp_a=4u enable_s=1u tunesel_v=0
.include benches/dac_fixture.sp
.model words d_source input_file="$ROOT/benches/dac_off.words"

* the oscillator alone
valone_sup alone_vdd_pin 0 {vdd}
ralone_sup alone_vdd_pin alone_vdd 0.5
valone_tune alone_vtune_pin 0 {vtune_v}
ralone_tune alone_vtune_pin alone_vtune 1k
valone_ref alone_vref_pin 0 0.4
ralone_ref alone_vref_pin alone_vref 100
ialone_bias alone_vdd alone_ibias 5u
ialone_cmp alone_vdd alone_icmp {icmp_a}
valone_en alone_en_pin 0 pulse(0 1.8 {enable_s} 1n 1n 1 2)
ralone_en alone_en_pin alone_en 1k
valone_div2 alone_div2_pin 0 0
ralone_div2 alone_div2_pin alone_div2 1k
xalone alone_vdd 0 alone_vtune alone_vref alone_ibias alone_icmp alone_en alone_div2 0 alone_clk
+ alone_clkr alone_mirin alone_eni alone_pbias alone_vreff oscillator
xalone_load1 alone_clk 0 0 alone_vdd alone_vdd alone_clk1 sky130_fd_sc_hd__inv_2
xalone_load2 alone_clk1 0 0 alone_vdd alone_vdd alone_clk2 sky130_fd_sc_hd__inv_4
calone_load alone_clk2 0 20f

.control
set num_threads=1
shell iverilog -g2012 -o fdac.vvp $ROOT/rtl/fdac.sv $ROOT/benches/fdac_cosim.sv
save v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd)
+ v(alone_clk) v(xalone.out) v(xalone.x) v(xalone.vm) v(alone_en) v(alone_vtune) v(alone_vdd)
tran 1n 5u
wrdata dac_off_placed.txt v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd)
wrdata dac_off_alone.txt v(alone_clk) v(xalone.out) v(xalone.x) v(xalone.vm) v(alone_en) v(alone_vtune) v(alone_vdd)
.endc
.end
