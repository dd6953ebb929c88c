* vtoi loop phase margin
* Tian double injection at the VR to VFB break: for each tuning point one AC run drives
* the series voltage source, a second drives the shunt current source into VFB.

* supply and enable
vdd VDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 100

* bias lines
inb VDD NBIAS 5u
XMNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb PBIAS 0 5u
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tuning input
vt VTS 0 0.1
rt VTS VTUNE 1k

* I1 into the CSA virtual ground: its closed-loop impedance, C2 and wiring
vx XS 0 0.4
rx XS X 5k
cx X 0 2p

* ISINK from the CSA output with CL
vout OUTS 0 1.0
rout OUTS OUT 5k
cout OUT 0 2p

* IGUARD into the guard timer node
vguard GS 0 0.6
rg GS G 10k
cg G 0 0.1p

* loop break
vinj VFB VR dc 0 ac 1
iinj 0 VFB dc 0 ac 0

xdut VDD 0 EN 0 VTUNE VFB VR NBIAS PBIAS X OUT G MIRIN vtoi

.control
set num_threads=1
save v(VFB) v(VR) i(vinj)

* plots ac1 to ac6: voltage then current injection at 0.1, 0.43 and 1.25 V
foreach vtune 0.1 0.43 1.25
  alter vt dc=$vtune
  alter @vinj[acmag]=1
  alter @iinj[acmag]=0
  ac dec 40 1k 1g
  let tv = -v(VR)/v(VFB)
  alter @vinj[acmag]=0
  alter @iinj[acmag]=1
  ac dec 40 1k 1g
  let ti = i(vinj)/(1 - i(vinj))
end

* loop gain T = (Tv Ti - 1) / (Tv + Ti + 2)
setplot ac2
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac ugf_0p1 when tmag=1 fall=1
meas ac pm_0p1_deg find tph at=ugf_0p1
let dc_gain_0p1_db = db(tmag[0])

setplot ac4
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac ugf_0p43 when tmag=1 fall=1
meas ac pm_0p43_deg find tph at=ugf_0p43
let dc_gain_0p43_db = db(tmag[0])

setplot ac6
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = mag(t)
let tph = 180 + cph(t)*180/pi
meas ac ugf_1p25 when tmag=1 fall=1
meas ac pm_1p25_deg find tph at=ugf_1p25
let dc_gain_1p25_db = db(tmag[0])

* worst of the three
let ugf_0p1_mhz = ac2.ugf_0p1/1e6
let ugf_0p43_mhz = ac4.ugf_0p43/1e6
let ugf_1p25_mhz = ugf_1p25/1e6
let pm_deg = min(ac2.pm_0p1_deg, min(ac4.pm_0p43_deg, pm_1p25_deg))
print ac2.dc_gain_0p1_db
print ac4.dc_gain_0p43_db
print dc_gain_1p25_db
print ugf_0p1_mhz
print ugf_0p43_mhz
print ugf_1p25_mhz
print pm_deg
.endc
.end
