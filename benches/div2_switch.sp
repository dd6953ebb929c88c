div2_switch DIV2 changed at eight phases of a period in both directions
.param vtune_v=0.8571 icmp_a=4u enable_s=0.2u
.include benches/fixture.sp

.control
set num_threads=1
save v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(clkr) v(div2)

* raw period and a reference edge, DIV2 low
* The second run repeats this one exactly up to its first DIV2 change. At ss the
* eleventh raw edge comes 1.9 us after the start.
tran 1n 2.4u
meas tran vhalf avg v(vdd) from=0 to=0.1u
let vhalf = vhalf/2
meas tran edge_a when v(clkr)=$&vhalf rise=3
meas tran edge_b when v(clkr)=$&vhalf rise=11
let period = (edge_b - edge_a)/8
let reference = edge_b

* sixteen changes, eight raw periods apart
* Change k goes up for even k and down for odd k, at phase floor(k/2)/8 of a period after
* a raw rising edge, so each phase is crossed in both directions. Edges take 1 ns.
let points = vector(66)
let points[0] = 0
let points[1] = 0
let k = 0
while k < 16
  let phase = floor(k/2)/8
  let moment = reference + period*(8*(k + 1) + phase)
  let level = 1.8*(1 - (k % 2))
  let points[2 + 4*k] = moment
  let points[3 + 4*k] = 1.8 - level
  let points[4 + 4*k] = moment + 1n
  let points[5 + 4*k] = level
  let k = k + 1
end
alter @vdiv2[pwl] = points
let stop = reference + period*(8*17)
tran 1n $&stop
wrdata div2_switch.txt v(clk) v(xdut.out) v(xdut.x) v(xdut.vm) v(en) v(vtune) v(vdd) v(clkr) v(div2)
.endc
.end
