* hingeramp tuning V-to-I
.subckt vtoi VDD VSS EN VTUNE VFB VR NBIAS PBIAS I1 ISINK IGUARD
* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.

* enable inverter
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only

* input divider
* Three equal strips make the tap VTUNE/3 independent of sheet resistance.
XRD1 VTUNE DIVMID VSS sky130_fd_pr__res_high_po w=0.35 l=451 $ 450 kohm, input sees 1.35 Mohm
XRD2 DIVMID TAP VSS sky130_fd_pr__res_high_po w=0.35 l=451 $ 450 kohm
XRD3 TAP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=451 $ 450 kohm

* tap filter
XCT1 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ 7 pF each, 42 pF with 300 kohm puts the pole at 12.6 kHz, 10.5 kHz at ss
XCT2 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ tap filter unit
XCT3 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ tap filter unit
XCT4 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ tap filter unit
XCT5 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ tap filter unit
XCT6 TAP VSS sky130_fd_pr__cap_mim_m3_1 w=59 l=59 $ tap filter unit

* enable kick cancellation
* The input device's overlap and channel charge moves the tap at enable, first as
* the tail node rises and then as the load gate rises. PBIAS falls with the first
* step and the mirror gate line with the second, so each cap returns its share.
XCKP TAP PBIAS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5.6 fF against the tail step
XCKM TAP MIRIN sky130_fd_pr__cap_mim_m3_1 w=1.85 l=1.85 $ 8.2 fF against the load step

* OTA tail
XMT OTAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA copy of PBIAS

* OTA input pair, bulk at VDD
XMIP OTAM TAP OTAS VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ weak inversion keeps VSG low; bulk at VDD, since a well at OTAS kicked the tap by 3.8 mV at enable
XMIN GATE VFB OTAS VDD sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches XMIP

* OTA load mirror
XMLD OTAM OTAM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ large, since its offset dominated VR; l=16 lowers its gm against l=8 and cut the OTA noise term 0.9 dB; low VT keeps the input pair saturated near VTUNE = 0
XMLO GATE OTAM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMLD

* loop compensation
XCC GATE VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF dominant pole

* pass device and R
XMPASS MIRIN GATE VR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low VGS so the gate fits under the OTA swing at ss
XR VR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=61.4 $ 29.5 kohm, I1/2 = VR/R; set 1% low to take up the OTA systematic offset

* disable
XMOFF GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the pass gate to VSS
XMPU MIRIN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the PMOS mirror off

* mirror start-up
* The mirror gate line carries about 1.3 pF and starts at VDD. At VTUNE = 0.04 V the pass
* device alone pulls it down on under 1 uA, so I1 settled 2.1 us after EN at ss and 125 C.
* For 0.2 to 0.3 us after EN a 2.5 uA NBIAS copy pulls MIRIN down (1.1 us then); it stops by
* itself where the mirror input carries it, so I1 overshoots by at most 5 uA in the pulse.
* Only MIRIN is pulled, so TAP is not disturbed.
XMSC SDLY PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA PBIAS copy times the pulse
XCSD SDLY VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, inverter trips 0.2 to 0.3 us after EN
XMSR SDLY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timer while disabled
XMSIP SGO SDLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long inverter limits crossing current on the slow ramp
XMSIN SGO SDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long inverter
XMSE MIRIN EN SEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the pull-down off while disabled
XMSP SEN SGO SPD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulse switch
XMSI SPD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA NBIAS copy limits the pull-down

* cascode bias
* VCAS drives about 0.5 pF of cascode gates. On 1.25 uA it slewed for 0.3 us after
* EN, starving the mirror, and the gate line's swing then lifted it above VDD and cut
* the cascodes off, so at ss and VTUNE = 1.25 V I1 settled only 1.3 us after EN.
XMBN VCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA copy of NBIAS, for the slew of the cascode gates
XMBP VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode leaves 0.2 to 0.35 V across the mirror devices

* PMOS mirror, unit w=24 l=1.05 carries I1/8
* The units run in weak inversion, where sigma(dI/I) is about sigma(dVT)/(n UT), so
* matching is bought with gate area: 25 um2 a unit, 9 times the first build's w=8 l=0.35
* at the same W/L. The kit gives sigma(VT) of 7.4 mV um at l=0.35 and 5.9 mV um at l=1.05,
* so the 4 to 8 unit ratio falls from about 2% to 0.6% sigma. The longer channel raises
* VSG by about 45 mV at ss; the mirror input still clears VR = 0.35 V by 120 mV there.
* Units are repeated rather than widened so that every branch sits in the same model bin.
* Cascodes are l=0.5 for output resistance and sit in their own wells, bulk at source,
* to drop the body effect.
* mirror input, I1/2
XMMIN1 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units carry the R current; area for matching, W/L for headroom
XMMIN2 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMIN3 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMIN4 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMCIN1 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input cascode
XMCIN2 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN3 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN4 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* output I1
XMMI11 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8 units give I1; same unit as the input
XMMI12 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMI13 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMI14 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMI15 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMI16 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMI17 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMI18 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMCI11 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode
XMCI12 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI13 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI14 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI15 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI16 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI17 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI18 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* output IGUARD
XMMG1 CSG MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 1 unit gives I1/8
XMCG1 IGUARD VCAS CSG CSG sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ guard cascode

* sink copy
XMMS1 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units feed the sink mirror with I1/2
XMMS2 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMS3 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMMS4 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1.05 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ mirror unit
XMCS1 NSINK VCAS CSS CSS sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink-copy cascode
XMCS2 NSINK VCAS CSS CSS sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCS3 NSINK VCAS CSS CSS sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCS4 NSINK VCAS CSS CSS sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* NMOS sink mirror, 1 to 3.06
* Each unit carries I1/2 over 9.6 kohm, about 0.1 V at the 12 MHz setting, so a unit's
* VT offset moves its current about a third as much as without degeneration.
XMND NSINK NSINK SND VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit takes I1/2
XRND SND VSS VSS sky130_fd_pr__res_high_po w=1.38 l=39.6 $ 9.6 kohm degeneration
XMNO1 ISINK NSINK SNO1 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 3 units sink 1.5 x I1 for CL
XRNO1 SNO1 VSS VSS sky130_fd_pr__res_high_po w=1.38 l=39.6 $ degeneration
XMNO2 ISINK NSINK SNO2 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
XRNO2 SNO2 VSS VSS sky130_fd_pr__res_high_po w=1.38 l=39.6 $ degeneration
XMNO3 ISINK NSINK SNO3 VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink unit
XRNO3 SNO3 VSS VSS sky130_fd_pr__res_high_po w=1.38 l=39.6 $ degeneration
XMNOQ ISINK NSINK SNOQ VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sixteenth unit: OUT carries about 0.14 pF beside CL (extracted core, wires, drains, comparator inputs), so the sink is 1.53 x I1
XRNOQ SNOQ VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155 $ 16 x the unit's degeneration
XMNK NSINK ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the sink off

* wire loads
Cw_tap TAP VSS 5f
Cw_divmid DIVMID VSS 5f
Cw_otas OTAS VSS 2f
Cw_otam OTAM VSS 2f
Cw_gate GATE VSS 3f
Cw_vr VR VSS 3f
Cw_mirin MIRIN VSS 5f
Cw_vcas VCAS VSS 5f
Cw_csin CSIN VSS 4f
Cw_csi1 CSI1 VSS 6f
Cw_csg CSG VSS 1f
Cw_css CSS VSS 4f
Cw_nsink NSINK VSS 6f
Cw_enb ENB VSS 2f
Cw_sdly SDLY VSS 2f
Cw_sgo SGO VSS 1f
Cw_sen SEN VSS 1f
Cw_spd SPD VSS 1f

.ends vtoi
