* hingeramp charge-sensing amplifier
.subckt csa VDD VSS EN X FB OUT VREFF NBIAS

* integrating capacitor, top plate on X
XC1A X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ eight 0.5 pF units make C1 = 4 pF
XC1B X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1C X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1D X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1E X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1F X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1G X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1H X FB sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* output hold capacitor
XCLA OUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four units make CL = 2 pF, holds OUT through a reversal
XCLB OUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCLD OUT VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* tail bias
XMB1 PT NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into the tail diode
XMB2 PT PT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and short for a low tail saturation voltage

* cascode bias
XMB3 CN PT VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 5 uA copy of the tail diode
XMB4 CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ long diode sets the fold nodes near 0.35 V

* input pair, bulk at source
XMT TAIL PT VDD VDD sky130_fd_pr__pfet_01v8 w=320 l=0.5 ad=92.8 as=92.8 pd=640.58 ps=640.58 $ 80 uA tail: slew and a 10 ns loop time constant settle X within a 12 MHz period
XM1 F1 X TAIL TAIL sky130_fd_pr__pfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ weak inversion keeps the common mode of 0.4 V inside the 1.62 V rail
XM2 F2 VREFF TAIL TAIL sky130_fd_pr__pfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches XM1

* folding sinks
XM3 F1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 50 uA, 40 from the pair and 10 for the cascode
XM4 F2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM3

* NMOS cascodes
XM5 OUT CN F1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output branch on the X side, so OUT falls as X rises
XM6 D2 CN F2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM5

* PMOS mirror load
XM7 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ low saturation voltage lets OUT reach 1.45 V at 1.62 V
XM8 OUT D2 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XM7

* disabled state
* With EN low every bias is off and the loop has no DC path, so X is tied to VREFF and OUT to VDD.
* Starting high, OUT simply ramps down to its first event after EN rises.
XME1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XME2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
XME3 X ENB VREFF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, its leakage lands on X
XME4 OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks OUT above both thresholds

* wire loads
CW1 X VSS 15f
CW2 OUT VSS 15f
CW3 FB VSS 10f
CW4 TAIL VSS 5f
CW5 F1 VSS 3f
CW6 F2 VSS 3f
CW7 D2 VSS 3f
CW8 PT VSS 3f
CW9 CN VSS 3f
.ends csa
