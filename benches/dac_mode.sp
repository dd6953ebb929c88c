dac_mode whole IP in DAC mode, 6 MHz word from EN, then the top word
* TUNESEL is high before EN, so the part starts on the word; VTUNE is at 0 V and adds nothing.
* The modulator is off: the corner runs judge the DAC and the start, the tt run dac_fraction
* the modulator.
.param vtune_v=0 icmp_a=4u enable_s=0.2u tunesel_v=1.8
.include benches/dac_fixture.sp
.model words d_source input_file="$ROOT/benches/dac_mode.words"

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits, which doubled the time
* points of every reversal; xtrtol keeps the integration of the VTUNE-mode benches.
set xtrtol=7
shell iverilog -g2012 -o fdac.vvp $ROOT/rtl/fdac.sv $ROOT/benches/fdac_cosim.sv
save v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd) v(clkr) v(fcw_ack) v(dacsel)
tran 1n 4.6u
wrdata dac_mode.txt v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd) v(clkr) v(fcw_ack) v(dacsel)
.endc
.end
