* hingeramp core: charge-sensing amplifier, C1, CL, C2 and its reversal switches
.subckt core VDD VSS EN X FB OUT VREFF NBIAS SXA SXB SGA SGB PARK
* Enable PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.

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

* load cascode bias
* The narrow top device runs in triode, so PC sits one cascode VSG plus about 0.2 V below VDD at every corner.
XMB5 PC NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, a copy of IBIAS
XMB6 PQ PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ narrow: its drop sets the load devices' VSD near 0.15 to 0.25 V
XMB7 PC PC PQ VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ an eighth of a load cascode at a third of its current or less, bulk at VDD like theirs

* input pair, bulk at source
XMT TAIL PT VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ 100 uA tail: gm near 0.75 mS, as the vtoi sink and the off I2 switch load OUT with 3 to 4 uS
XM1 F1 X TAIL TAIL sky130_fd_pr__pfet_01v8 w=480 l=0.35 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ wide for weak inversion: more gm per uA, and the 0.4 V common mode fits the 1.62 V rail
XM2 F2 VREFF TAIL TAIL sky130_fd_pr__pfet_01v8 w=480 l=0.35 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ matches XM1

* folding sinks
* Long sinks for less flicker at X: 3.5 times the area of the w=30 l=1 pair they replace. At
* l=2.4 a unit of W/L carries more than at l=1 (w=60 l=2 drew 111 uA, not 81), so W/L is 18.
XM3 F1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=43.2 l=2.4 ad=12.53 as=12.53 pd=87 ps=87 $ 65 uA, 50 from the pair and 15 for the cascode
XM4 F2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=43.2 l=2.4 ad=12.53 as=12.53 pd=87 ps=87 $ matches XM3

* NMOS cascodes
XM5 OUT CN F1 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ output branch on the X side, so OUT falls as X rises
XM6 D2 CN F2 VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM5

* low-voltage cascode PMOS load
XM7 P7 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide and short: low VSG keeps XM6 saturated and OUT's ceiling near 1.3 V at ss, 1.62 V
XM8 P8 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM7
XM7C D2 PC P7 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ cascode lifts the load's output resistance well above the OUT load
XM8C OUT PC P8 VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XM7C, drains match so the mirror has no systematic offset

* disabled state
* EN here is the bias block's RUN, which rises about 0.35 us after the IP's enable, once the
* tail is up. Until then X is tied to VREFF and OUT to PARK: VDD while the IP is disabled,
* above VM in the start window. X and OUT are then released together, and OUT
* ramps down from inside the amplifier's range to its first event.
* The tie switches are wide, since at ff I1 and the vtoi sink arrive before RUN.
XME1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
XME2 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
XME3 X ENB VREFF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries any early I1 in the start window, 15 mV at 19 uA; off, it sees only X - VREFF
XME4 OUT EN PARK VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: it may carry the vtoi sink in the start window, at a VSG near 1 V

* packet capacitor, halves of opposite plate orientation
XC2A A B sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ four 0.5 pF units make C2 = 2 pF
XC2B A B sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC2C B A sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ reversed half, so odd and even packets see the same plate parasitics
XC2D B A sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reversal switches
XSXA X SXA A VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 600 ohm at ss and -40 C, 2 fC of channel charge
XSGB B SGB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches the X side
XSXB X SXB B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSGA A SGA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends core
