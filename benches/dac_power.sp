dac_power whole IP in DAC mode at the 12 MHz word, supply power
* MASH-1-1 at the 12 MHz word, an integer word; the post averages the supply current over the
* last 1 us. IBIAS and ICMP come from VDD and count, as in power.sp. fdac runs in
* Icarus and draws nothing here: its share comes from the bench fdac_flow.
.param vtune_v=0 icmp_a=4u enable_s=0.2u tunesel_v=1.8
.include benches/dac_fixture.sp
.model words d_source input_file="$ROOT/benches/dac_power.words"

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 wherever an XSPICE device sits, which doubled the time
* points of every reversal; xtrtol keeps the integration of the VTUNE-mode benches.
set xtrtol=7
shell iverilog -g2012 -o fdac.vvp $ROOT/rtl/fdac.sv $ROOT/benches/fdac_cosim.sv
save v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd) i(vsup)
tran 1n 3u
wrdata dac_power.txt v(clk) v(xdut.xosc.out) v(xdut.xosc.x) v(xdut.xosc.vm) v(en) v(vtune) v(vdd) i(vsup)
.endc
.end
