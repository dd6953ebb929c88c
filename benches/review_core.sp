review_core X error at the reversal and switch resistance
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1

* switch resistance in the parked state, both plates at rest
op
let ron_x_ohm = 1/@m.xdut.xcore.xsxa.msky130_fd_pr__nfet_01v8[gds]
let ron_vss_ohm = 1/@m.xdut.xcore.xsgb.msky130_fd_pr__nfet_01v8[gds]
print ron_x_ohm
print ron_vss_ohm

* X against VREFF where the X-side switches open
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.vreff) v(xdut.sxa) v(xdut.sxb)
tran 1n 1.6u
wrdata review_core.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.vreff) v(xdut.sxa) v(xdut.sxb)
.endc
.end
