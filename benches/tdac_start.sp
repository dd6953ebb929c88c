tdac_start tuning DAC start at the 6 MHz code
* The bias block, tdacref, tdac and vtoi in DAC mode, as they sit in the top; DACSEL is high
* before EN rises at 0.5 us. X, OUT and the guard input are held as in tdac_dc. The post reads
* the time from EN until I1 stays within 1 % of its final value, and the same for VGN and VCN.

* integrate with Gear
* With the trapezoidal rule the current of the ideal source at X rang from sample to sample,
* 0.4 % of I1 at ff and -40 C for the whole record, which the post reads as a start that never
* settles. Gear's damping removes the ringing and leaves the mean unchanged.
.option method=gear

* supplies and bench references
vsup VDD 0 {vdd}
vref_src VREFS 0 0.4
rref VREFS VREF 100
ibias VDD IBIAS 5u
ven ENS 0 pulse(0 1.8 0.5u 1n 1n 1 2)
ren ENS EN 1k
vsel HIGH 0 {vdd}

* bias block ahead of the DAC, with the EN buffer
xbias VDD 0 EN IBIAS VREF VREFF VL VM PBIAS RUN PARK ENI bias

* loads: the CSA holds X and OUT, the guard timer node sits mid-range
vx X 0 0.4
vout OUT 0 1.0
vguard G 0 0.6

* code 355 (about 6 MHz at tt): THERM0 to THERM21, BIN0 and BIN1 high
xvtoi VDD 0 ENI HIGH 0 VR VR IBIAS PBIAS X OUT G MIRIN vtoi
xref VDD 0 ENI HIGH VREFF PBIAS IBIAS VGN VCN tdacref
xdac VDD 0 HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH HIGH 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 HIGH HIGH 0 0 VGN VCN MIRIN tdac

.control
set num_threads=1
save i(vx) v(ENI) v(VGN) v(VCN) v(VREFF)
tran 4n 14u
let i1 = i(vx)
wrdata tdac_start.txt i1 v(ENI) v(VGN) v(VCN) v(VREFF)
.endc
.end
