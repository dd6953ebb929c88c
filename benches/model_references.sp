* hingeramp model fit: supplies, bench references and bias, as in fixture.sp
vsup vdd 0 {vdd}
ven en 0 1.8
vref_src vref 0 0.4
ibias vdd ibias 5u
xbias vdd 0 en ibias vref vreff vl vm pbias run park eni bias
