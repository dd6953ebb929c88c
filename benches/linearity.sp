linearity frequency against VTUNE over 2 to 12 MHz of the corner's own law
.param vtune_v=0.6 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)

* corner gain from one run at 0.6 V, law through zero
* The gain is kept in a variable, because a vector of the first run's plot
* is out of reach once the next run makes its own plot.
tran 1n 2.5u
meas tran vhalf avg v(vdd) from=0 to=0.1u
let vhalf = vhalf/2
meas tran edge_a when v(clk)=$&vhalf rise=3
meas tran edge_b when v(clk)=$&vhalf rise=9
let gain = 6/(edge_b - edge_a)/0.6
set gain = $&gain

* 2, 4 ... 12 MHz of that law; each run holds 10 periods or more after its first edge
let vt = 2e6/$gain
alter vtune_src dc=$&vt
tran 1n 7u
wrdata linearity_1.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
let vt = 4e6/$gain
alter vtune_src dc=$&vt
tran 1n 3.8u
wrdata linearity_2.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
let vt = 6e6/$gain
alter vtune_src dc=$&vt
tran 1n 2.8u
wrdata linearity_3.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
let vt = 8e6/$gain
alter vtune_src dc=$&vt
tran 1n 2.3u
wrdata linearity_4.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
let vt = 10e6/$gain
alter vtune_src dc=$&vt
tran 1n 2.0u
wrdata linearity_5.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
let vt = 12e6/$gain
alter vtune_src dc=$&vt
tran 1n 1.8u
wrdata linearity_6.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd)
.endc
.end
