model_packet charge that C2's reversals take from a held X, for the model fit
* hingeramp/model_fit.py sets vx, the amplifier's level from model_level.sp.
* FB and OUT are held, so C1 passes no charge and X's source carries only the packets.
* The phase logic itself drives the switches, so the order and gaps of every reversal are the
* circuit's: the ground-side switch opens first (bottom-plate sampling), then the X side.

* supplies, bench references and bias
.include benches/model_references.sp

* KLU, as in fixture.sp
.option klu

* core with X, FB and OUT held
vx x 0 {vx}
vfb fb 0 1.0
vout out 0 1.0
xcore vdd 0 run x fb out vreff ibias sxa sxb sga sgb park core

* phase logic, enabled at 10 ns so its latches start from EN low
ven_phases en_phases 0 pwl(0 0 10n 0 10.2n {vdd})
xphases vdd 0 en_phases cmp tend iguard act actb sxa sxb sga sgb phases
* guard current I1/8 at the 6 MHz setting
iguard 0 iguard 1.2u

* active phase timed by the lift block against the held OUT
xlift vdd 0 out vreff ibias pbias act actb tend lift

* comparator events at 100, 200, 300 and 400 ns, 20 ns wide, edges squared by kit inverters
* The phase logic re-arms only after CMP has stayed low for its filter time, about 30 ns at ss,
* -40 C and 1.53 V (the fit's low supply), so the events are 100 ns apart.
vcmp cmp_source 0 pulse(0 {vdd} 100n 0.2n 0.2n 20n 100n 4)
xcmp1 cmp_source 0 0 vdd vdd cmp_bar sky130_fd_sc_hd__inv_2
xcmp2 cmp_bar 0 0 vdd vdd cmp sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Steps of at most 0.5 ns: the error control sets the steps through each reversal, and the
* 0.05 ns limit that the step alone once set only slowed the idle gaps (doc/cpu_time.rst).
tran 0.05n 500n 0 0.5n
wrdata model_packet.txt i(vx) v(sxa) v(sxb) v(sga) v(sgb) v(cmp)
.endc
.end
