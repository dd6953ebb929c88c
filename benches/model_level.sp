model_level virtual ground level of the running amplifier, for the model fit
* C1 gives X no DC path, so X is servoed at DC until OUT sits mid-ramp, as in noise.sp.

* supplies and bench references, as in fixture.sp
vsup vdd 0 {vdd}
ven en 0 {vdd}
vref_src vref 0 0.4
ibias vdd ibias 5u
xbias vdd 0 en ibias vref vreff vl vm pbias bias

* core amplifier closed through C1, switches parked
xcore vdd 0 en x out out vreff ibias vdd 0 0 vdd core
lservo x xservo 1e9
bservo xservo 0 v = v(vreff) + v(out) - 1.0

.control
set num_threads=1
set wr_vecnames
op
wrdata model_level.txt v(x) v(out) v(vreff)
.endc
.end
