* hingeramp bench sources and clock load

* supplies and bench references
vsup vdd_pin 0 {vdd}
rsup vdd_pin vdd 0.5
vtune_src vtune_pin 0 {vtune_v}
rtune vtune_pin vtune 1k
vref_src vref_pin 0 0.4
rref vref_pin vref 100
ibias vdd ibias 5u
icmp vdd icmp {icmp_a}
* EN from a fixed 1.8 V logic source, whatever the supply
ven en_pin 0 pulse(0 1.8 {enable_s} 1n 1n 1 2)
ren en_pin en 1k
* DIV2 low from the same logic rail; benches that divide set it with alter
vdiv2 div2_pin 0 0
rdiv2 div2_pin div2 1k

* on-chip clock load
xload1 clk 0 0 vdd vdd clk1 sky130_fd_sc_hd__inv_2
xload2 clk1 0 0 vdd vdd clk2 sky130_fd_sc_hd__inv_4
cload clk2 0 20f
