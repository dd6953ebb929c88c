spantop top of the tuning range
.param vtune_v=1.25 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
* At ss and -40 C the vtoi OTA leaves its rail about 1.1 us after EN; post reads the last 1 us.
tran 1n 2.4u
wrdata spantop.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
