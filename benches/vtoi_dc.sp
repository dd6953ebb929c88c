* vtoi DC transfer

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

* tuning input
vt VTS 0 dc 0.86 ac 1
rt VTS VTUNE 1k

* loads: the CSA holds X and OUT, the guard timer node sits mid-range
vx X 0 0.4
vout OUT 0 1.0
vguard G 0 0.6

xdut VDD 0 EN TUNESEL VTUNE VR VR NBIAS PBIAS X OUT G MIRIN vtoi

.control
set num_threads=1
save v(VTUNE) v(VTS) v(VR) v(MIRIN) v(xdut.tap) i(vt) i(vx) i(vout) i(vguard) i(vdd)

* transfer and best-fit line over 0.11 to 1.05 V
dc vt 0 1.25 0.01
let x = v(VTS)
let y = i(vx)
let m = (x gt 0.105) and (x lt 1.055)
let n = mean(m)*length(m)
let sx = mean(m*x)*length(m)
let sy = mean(m*y)*length(m)
let sxy = mean(m*x*y)*length(m)
let sxx = mean(m*x*x)*length(m)
let slope = (n*sxy - sx*sy)/(n*sxx - sx*sx)
let icept = (sy - slope*sx)/n
let dev = m*abs(y - icept - slope*x)
let gain_ua_v = slope*1e6
let nonlin_pct = 100*vecmax(dev)/y[105]
let offset_na = icept*1e9
let i1_top_ua = y[125]*1e6
let i1_12mhz_ua = y[86]*1e6
let i1_zero_na = y[0]*1e9
let rin_mohm = v(VTUNE)[125]/(-i(vt)[125])/1e6
print gain_ua_v
print nonlin_pct
print offset_na
print i1_top_ua
print i1_12mhz_ua

* VR error split into the OTA offset and the divider ratio at the 12 MHz setting
let ota_offset_mv = (v(VR)[86] - v(xdut.tap)[86])*1e3
let tap_ratio = v(xdut.tap)[86]/v(VTUNE)[86]
print ota_offset_mv
print tap_ratio
print i1_zero_na
print rin_mohm

* mirror input headroom over the pass device, up to VR = 0.35 V
let hr = (v(VR) le 0.35)*(v(MIRIN) - v(VR)) + (v(VR) gt 0.35)*1
let headroom_mv = vecmin(hr)*1e3
let vr_top_mv = v(VR)[125]*1e3
print headroom_mv
print vr_top_mv

* output resistance at the 12 MHz setting
alter vt dc=0.86
dc vx 0.25 0.55 0.3
let i1_x_shift_pct = 100*abs(i(vx)[1] - i(vx)[0])/abs(i(vx)[0])
print i1_x_shift_pct

* copies at the 12 MHz setting, OUT over its range
dc vout 0.6 1.4 0.4
let sink = -i(vout)/i(vx)
let isink_ratio = sink[1]
let isink_ratio_min = vecmin(sink)
let isink_ratio_max = vecmax(sink)
let iguard_ratio = i(vguard)[1]/i(vx)[1]
let supply_12mhz_ua = -i(vdd)[1]*1e6 - 10
print isink_ratio
print isink_ratio_min
print isink_ratio_max
print iguard_ratio
print supply_12mhz_ua

* tuning bandwidth at the 12 MHz setting
ac dec 50 100 10meg
let gm_ac = mag(i(vx))
let gm_ref = gm_ac[0]
meas ac tune_bw when gm_ac=gm_ref*0.7071 fall=1
let tune_bw_khz = tune_bw/1e3
print tune_bw_khz

* disabled
alter ven dc=0
op
let i1_off_na = abs(i(vx))*1e9
let isink_off_na = abs(i(vout))*1e9
let iguard_off_na = abs(i(vguard))*1e9
print i1_off_na
print isink_off_na
print iguard_off_na
.endc
.end
