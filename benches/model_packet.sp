model_packet charge that C2's reversals take from a held X, for the model fit
* hingeramp/model_fit.py sets vx, the amplifier's level from model_level.sp.
* FB and OUT are held, so C1 passes no charge and X's source carries only the packets.

* supplies, bench references and bias
.include benches/model_references.sp

* core with X, FB and OUT held
vx x 0 {vx}
vfb fb 0 1.0
vout out 0 1.0
xcore vdd 0 en x fb out vreff ibias sxa sxb sga sgb core

* reversals at 50, 100, 150 and 200 ns
* Break before make with 1.5 ns dead time and 0.3 ns edges, as the phase logic drives.
vsxa sxa 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 101.5n 0 101.8n {vdd} 150n {vdd} 150.3n 0 201.5n 0 201.8n {vdd})
vsgb sgb 0 pwl(0 {vdd} 50n {vdd} 50.3n 0 101.5n 0 101.8n {vdd} 150n {vdd} 150.3n 0 201.5n 0 201.8n {vdd})
vsxb sxb 0 pwl(0 0 51.5n 0 51.8n {vdd} 100n {vdd} 100.3n 0 151.5n 0 151.8n {vdd} 200n {vdd} 200.3n 0)
vsga sga 0 pwl(0 0 51.5n 0 51.8n {vdd} 100n {vdd} 100.3n 0 151.5n 0 151.8n {vdd} 200n {vdd} 200.3n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 250n
wrdata model_packet.txt i(vx)
.endc
.end
