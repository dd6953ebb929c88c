* vtoi mirror headroom review
* The pass device drain is the mirror input at VDD - VSG. At VTUNE = 1.05 V, about
* 12 MHz at ss, it must clear VR by 0.1 V so that the pass device stays saturated
* and the loop keeps its bandwidth. The top of the range, 1.25 V, is reported.

* supply and enable
vdd VDD 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 100
* VTUNE mode
vsel SELS 0 0
rsel SELS TUNESEL 100

* bias lines
inb VDD NBIAS 5u
XMNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb PBIAS 0 5u
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tuning input at the budget point
vt VTS 0 1.05
rt VTS VTUNE 1k

* loads
vx XS 0 0.4
rx XS X 5k
vout OUTS 0 1.0
rout OUTS OUT 5k
vguard GS 0 0.6
rg GS G 10k

xdut VDD 0 EN TUNESEL VTUNE VR VR NBIAS PBIAS X OUT G MIRIN vtoi

.control
set num_threads=1

* budget point
op
let vr_v = v(VR)
let i1_ua = i(vx)*1e6
let vds_pass_v = v(MIRIN) - v(VR)
let mirror_margin_v = v(MIRIN) - (v(VR) + 0.1)
let vsd_mirror_v = v(VDD) - v(xdut.csin)
let vsd_cascode_v = v(xdut.csin) - v(MIRIN)
let vsd_out_cascode_v = v(xdut.csi1) - v(X)
let ota_tail_vsd_v = v(VDD) - v(xdut.otas)
print vr_v
print i1_ua
print vds_pass_v
print mirror_margin_v
print vsd_mirror_v
print vsd_cascode_v
print vsd_out_cascode_v
print ota_tail_vsd_v

* top of the range
alter vt dc=1.25
op
let i1_top_ua = i(vx)*1e6
let vds_pass_top_v = v(MIRIN) - v(VR)
let ota_tail_vsd_top_v = v(VDD) - v(xdut.otas)
print i1_top_ua
print vds_pass_top_v
print ota_tail_vsd_top_v
.endc
.end
