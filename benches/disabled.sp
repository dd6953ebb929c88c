disabled supply current with EN low
* The bench currents IBIAS and ICMP come from their own supply, so i(vsup) is the IP's alone.
.include spice/hingeramp.spice

* supplies and bench references
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 0.5
vbench bench 0 {vdd}
vtune_src vtune_pin 0 0.4286
rtune vtune_pin vtune 1k
vref_src vref_pin 0 0.4
rref vref_pin vref 100
ibias bench ibias 5u
icmp bench icmp 4u
ven en_pin 0 0
ren en_pin en 1k
vdiv2 div2_pin 0 0
rdiv2 div2_pin div2 1k

* whole IP with the tuning DAC and its clock load
* fdac is not simulated: with EN low and TUNESEL low it holds DACSEL low, and its code
* outputs are tied low here, since the DAC reference is off and no unit carries current.
vdacsel dacsel_pin 0 0
rdacsel dacsel_pin dacsel 1k
vcode code_pin 0 0
rcode code_pin code 1k
xdut vdd 0 vtune vref ibias icmp en div2 dacsel
+ code code code code code code code code code code
+ code code code code code code code code code code
+ code code code code code code code code code code
+ code code code code code code code code code code
+ code code code code code code code code code code
+ code code code code code code code code code code
+ code code code code code code code
+ clk clkr hingeramp
xload1 clk 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
xload2 clk1 0 0 vdd vdd clk2 sky130_fd_sc_hd__inv_4
cload clk2 0 20f

.control
set num_threads=1
save i(vsup) v(clk)
* transient rather than an operating point, so every latch settles to its disabled state
tran 2n 3u
meas tran isup avg i(vsup) from=2u to=3u
meas tran clk_max max v(clk) from=2u to=3u
let i_disabled_ua = -1e6*isup
let clk_disabled_v = clk_max
print i_disabled_ua
print clk_disabled_v
.endc
.end
