osc6 whole oscillator at the 6 MHz setting
.param vtune_v=0.4286 icmp_a=4u enable_s=1u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
tran 1n 5u
wrdata osc6.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
