startlow start with OUT near VSS at the top of the tuning range
* OUT is forced to VSS in the operating point and released as EN rises, as after a supply
* glitch or when I1 arrives before the ladder and the loop comparator have settled.
.param vtune_v=1.25 icmp_a=4u enable_s=0
.include benches/fixture.sp
.ic v(xdut.out)=0

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
tran 1n 1.2u
wrdata startlow.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
