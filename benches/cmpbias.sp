cmpbias loop comparator bias halved at the 12 MHz setting
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)

* full bias, then half
* At ss the setting gives 9.5 MHz and the first edge comes 0.65 us after EN; post reads the last 1 us.
tran 1n 2.4u
wrdata cmpbias_full.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
alter icmp dc=2u
tran 1n 2.4u
wrdata cmpbias_half.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
