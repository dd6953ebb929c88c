dac_modulator whole IP in DAC mode at tt: the fraction, a 64-LSB step and the divided clock
* First-order modulator; the word is k + 1/2 from EN, then k, k + 1 and k + 65 (k is the 6 MHz
* word). DIV2 is high, so CLK is divided while fdac runs on CLKR.
.param vtune_v=0 icmp_a=4u enable_s=0.2u tunesel_v=1.8
.include benches/dac_fixture.sp
.model words d_source input_file="$ROOT/benches/dac_modulator.words"

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits, which doubled the time
* points of every reversal; xtrtol keeps the integration of the VTUNE-mode benches.
set xtrtol=7
shell iverilog -g2012 -o fdac.vvp $ROOT/rtl/fdac.sv $ROOT/benches/fdac_cosim.sv
alter vdiv2 dc=1.8
save v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd) v(clkr) v(fcw_ack) v(dacsel)
tran 1n 19u
wrdata dac_modulator.txt v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd) v(clkr) v(fcw_ack) v(dacsel)
.endc
.end
