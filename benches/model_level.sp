model_level virtual ground level of the running amplifier, for the model fit
* C1 gives X no DC path, so X is servoed at DC until OUT sits mid-ramp, as in noise.sp.

* supplies, bench references and bias
.include benches/model_references.sp

* core amplifier closed through C1, switches parked
xcore vdd 0 run x out out vreff ibias vdd 0 0 vdd park core
lservo x xservo 1e9
bservo xservo 0 v = v(vreff) + v(out) - 1.0

.control
set num_threads=1
set wr_vecnames
op
wrdata model_level.txt v(x) v(out) v(vreff)
.endc
.end
