div2 divided clock at the 6 MHz setting and at VTUNE = 1.25 V
.param vtune_v=0.4286 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(clkr)

* DIV2 high before EN, so the first periods after enable are divided
alter vdiv2 dc=1.8

* 6 MHz setting
tran 1n 3.8u
wrdata div2_mid.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(clkr)

* top of the range
alter vtune_src dc=1.25
tran 1n 2.4u
wrdata div2_top.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(clkr)
.endc
.end
