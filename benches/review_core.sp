review_core X error at the reversal
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1

* X against VREFF where the ground-side switches open (bottom-plate sampling, R15)
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(vreff) v(xdut.sxa) v(xdut.sxb) v(xdut.sga) v(xdut.sgb)
* At ss the setting gives 9.5 MHz and the first edge comes 0.65 us after EN; post reads the last 1 us.
tran 1n 2.4u
wrdata review_core.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(vreff) v(xdut.sxa) v(xdut.sxb) v(xdut.sga) v(xdut.sgb)
.endc
.end
