review_core X error at the reversal
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1

* X against VREFF where the X-side switches open
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.vreff) v(xdut.sxa) v(xdut.sxb)
tran 1n 1.6u
wrdata review_core.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.vreff) v(xdut.sxa) v(xdut.sxb)
.endc
.end
