* hingeramp bias
.subckt bias VDD VSS EN NBIAS VREF VREFF VL VM PBIAS
* Logic and switch PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.

* enable inverter
XMIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XMIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* NMOS reference diode
* The bench current IBIAS enters here, so NBIAS is the IBIAS pin itself.
XMN0 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA unit of every NMOS copy
XMNS NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes IBIAS and kills NBIAS when disabled

* PMOS reference diode
XMN1 PBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA copy feeds the PMOS diode
XMP0 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA unit of every PMOS copy
XMPS PBIAS EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls PBIAS to VDD when disabled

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

* wire loads
CW1 NBIAS VSS 20f
CW2 PBIAS VSS 20f
CW3 ENB VSS 2f
.ends bias
