* hingeramp output comparator and buffer
.subckt outbuf VDD VSS EN INP INM NBIAS CLK
* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.
* The comparator core stays at l=0.15.

* enable inverter
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only

* input pair and tail
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from NBIAS sets the clock edge delay
XM1 D1 INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the tail saturated at VM = 0.826 V; short and small for low drain and gate load
XM2 D2 INM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM1

* diode loads with cross-coupled pair
* The cross-coupled pair is 2 times the diodes; that ratio sets 3 to 13 mV of hysteresis against double clocking.
XM3 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length keeps D1 light and fast
XM4 D2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM3
XM5 D1 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XM3 for hysteresis
XM6 D2 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XM5

* differential to single-ended stage
XM7 N9 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 copy of XM3; more would cost supply current at ff
XM8 S2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM7
XM9 N9 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode, short for speed
XM10 S2 N9 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM9
XM11 S2 EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds S2 high when disabled
XM12 N9 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off when disabled

* output logic with enable
XMI1 S2B S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ sharpens the slow S2 edge
XMI2 S2B S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sharpens the slow S2 edge
XMG1 NB S2B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ drives the clock driver gate
XMG2 NB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ logic only
XMG3 NB S2B NS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, fast NB fall for the clock rising edge
XMG4 NS EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, fast NB fall for the clock rising edge

* clock driver
XMOP CLK NB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ sharp rising clock edge into inv_2 and wire
XMON CLK NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half of XMOP, falling edge less critical

* wire loads
CW1 NBIAS VSS 3f
CW2 TAIL VSS 2f
CW3 D1 VSS 3f
CW4 D2 VSS 3f
CW5 S2 VSS 3f
CW6 N9 VSS 2f
CW7 S2B VSS 2f
CW8 NB VSS 2f
CW9 ENB VSS 2f
CW10 CLK VSS 5f
.ends outbuf
