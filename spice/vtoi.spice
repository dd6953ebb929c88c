* hingeramp tuning V-to-I
.subckt vtoi VDD VSS EN TUNESEL VTUNE VFB VR NBIAS PBIAS I1 ISINK IGUARD MIRIN
* TUNESEL high is DAC mode: the DAC's current enters MIRIN, the pass gate is held low
* and the OTA tail is cut, so VTUNE adds nothing and the OTA draws nothing.
* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.

* enable inverter
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only

* input divider
* Three equal strips make the tap VTUNE/3 independent of sheet resistance. At w=0.35
* their mismatch moved the tap by 0.1 %; w=0.69 at twice the length is four times the area.
XRD1 VTUNE DIVMID VSS sky130_fd_pr__res_high_po w=0.69 l=953 $ 450 kohm, input sees 1.35 Mohm
XRD2 DIVMID TAP VSS sky130_fd_pr__res_high_po w=0.69 l=953 $ 450 kohm
XRD3 TAP VSS VSS sky130_fd_pr__res_high_po w=0.69 l=953 $ 450 kohm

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
* The channel charge goes as the tail current times L squared, so the pair at
* four times the current is half as long.
XCKP TAP PBIAS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 5.6 fF against the tail step
XCKM TAP MIRIN sky130_fd_pr__cap_mim_m3_1 w=2.06 l=2.06 $ 10 fF against the load step

* OTA tail
XMT OTAT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA copy of PBIAS, for the OTA noise and its start
XMTS OTAS TUNESEL OTAT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, about 10 mV at 10 uA; opens in DAC mode

* OTA input pair, bulk at VDD
XMIP OTAM TAP OTAS VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ weak inversion keeps VSG low; l=0.5 keeps the channel charge of the first build at 4 x its current; bulk at VDD, since a well at OTAS kicked the tap by 3.8 mV at enable
XMIN GATE VFB OTAS VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMIP

* OTA load mirror
XMLD OTAM OTAM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large, since its offset dominated VR; long for low gm and noise, but w=8 l=16 charged its gate too slowly at enable; low VT keeps the input pair saturated near VTUNE = 0
XMLO GATE OTAM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMLD

* loop compensation
XCC GATE VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF dominant pole, 65 deg at 4 x the pair's gm

* pass device and R
XMPASS MIRIN GATE VR VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries 2 x I1; low VGS so the gate fits under the OTA swing at ss
* R carries 2 x I1: 16 mirror input units against 8 output units lower the ratio's
* spread by 30 % against 4 to 8, and R's noise by 6 dB.
* One strip of 7.4 kohm has a 1.1 % body mismatch sigma. Five parallel strings of
* five strips keep the strip's geometry, and so the gain over the corners, at 25 times
* the area. A single wide strip moved the corner gain by 1.2 %.
XR11 VR RS11 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ 7.4 kohm strip, as is the array; 2 x I1 = VR/R; set 0.7 % low to take up the OTA systematic offset
XR12 RS11 RS12 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR13 RS12 RS13 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR14 RS13 RS14 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR15 RS14 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR21 VR RS21 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR22 RS21 RS22 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR23 RS22 RS23 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR24 RS23 RS24 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR25 RS24 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR31 VR RS31 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR32 RS31 RS32 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR33 RS32 RS33 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR34 RS33 RS34 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR35 RS34 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR41 VR RS41 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR42 RS41 RS42 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR43 RS42 RS43 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR44 RS43 RS44 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR45 RS44 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR51 VR RS51 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR52 RS51 RS52 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR53 RS52 RS53 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR54 RS53 RS54 VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip
XR55 RS54 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=14.43 $ array strip

* disable
XMOFF GATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulls the pass gate to VSS
XMSEL GATE TUNESEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the pass gate low in DAC mode
XMPU MIRIN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the PMOS mirror off

* mirror start-up
* The mirror gate line carries several pF and starts at VDD. At VTUNE = 0.04 V the pass
* device alone pulls it down on under 2 uA, so I1 settled 2.1 us after EN at ss and 125 C
* in the first build. For 0.2 to 0.3 us after EN a 10 uA NBIAS copy pulls MIRIN down; it
* stops by itself where the mirror input carries it, so I1 overshoots by at most 5 uA in
* the pulse, while the core still holds X. Only MIRIN is pulled, so TAP is not disturbed.
XMSC SDLY PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA PBIAS copy times the pulse
XCSD SDLY VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, inverter trips 0.2 to 0.3 us after EN
XMSR SDLY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the timer while disabled
XMSIP SGO SDLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long inverter limits crossing current on the slow ramp
XMSIN SGO SDLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long inverter
XMSE MIRIN EN SEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the pull-down off while disabled
XMSP SEN SGO SPD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulse switch
XMSI SPD NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA NBIAS copy limits the pull-down

* cascode bias
* VCAS drives about 1 pF of cascode gates. On 1.25 uA it slewed for 0.3 us after
* EN, starving the mirror, and the gate line's swing then lifted it above VDD and cut
* the cascodes off, so at ss and VTUNE = 1.25 V I1 settled only 1.3 us after EN.
* With 29 cascodes the cascode sources still lifted it to 1.2 V at ss, until the 1 pF.
XMBN VCAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA copy of NBIAS, for the slew of the cascode gates
XMBP VCAS VCAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode leaves 0.2 to 0.35 V across the mirror devices
XCV VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF holds VCAS against the cascode sources
* VCAS starts near VDD - VT, and the 1 pF took 0.2 us to come down on 5 uA.
* The start pulse pulls it to VSS instead; XMBP then lifts it to its level in ns.
XMVE VCAS EN VSE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeps the pull-down off while disabled
XMVP VSE SGO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pulse switch

* PMOS mirror, unit w=46 l=2 carries I1/8
* The units run in weak inversion, where sigma(dI/I) is about sigma(dVT)/(n UT) and the
* kit adds a subthreshold slope mismatch, so matching is bought with gate area at the
* W/L that the headroom allows: 92 um2 a unit, 3.7 times w=24 l=1.05. With 16 input units
* the I1 gain spreads 0.42 % sigma against 1.23 % with 4 units of 25 um2 and one R strip.
* The mirror input still clears VR = 0.35 V by 0.1 V at ss.
* Units are repeated rather than widened so that every branch sits in the same model bin.
* Cascodes are l=0.5 for output resistance and sit in their own wells, bulk at source,
* to drop the body effect.
* mirror input, 2 x I1
XMMIN1 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 16 units carry the R current, 2 x I1
XMMIN2 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN3 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN4 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN5 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN6 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN7 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN8 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN9 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN10 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN11 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN12 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN13 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN14 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN15 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMIN16 CSIN MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMCIN1 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ input cascode
XMCIN2 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN3 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN4 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN5 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN6 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN7 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN8 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN9 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN10 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN11 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN12 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN13 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN14 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN15 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCIN16 MIRIN VCAS CSIN CSIN sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* output I1
XMMI11 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 8 units give I1; same unit as the input
XMMI12 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMI13 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMI14 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMI15 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMI16 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMI17 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMI18 CSI1 MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMCI11 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output cascode
XMCI12 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI13 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI14 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI15 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI16 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI17 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit
XMCI18 I1 VCAS CSI1 CSI1 sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode unit

* output IGUARD
XMMG1 CSG MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 1 unit gives I1/8
XMCG1 IGUARD VCAS CSG CSG sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ guard cascode

* sink copy
XMMS1 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ 4 units feed the sink mirror with I1/2
XMMS2 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMS3 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
XMMS4 CSS MIRIN VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=2 ad=13.34 as=13.34 pd=92.58 ps=92.58 $ mirror unit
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
Cw_otat OTAT VSS 1f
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
Cw_vse VSE VSS 1f

.ends vtoi
