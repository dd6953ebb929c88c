* hingeramp oscillator fixture
.include spice/hingeramp.spice

* KLU ran osc6 at tt 24 % faster than Sparse 1.3 with the same frequency to five digits.
* benches/noise.sp keeps Sparse, because KLU breaks .noise.
.option klu

* supplies, references, EN, DIV2 and the CLK load
.include benches/sources.sp

* oscillator in VTUNE mode, without the tuning DAC
* CLKR, MIRIN, ENI, PBIAS and VREFF are the oscillator's own nets, brought out for the DAC.
xdut vdd 0 vtune vref ibias icmp en div2 0 clk clkr mirin eni pbias vreff oscillator
