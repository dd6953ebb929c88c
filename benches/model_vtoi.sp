model_vtoi tuning current over VTUNE and its tap pole, for the model fit
* hingeramp/model_fit.py sets vx, the amplifier's level from model_level.sp.

* supplies, bench references and bias
.include benches/model_references.sp

* tuning current into a held X; OUT and the guard node mid-range
vtune_src vtune 0 dc 0.4286 ac 1
xvtoi vdd 0 eni 0 vtune vr vr ibias pbias x out iguard mirin vtoi
vx x 0 {vx}
vout out 0 1.0
vguard iguard 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* law, 51 points for a quadratic fit
dc vtune_src 0 1.25 0.025
wrdata model_vtoi.txt i(vx)

* tap pole at the 6 MHz setting
ac dec 40 1k 1meg
let i1_ac = mag(i(vx))
wrdata model_tap.txt i1_ac
.endc
.end
