* hingeramp fixture with the tuning DAC and its modulator
* Written by hingeramp/dac_bench.py; edit that script, not this file.
.include spice/hingeramp.spice

* KLU as in fixture.sp
.option klu

* supplies, references, EN, DIV2 and the CLK load
.include benches/sources.sp
* TUNESEL from the same 1.8 V logic rail as EN
vtunesel tunesel_pin 0 {tunesel_v}
rtunesel tunesel_pin tunesel 1k

* whole IP
xdut vdd 0 vtune vref ibias icmp en div2 dacsel
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9
+ therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19
+ therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39
+ therm40 therm41 therm42 therm43 therm44 therm45 therm46 therm47 therm48 therm49
+ therm50 therm51 therm52 therm53 therm54 therm55 therm56 therm57 therm58 therm59
+ therm60 therm61 therm62 bin0 bin1 bin2 bin3
+ clk clkr hingeramp

* frequency-word modulator in Icarus
* d_cosim maps benches/fdac_cosim.sv's ports in order, each MSB first. The bench compiles
* fdac.vvp into its run folder and gives the word sequence as the model words.
* fdac's input pins load CLKR, EN and TUNESEL like a small cell's.
cfdac_clkr clkr 0 2f
cfdac_en en 0 2f
cfdac_tunesel tunesel 0 2f
alogic_in [clkr en tunesel] [d_clkr d_en d_tunesel] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
aword [d_load d_mode1 d_mode0 d_fcw23 d_fcw22 d_fcw21 d_fcw20 d_fcw19 d_fcw18 d_fcw17
+ d_fcw16 d_fcw15 d_fcw14 d_fcw13 d_fcw12 d_fcw11 d_fcw10 d_fcw9 d_fcw8 d_fcw7
+ d_fcw6 d_fcw5 d_fcw4 d_fcw3 d_fcw2 d_fcw1 d_fcw0
+ ] words
afdac [d_clkr d_en d_tunesel
+ d_load d_mode1 d_mode0 d_fcw23 d_fcw22 d_fcw21 d_fcw20 d_fcw19 d_fcw18 d_fcw17
+ d_fcw16 d_fcw15 d_fcw14 d_fcw13 d_fcw12 d_fcw11 d_fcw10 d_fcw9 d_fcw8 d_fcw7
+ d_fcw6 d_fcw5 d_fcw4 d_fcw3 d_fcw2 d_fcw1 d_fcw0
+ ] [
+ d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56 d_therm55 d_therm54 d_therm53
+ d_therm52 d_therm51 d_therm50 d_therm49 d_therm48 d_therm47 d_therm46 d_therm45 d_therm44 d_therm43
+ d_therm42 d_therm41 d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33
+ d_therm32 d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23
+ d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3
+ d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0 d_fcw_ack d_dacsel
+ ] fdac_logic
.model fdac_logic d_cosim simulation="ivlng" sim_args=["./fdac.vvp"]

* fdac's outputs
* Each leaves through a cell's output resistance; the bridges switch in 100 ps.
alogic_out [
+ d_therm62 d_therm61 d_therm60 d_therm59 d_therm58 d_therm57 d_therm56 d_therm55 d_therm54 d_therm53
+ d_therm52 d_therm51 d_therm50 d_therm49 d_therm48 d_therm47 d_therm46 d_therm45 d_therm44 d_therm43
+ d_therm42 d_therm41 d_therm40 d_therm39 d_therm38 d_therm37 d_therm36 d_therm35 d_therm34 d_therm33
+ d_therm32 d_therm31 d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23
+ d_therm22 d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3
+ d_therm2 d_therm1 d_therm0 d_bin3 d_bin2 d_bin1 d_bin0 d_fcw_ack d_dacsel
+ ] [
+ q_therm62 q_therm61 q_therm60 q_therm59 q_therm58 q_therm57 q_therm56 q_therm55 q_therm54 q_therm53
+ q_therm52 q_therm51 q_therm50 q_therm49 q_therm48 q_therm47 q_therm46 q_therm45 q_therm44 q_therm43
+ q_therm42 q_therm41 q_therm40 q_therm39 q_therm38 q_therm37 q_therm36 q_therm35 q_therm34 q_therm33
+ q_therm32 q_therm31 q_therm30 q_therm29 q_therm28 q_therm27 q_therm26 q_therm25 q_therm24 q_therm23
+ q_therm22 q_therm21 q_therm20 q_therm19 q_therm18 q_therm17 q_therm16 q_therm15 q_therm14 q_therm13
+ q_therm12 q_therm11 q_therm10 q_therm9 q_therm8 q_therm7 q_therm6 q_therm5 q_therm4 q_therm3
+ q_therm2 q_therm1 q_therm0 q_bin3 q_bin2 q_bin1 q_bin0 q_fcw_ack q_dacsel
+ ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p input_load=1e-15
rdrive_therm62 q_therm62 therm62 2k
rdrive_therm61 q_therm61 therm61 2k
rdrive_therm60 q_therm60 therm60 2k
rdrive_therm59 q_therm59 therm59 2k
rdrive_therm58 q_therm58 therm58 2k
rdrive_therm57 q_therm57 therm57 2k
rdrive_therm56 q_therm56 therm56 2k
rdrive_therm55 q_therm55 therm55 2k
rdrive_therm54 q_therm54 therm54 2k
rdrive_therm53 q_therm53 therm53 2k
rdrive_therm52 q_therm52 therm52 2k
rdrive_therm51 q_therm51 therm51 2k
rdrive_therm50 q_therm50 therm50 2k
rdrive_therm49 q_therm49 therm49 2k
rdrive_therm48 q_therm48 therm48 2k
rdrive_therm47 q_therm47 therm47 2k
rdrive_therm46 q_therm46 therm46 2k
rdrive_therm45 q_therm45 therm45 2k
rdrive_therm44 q_therm44 therm44 2k
rdrive_therm43 q_therm43 therm43 2k
rdrive_therm42 q_therm42 therm42 2k
rdrive_therm41 q_therm41 therm41 2k
rdrive_therm40 q_therm40 therm40 2k
rdrive_therm39 q_therm39 therm39 2k
rdrive_therm38 q_therm38 therm38 2k
rdrive_therm37 q_therm37 therm37 2k
rdrive_therm36 q_therm36 therm36 2k
rdrive_therm35 q_therm35 therm35 2k
rdrive_therm34 q_therm34 therm34 2k
rdrive_therm33 q_therm33 therm33 2k
rdrive_therm32 q_therm32 therm32 2k
rdrive_therm31 q_therm31 therm31 2k
rdrive_therm30 q_therm30 therm30 2k
rdrive_therm29 q_therm29 therm29 2k
rdrive_therm28 q_therm28 therm28 2k
rdrive_therm27 q_therm27 therm27 2k
rdrive_therm26 q_therm26 therm26 2k
rdrive_therm25 q_therm25 therm25 2k
rdrive_therm24 q_therm24 therm24 2k
rdrive_therm23 q_therm23 therm23 2k
rdrive_therm22 q_therm22 therm22 2k
rdrive_therm21 q_therm21 therm21 2k
rdrive_therm20 q_therm20 therm20 2k
rdrive_therm19 q_therm19 therm19 2k
rdrive_therm18 q_therm18 therm18 2k
rdrive_therm17 q_therm17 therm17 2k
rdrive_therm16 q_therm16 therm16 2k
rdrive_therm15 q_therm15 therm15 2k
rdrive_therm14 q_therm14 therm14 2k
rdrive_therm13 q_therm13 therm13 2k
rdrive_therm12 q_therm12 therm12 2k
rdrive_therm11 q_therm11 therm11 2k
rdrive_therm10 q_therm10 therm10 2k
rdrive_therm9 q_therm9 therm9 2k
rdrive_therm8 q_therm8 therm8 2k
rdrive_therm7 q_therm7 therm7 2k
rdrive_therm6 q_therm6 therm6 2k
rdrive_therm5 q_therm5 therm5 2k
rdrive_therm4 q_therm4 therm4 2k
rdrive_therm3 q_therm3 therm3 2k
rdrive_therm2 q_therm2 therm2 2k
rdrive_therm1 q_therm1 therm1 2k
rdrive_therm0 q_therm0 therm0 2k
rdrive_bin3 q_bin3 bin3 2k
rdrive_bin2 q_bin2 bin2 2k
rdrive_bin1 q_bin1 bin1 2k
rdrive_bin0 q_bin0 bin0 2k
rdrive_fcw_ack q_fcw_ack fcw_ack 2k
rdrive_dacsel q_dacsel dacsel 2k
cack fcw_ack 0 2f
