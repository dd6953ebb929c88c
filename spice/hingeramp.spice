* hingeramp oscillator top

* oscillator: every block but the tuning DAC
* DACSEL high is DAC mode: vtoi's pass device and amplifier are off and the DAC's current
* enters the mirror input MIRIN. The benches of the VTUNE mode run this subcircuit alone
* with DACSEL at VSS; dac_off shows that the placed DAC, off, changes nothing.
.subckt oscillator VDD VSS VTUNE VREF IBIAS ICMP EN DIV2 DACSEL CLK CLKR MIRIN ENI PBIAS VREFF

* bias, references and the EN buffer
* Every block takes ENI, EN buffered on this VDD, never the pin itself. The core, the
* phase logic and the output buffer take RUN, which follows ENI 0.31 to 0.38 us later, once
* the amplifier's tail is up and before vtoi's I1 arrives; until then OUT is held at PARK
* and CLK is low.
xbias VDD VSS EN IBIAS VREF VREFF VL VM PBIAS RUN PARK ENI bias

* tuning current, loop break VFB/VR joined
xvtoi VDD VSS ENI DACSEL VTUNE VR VR IBIAS PBIAS X OUT IGUARD MIRIN vtoi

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
.ends oscillator

* whole IP: the oscillator and the tuning DAC
* fdac, the frequency-word modulator, is logic: it takes CLKR and gives DACSEL (TUNESEL as
* latched while EN is low) and the code on THERM0 to THERM62 and BIN0 to BIN3.
.subckt hingeramp VDD VSS VTUNE VREF IBIAS ICMP EN DIV2 DACSEL
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19
+ THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29
+ THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39
+ THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49
+ THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59
+ THERM60 THERM61 THERM62 BIN0 BIN1 BIN2 BIN3 CLK CLKR
xosc VDD VSS VTUNE VREF IBIAS ICMP EN DIV2 DACSEL CLK CLKR MIRIN ENI PBIAS VREFF oscillator

* DAC reference, on while ENI and DACSEL are both high
xdacref VDD VSS ENI DACSEL VREFF PBIAS IBIAS VGN VCN tdacref

* DAC units, steered between MIRIN and their dump
xdac VDD VSS
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19
+ THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29
+ THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39
+ THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49
+ THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59
+ THERM60 THERM61 THERM62 BIN0 BIN1 BIN2 BIN3 VGN VCN MIRIN tdac

* wire loads of the DAC
* MIRIN runs from vtoi's mirror across the unit array.
CW1 MIRIN VSS 60f
CW2 VGN VSS 30f
CW3 VCN VSS 20f
CW4 DACSEL VSS 10f
.ends hingeramp
