* hingeramp oscillator top

.subckt hingeramp VDD VSS VTUNE VREF IBIAS ICMP EN DIV2 CLK

* bias, references and the EN buffer
* Every block takes ENI, EN buffered on this VDD, never the pin itself. The core, the
* phase logic and the output buffer take RUN, which follows ENI 0.31 to 0.38 us later, once
* the amplifier's tail is up and before vtoi's I1 arrives; until then OUT is held at PARK
* and CLK is low.
xbias VDD VSS EN IBIAS VREF VREFF VL VM PBIAS RUN PARK ENI bias

* tuning current, loop break VFB/VR joined
* TUNESEL is held low: the tuning DAC is not yet placed in the top, so VTUNE sets I1.
xvtoi VDD VSS ENI VSS VTUNE VR VR IBIAS PBIAS X OUT IGUARD MIRIN vtoi

* charge-sensing amplifier with C1, CL and C2, loop break FB/OUT joined
xcore VDD VSS RUN X OUT OUT VREFF IBIAS SXA SXB SGA SGB PARK core

* lift current and active-phase timer
xlift VDD VSS OUT VREFF IBIAS PBIAS ACT ACTB TEND lift

* comparators
xloopcmp VDD VSS ENI VL OUT ICMP CMP loopcmp
xoutbuf VDD VSS RUN VM OUT IBIAS CLKR outbuf

* divide-by-two output
* CLK is CLKR while DIV2 is low and CLKR divided by two while it is high.
xclkdiv VDD VSS RUN DIV2 CLKR CLK clkdiv

* phase logic
xphases VDD VSS RUN CMP TEND IGUARD ACT ACTB SXA SXB SGA SGB phases

* wire loads between blocks
CW1 X VSS 20f
CW2 OUT VSS 30f
CW3 CMP VSS 5f
CW4 ACT VSS 5f
CW5 ACTB VSS 5f
CW6 TEND VSS 3f
CW7 SXA VSS 5f
CW8 SXB VSS 5f
CW9 SGA VSS 5f
CW10 SGB VSS 5f
CW11 IGUARD VSS 5f
CW12 VREFF VSS 10f
CW13 VL VSS 10f
CW14 VM VSS 10f
CW15 IBIAS VSS 30f
CW16 PBIAS VSS 20f
CW17 CLK VSS 5f
CW21 CLKR VSS 3f
CW22 DIV2 VSS 3f
CW18 ENI VSS 10f
CW19 RUN VSS 5f
CW20 PARK VSS 5f
.ends hingeramp
