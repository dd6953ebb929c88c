settle whole oscillator at the 6 MHz setting for 24 us after EN
.param vtune_v=0.4286 icmp_a=4u enable_s=1u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.xvtoi.tap)
tran 1n 25u
wrdata settle.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.xvtoi.tap)
.endc
.end
