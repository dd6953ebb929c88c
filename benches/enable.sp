enable first periods at the 12 MHz setting
* EN rises at 0.2 us from an operating point with VTUNE and VREF at their DC values.
* first_period_ratio is the shortest of the first nine CLK periods over the mean of the
* four that follow; hingeramp/enable_plot.py draws the record.
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.vreff)
tran 0.2n 2.6u
wrdata enable.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(xdut.vreff)

let half = vecmax(v(vdd)) / 2
meas tran t_enable when v(en)=$&half rise=1
meas tran t_edge when v(clk)=$&half rise=1
let first_edge_us = 1e6 * (t_edge - t_enable)
meas tran settled trig v(clk) val=$&half rise=10 targ v(clk) val=$&half rise=14
let shortest = 1
let k = 1
while k le 9
  let kn = k + 1
  meas tran period trig v(clk) val=$&half rise=$&k targ v(clk) val=$&half rise=$&kn
  if period lt shortest
    let shortest = period
  end
  let k = k + 1
end
let first_period_ratio = shortest / (settled / 4)
print first_edge_us
print first_period_ratio
.endc
.end
