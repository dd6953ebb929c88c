model_current tuning current at the 6 MHz setting, for the model fit's supply and temperature terms
* hingeramp/model_fit.py sets vx, the amplifier's level from model_level.sp. The circuit is
* model_vtoi.sp's; the shifted supplies and temperatures need only this one point of the law.

* supplies, bench references and bias
.include benches/model_references.sp

* tuning current into a held X; OUT and the guard node mid-range
vtune_src vtune 0 dc 0.4286
xvtoi vdd 0 eni 0 vtune vr vr ibias pbias x out iguard mirin vtoi
vx x 0 {vx}
vout out 0 1.0
vguard iguard 0 0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata model_current.txt v(vtune) i(vx)
.endc
.end
