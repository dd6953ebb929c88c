* hingeramp bias
.subckt bias VDD VSS EN NBIAS VREF VREFF VL VM PBIAS RUN PARK ENI
* Logic and switch PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.

* EN input buffer
* EN may come from any 1.62 to 1.98 V logic rail. ENI, its copy on this VDD, is the only
* enable that reaches a gate in the IP, so no EN-gated PMOS ever sits at a VSG of 0.36 V.
* The input PMOS is narrow: with EN at 1.62 V on a 1.98 V supply it is not quite off,
* and its size keeps that current small and the threshold low.
XMEIP ENX EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: about 2 nA with EN at 1.62 V on 1.98 V, threshold 0.6 to 0.76 V
XMEIN ENX EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong against XMEIP, sets the threshold
XMEOP ENI ENX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives every block's enable, about 0.1 pF
XMEON ENI ENX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives every block's enable, about 0.1 pF

* enable inverter
XMIP ENB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XMIN ENB ENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* NMOS reference diode
* The bench current IBIAS enters here, so NBIAS is the IBIAS pin itself.
XMN0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA unit of every NMOS copy
XMNS NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes IBIAS and kills NBIAS when disabled

* PMOS reference diode
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA copy feeds the PMOS diode
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit of every PMOS copy
XMPS PBIAS ENI VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PBIAS to VDD when disabled

* threshold ladder
XMPL LT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 0.1% of the ladder
XRT LT VM VSS sky130_fd_pr__res_high_po w=0.35 l=97.3 $ 0.49 of the ladder
XRM VM VL VSS sky130_fd_pr__res_high_po w=0.35 l=9.73 $ 0.05 of the ladder
XRB VL VSS VSS sky130_fd_pr__res_high_po w=0.35 l=91.5 $ 0.46 of the ladder, 9 uA in all
* One 0.5 pF unit a tap: with the 9 uA ladder the taps settle to 1 mV
* in about 0.3 us after EN, before the first comparator event.
XCM1 VM VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ holds VM against kickback
XCL1 VL VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ holds VL against kickback

* reference low-pass
XRF VREF VREFF VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ 10 kohm
XCF1 VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57 $ 4 pF each, 12 pF puts the pole near 1.3 MHz
XCF2 VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57
XCF3 VREFF VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* start window
* From ENI to RUN the amplifier's tail comes up while X is still tied to VREFF and OUT is
* held at PARK, inside the amplifier's range above VM. Moving OUT from VDD to PARK
* takes C1 times 0.8 V through the X tie, so the VREF filter is bypassed in the window and
* that charge and the tail's kick come from the VREF source, not from the 12 pF. RUN then
* releases X and OUT together, before vtoi's I1 arrives, and the amplifier holds OUT there.
* The window must not outlast I1's arrival: with I1 and the vtoi sink flowing, the amplifier
* saturates against the park switch, which cannot hold OUT at ss (OUT fell to 0.06 V).
XMWI WT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA PBIAS copy times the window
XCW WT VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, RUN 0.31 to 0.38 us after ENI; the tail is up by 0.17 us
XMWR WT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the timer while disabled
XMWSP RUNB WT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter limits crossing current on the slow ramp
XMWSN RUNB WT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter
XMWOP RUN RUNB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the core's enable and the window gates
XMWON RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the core's enable and the window gates
* RUNB falls slowly with the ramp; the bypass and the window take a sharp copy.
XMWQP RUNS RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the bypass gate
XMWQN RUNS RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ drives the bypass gate

* window gate, high from ENI to RUN
XMGP1 WINB ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND of ENI and RUNS
XMGP2 WINB RUNS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMGN1 WINB ENI wg VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMGN2 wg RUNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMGIP WIN WINB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XMGIN WIN WINB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* park divider, on in the window only
* PARK is 0.75 of VDD, near the level from which OUT ramps in a running period, so that
* the first ramp has settled to its slope before it crosses VM. At 0.65 of VDD the first
* crossing came while the amplifier still answered I1's arrival, and one mismatch sample's
* first period was 0.93 of the settled one. PARK rests at VDD while EN is low; once RUN is
* high both ends of the divider are off and PARK floats near VSS, so the core's off park
* switch draws nothing from OUT.
XMPT PT1 WINB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 150 ohm, small against the divider
XRPT PT1 PARK VSS sky130_fd_pr__res_high_po w=0.69 l=4.0 $ 2.0 kohm, 0.25 of the divider
XRPB PARK PB1 VSS sky130_fd_pr__res_high_po w=0.69 l=12.0 $ 6.0 kohm, 0.75 of the divider; 1.5 kohm at PARK, 225 uA in the window
XMPB PB1 WIN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 150 ohm, small against the divider
XMPU PARK ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds PARK, and so OUT, at VDD while disabled

* reference filter bypass
XMBY VREF RUNS VREFF VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 300 ohm at VREF; on while disabled and in the window

* wire loads
CW1 NBIAS VSS 20f
CW2 PBIAS VSS 20f
CW3 ENB VSS 2f
CW4 ENX VSS 1f
CW5 WT VSS 2f
CW6 RUNB VSS 2f
CW10 RUNS VSS 3f
CW7 WINB VSS 2f
CW8 WIN VSS 2f
CW9 PARK VSS 5f
.ends bias
