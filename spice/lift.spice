* hingeramp lift: gated I2 and the active-phase timer
.subckt lift VDD VSS OUT VREFF NBIAS PBIAS ACT ACTB TEND
* Logic and switch PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.
* The timer comparator pair stays at l=0.15.

* active-phase timer
* Ct charges from an IBIAS copy up to VREFF, so I2 times Tact tracks 2*C2*VREF and the MIM corner.
XMTI CT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA charging current
XMTR CT ACTB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds Ct empty while ACT is low
XCT CT VSS sky130_fd_pr__cap_mim_m3_1 w=10.1 l=10.1 $ 0.21 pF plus 0.05 pF of gates, 10.5 ns to 0.4 V at 10 uA

* timer comparator
XMCT CTAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
XMC1 CD1 CT CTAIL CTAIL sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ short PMOS works at a common mode of 0.4 V
XMC2 CO VREFF CTAIL CTAIL sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMC1
XMC3 CD1 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
XMC4 CO CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMC3
* second stage
* An inverter here tripped only once CO had climbed to about VDD/2, which CO, capped near
* VREFF + VSG, reached 3.6 ns late at ff. A copy of the mirror load against half the tail
* current trips where the pair balances, at every corner.
XMC5 COB PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, half the tail
XMC6 COB CO VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XMC3, so it takes 5 uA where the pair balances
* With EN low the biases are off and CO floats, so COB is held high while ACT is low;
* TEND is then low at every enable and returns low as soon as ACT ends.
XMC9 COB ACT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outpulls XMC6 while CT empties
XMC7 TEND COB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XMC8 TEND COB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only

* gated lift current
XMID ID NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA reference for I2
XMI0 ID ID VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide and short for headroom over OUT
XMI1 IS ID VDD VDD sky130_fd_pr__pfet_01v8 w=165 l=0.5 ad=47.85 as=47.85 pd=330.58 ps=330.58 $ I2 = 165 uA for 12.5 ns gives 2.1 pC; less lowers the ramp peak, whose margin over VM spreads by 50 mV rms under mismatch
XMIS OUT ACTB IS VDD sky130_fd_pr__pfet_01v8 w=40 l=0.18 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ about 25 mV drop at 165 uA; l=0.18, as at l=0.15 its leakage at 125 C loaded OUT

* wire loads
CW1 CT VSS 5f
CW2 CO VSS 2f
CW3 IS VSS 10f
CW4 ID VSS 3f
.ends lift
