noise phase-noise estimate at 12 MHz from .noise
* ngspice has no periodic noise analysis, so the estimate takes the noise of what sets
* f = I1/(2*C2*VREF): the tuning current I1, the virtual ground X, and the voltage left on C2
* at each reversal (hingeramp/phase_noise.py has the three conversions).
* The I1 and X runs cover 99.5 to 100.5 kHz, so their integrated terms divided by 1 kHz are
* densities at 100 kHz. The packet run integrates the voltage across C2 from f0/2 = 6 MHz up.

* supplies and bench references
vsup vdd 0 {vdd}
ven en_pin 0 1.8
ren en_pin en 1k
vtune_src vtune_pin 0 dc 0.8571 ac 1
rtune vtune_pin vtune 1k
vref_src vref_pin 0 0.4
rref vref_pin vref 100
ibias vdd ibias 5u
icmp vdd icmp 4u

* switch phase 0: C2 between X and VSS
vsxa sxa 0 {vdd}
vsgb sgb 0 {vdd}
vsxb sxb 0 0
vsga sga 0 0
vact act 0 0
vactb actb 0 {vdd}

* tuning current into a held X, sensed as a voltage of 1 V/A
xbias_i vdd 0 en ibias_i vref vreff_i vl_i vm_i pbias_i run_i park_i eni_i bias
ibias_i vdd ibias_i 5u
xvtoi_i vdd 0 eni_i 0 vtune vr_i vr_i ibias_i pbias_i x_i out_i iguard_i mirin_i vtoi
vx_i x_i 0 0.4
hsense i1_sense 0 vx_i 1
vout_i out_i 0 1.0
vguard_i iguard_i 0 0.5

* virtual ground of the running amplifier, held at mid-ramp by a DC-only servo
* I1 goes to a held node here: its noise is the I1 run's, and the servo carries X's DC.
* The sink mirror still drives OUT, so its noise reaches X as in the circuit.
xbias vdd 0 en ibias vref vreff vl vm pbias run park eni bias
xvtoi vdd 0 eni 0 vtune vr vr ibias pbias i1_held out iguard mirin vtoi
vi1_held i1_held 0 0.4
xcore vdd 0 run x out out vreff ibias sxa sxb sga sgb park core
xlift vdd 0 out vreff ibias pbias act actb tend lift
xloopcmp vdd 0 eni vl out icmp cmp loopcmp
xoutbuf vdd 0 run vm out ibias clk outbuf
cguard iguard 0 0.1p
rguard iguard 0 100k
iramp vdd out dc 28.8u
lservo x xservo 1e9
bservo xservo 0 v = v(vreff) + v(out) - 1.0

.control
set num_threads=1
option sparse
set filetype=ascii
op
write noise_op.txt i(vx_i)

* I1
noise v(i1_sense) vtune_src lin 2 99.5k 100.5k 1
setplot noise2
write noise_i1.txt all

* X against VREFF
setplot const
noise v(x,vreff) vtune_src lin 2 99.5k 100.5k 1
setplot noise4
write noise_x.txt all

* voltage across C2, above f0/2
setplot const
noise v(xcore.a,xcore.b) vtune_src dec 20 6meg 100g 1
setplot noise6
write noise_packet.txt all
.endc
.end
