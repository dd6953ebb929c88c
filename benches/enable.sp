enable first periods at the 12 MHz setting
* EN rises at 0.2 us from an operating point with VTUNE and VREF at their DC values.
* hingeramp/enable_plot.py draws the record and prints its first periods; the row
* first_period is judged on cmpbias.
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(vreff)
tran 0.2n 2.6u
wrdata enable.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(vreff)
.endc
.end
