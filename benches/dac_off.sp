dac_off whole IP with the tuning DAC placed and off, at the 6 MHz setting
* As osc6, on the whole IP with TUNESEL low and fdac in Icarus. hingeramp/dac_off.py runs
* this deck and benches/osc6.sp, the oscillator alone, one after the other.
.param vtune_v=0.4286 icmp_a=4u enable_s=1u tunesel_v=0
.include benches/dac_fixture.sp
.model words d_source input_file="$ROOT/benches/dac_off.words"

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits, which doubled the time
* points of every reversal; xtrtol keeps the integration of the VTUNE-mode benches.
set xtrtol=7
shell iverilog -g2012 -o fdac.vvp $ROOT/rtl/fdac.sv $ROOT/benches/fdac_cosim.sv
save v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd)
tran 1n 5u
wrdata dac_off.txt v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd)
.endc
.end
