span tuning range ends
.param vtune_v=0.04 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)

* bottom of the range
* At 0.4 MHz OUT needs about 5 us to ramp down from its parked level, so the run lasts 16 us.
tran 1n 16u
wrdata span_low.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)

* top of the range
* At ss and -40 C the vtoi OTA leaves its rail about 1.1 us after EN; post reads the last 1 us.
alter vtune_src dc=1.25
tran 1n 2.4u
wrdata span_top.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
