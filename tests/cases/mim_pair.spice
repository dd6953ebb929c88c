* core, extracted by Magic
.subckt core VDD VSS A B
X0 A B sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X1 B A sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X2 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
C0 A B 60.1f
C1 A VSS 20f
C2 B VSS 2.1e-14
.ends
