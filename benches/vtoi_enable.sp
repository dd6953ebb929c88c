vtoi_enable tap disturbance when EN rises
* vtoi alone at VTUNE = 0.04, 0.4286 and 1.25 V, fed by the real bias block, with the core's X and OUT
* levels and the phase logic's guard input as loads

* supplies and bench references
vsup vdd 0 {vdd}
vtune_src vtune_pin 0 0.4286
rtune vtune_pin vtune 1k
vref_src vref_pin 0 0.4
rref vref_pin vref 100
ibias vdd ibias 5u
ven en_pin 0 pulse(0 1.8 1u 1n 1n 1 2)
ren en_pin en 1k

* bias block ahead of vtoi, with the EN buffer
xbias vdd 0 en ibias vref vreff vl vm pbias run park eni bias

* loads: X held by the amplifier, OUT near the ramp, guard into the phase logic
vx_src x_pin 0 0.4
rx x_pin x 200
vout_src out_pin 0 0.9
rout out_pin out 2k
vguard_src guard_pin 0 0.6
rguard guard_pin guard 10k

xdut vdd 0 eni 0 vtune vr vr ibias pbias x out guard mirin vtoi

.control
set num_threads=1
save v(xdut.tap) v(en)
* Each tran opens a new plot, so the earlier results are carried as variables.

* bottom of the range, a 13 mV tap
alter vtune_src dc=0.04
tran 2n 6u
meas tran tap_low find v(xdut.tap) at=0.95u
let kick = abs(v(xdut.tap) - tap_low)
meas tran kick_low max kick from=1u to=6u
set kick_low_v = "$&kick_low"

* 6 MHz setting
alter vtune_src dc=0.4286
tran 2n 6u
meas tran tap_mid find v(xdut.tap) at=0.95u
let kick = abs(v(xdut.tap) - tap_mid)
meas tran kick_mid max kick from=1u to=6u
set kick_mid_v = "$&kick_mid"
set tap_mid_v = "$&tap_mid"

* top of the range
alter vtune_src dc=1.25
tran 2n 6u
meas tran tap_top find v(xdut.tap) at=0.95u
let kick = abs(v(xdut.tap) - tap_top)
meas tran kick_top max kick from=1u to=6u

let tap_before_mv = 1e3*$tap_mid_v
let tap_kick_low_mv = 1e3*$kick_low_v
let tap_kick_mid_mv = 1e3*$kick_mid_v
let tap_kick_top_mv = 1e3*kick_top
let tap_kick_mv = max(tap_kick_low_mv, max(tap_kick_mid_mv, tap_kick_top_mv))
print tap_before_mv
print tap_kick_low_mv
print tap_kick_mid_mv
print tap_kick_top_mv
print tap_kick_mv
.endc
.end
