* vtoi current at the 12 MHz setting

* supply and enable
vdd VDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 100

* bias lines
inb VDD NBIAS 5u
XMNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb PBIAS 0 5u
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tuning input at the 12 MHz setting
vt VTS 0 dc 0.8571
rt VTS VTUNE 1k

* loads: the CSA holds X and OUT, the guard timer node sits mid-range
vx X 0 0.4
vout OUT 0 1.0
vguard G 0 0.6

xdut VDD 0 EN VTUNE VR VR NBIAS PBIAS X OUT G vtoi

.control
set num_threads=1
save v(VR) i(vx) i(vout) i(vguard)
op
* I1 and the mirror ratio apart from the OTA and R
let i1_ua = i(vx)*1e6
let vr_mv = v(VR)*1e3
let isink_ratio = -i(vout)/i(vx)
print i1_ua
print vr_mv
print isink_ratio
.endc
.end
