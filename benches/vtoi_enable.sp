vtoi_enable tap disturbance when EN rises
* vtoi alone at the 6 MHz setting, fed by the real bias block, with the core's X and OUT
* levels and the phase logic's guard input as loads

* supplies and bench references
vsup vdd 0 {vdd}
vtune_src vtune_pin 0 0.4286
rtune vtune_pin vtune 1k
vref_src vref_pin 0 0.4
rref vref_pin vref 100
ibias vdd ibias 5u
ven en_pin 0 pulse(0 {vdd} 1u 1n 1n 1 2)
ren en_pin en 1k

* bias block ahead of vtoi
xbias vdd 0 en ibias vref vreff vl vm pbias bias

* loads: X held by the amplifier, OUT near the ramp, guard into the phase logic
vx_src x_pin 0 0.4
rx x_pin x 200
vout_src out_pin 0 0.9
rout out_pin out 2k
vguard_src guard_pin 0 0.6
rguard guard_pin guard 10k

xdut vdd 0 en vtune vr vr ibias pbias x out guard vtoi

.control
set num_threads=1
save v(xdut.tap) v(en)
tran 2n 6u
meas tran tap_before find v(xdut.tap) at=0.95u
let kick = abs(v(xdut.tap) - tap_before)
meas tran kick_max max kick from=1u to=6u
let tap_before_mv = 1e3*tap_before
let tap_kick_mv = 1e3*kick_max
print tap_before_mv
print tap_kick_mv
.endc
.end
