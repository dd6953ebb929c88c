supply frequency at the 6 MHz setting across the supply range
.param vtune_v=0.4286 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)

* 1.62, 1.8 and 1.98 V
* The last 2 us of each run are read. At ff and 125 C the tap's kick at EN still moves f by 0.1%
* between the halves of a window ending 3.2 us after EN, so each run ends 4.2 us after EN.
alter vsup dc=1.62
tran 1n 4.4u
wrdata supply_1.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
alter vsup dc=1.8
tran 1n 4.4u
wrdata supply_2.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
alter vsup dc=1.98
tran 1n 4.4u
wrdata supply_3.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
