* charge-sensing amplifier loop phase margin
* Tian double injection at the FB/OUT break, at the ramp operating point of the 12 MHz setting.
* The blocks around the amplifier are the real ones: bias, vtoi, the lift, C2 on X, both comparators.
* signoff/core.toml runs this deck as core_loop, where only core is a listed cell, so the
* blocks around it are included here; where they are cells, signoff drops these copies.

* supplies and bench references
vsup vdd 0 {vdd}
ven en_pin 0 1.8
ren en_pin en 1k
vtune_src vtune_pin 0 0.8571
rtune vtune_pin vtune 1k
vref_src vref_pin 0 0.4
rref vref_pin vref 100
ibias vdd ibias 5u
icmp vdd icmp 4u

* switch phase 0: plate A on X, plate B on VSS, active phase off
vsxa sxa 0 {vdd}
vsgb sgb 0 {vdd}
vsxb sxb 0 0
vsga sga 0 0
vact act 0 0
vactb actb 0 {vdd}

* blocks
.include spice/bias.spice
.include spice/vtoi.spice
.include spice/lift.spice
.include spice/loopcmp.spice
.include spice/outbuf.spice
xbias vdd 0 en ibias vref vreff vl vm pbias run park eni bias
xvtoi vdd 0 eni 0 vtune vr vr ibias pbias x out iguard mirin vtoi
xcore vdd 0 run x fb out vreff ibias sxa sxb sga sgb park core
xlift vdd 0 out vreff ibias pbias act actb tend lift
xloopcmp vdd 0 eni vl out icmp cmp loopcmp
xoutbuf vdd 0 eni vm out ibias clk outbuf
xload1 clk 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
cguard iguard 0 0.1p
rguard iguard 0 100k

* ramp operating point
* During the ramp C1 and CL carry the sink current that vtoi draws from OUT; a DC source stands in for them here.
iramp vdd out dc 28.8u
* A DC-only servo holds OUT at mid-ramp through X; the 1 GH choke leaves it open above a few Hz.
lservo x xservo 1e9
bservo xservo 0 v = v(vreff) + v(out) - 1.0

* loop break
vinj fb out dc 0 ac 1
iinj 0 fb dc 0 ac 0

.control
set num_threads=1
save v(fb) v(out) v(x) i(vinj)

* voltage then current injection
* Both sweeps start at 100 Hz, below the amplifier's output pole at every corner.
ac dec 40 100 1g
let tv = -v(out)/v(fb)
* amplifier gain X to OUT, loaded by vtoi, the lift and both comparators
let gain = -v(out)/v(x)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 100 1g
let ti = i(vinj)/(1 - i(vinj))

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac ugf when tmag=1 fall=1
meas ac pm_deg find tph at=ugf
let ugf_mhz = ugf/1e6
let dc_gain_db = db(mag(ac1.gain[0]))
print ugf_mhz
print dc_gain_db
print pm_deg
.endc
.end
