* hingeramp tuning DAC reference
.subckt tdacref VDD VSS EN DACSEL VREFF PBIAS NBIAS VGN VCN
* On while EN and DACSEL are both high. A copy of the vtoi OTA forces VREFF across R_D, so the
* unit current is VREFF/R_D and VREF cancels from the DAC law. Four MSB-unit replicas on that
* current set the sinks' gate line VGN, and a cascode replica over R_C sets VCN.
* VGN carries about 40 pF of sink gates and the replicas carry 3.6 uA, so on their own the
* gate lines took 7 us to settle after EN. A start path boosts the mirror and then the
* replicas for about 1 us after EN (signoff/pending, dac_ref_start).
* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.

* enable: ON = EN and DACSEL
XMNP1 OFF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, logic only
XMNP2 OFF DACSEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMNN1 OFF EN NANDM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMNN2 NANDM DACSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMEP ON OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic only
XMEN ON OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* OTA tail
XMT OTAT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA copy of PBIAS: half of vtoi's, for power
XMTS OTAS OFF OTAT VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail switch, about 5 mV at 5 uA

* OTA input pair, bulk at VDD
XMIP OTAM VREFF OTAS VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ as vtoi: weak inversion keeps VSG low
XMIN GATE RTOP OTAS VDD sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XMIP

* OTA load mirror
XMLD OTAM OTAM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as vtoi: large for a low offset
XMLO GATE OTAM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMLD

* loop compensation
XCC GATE VSS sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF dominant pole; slews to the pass device's gate in 0.1 us on 5 uA

* pass device and R_D
XMPASS PDIODE GATE RTOP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low VT keeps its gate under the OTA swing at ss; carries 3.6 uA
XRD1 RTOP RD1 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ four strips of 27.5 kohm, R_D = 110 kohm: 3.6 uA, four MSB units; 112 kohm left one mismatch sample's full scale under 16.5 MHz
XRD2 RD1 RD2 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_D strip
XRD3 RD2 RD3 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_D strip
XRD4 RD3 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_D strip

* PMOS mirror, unit w=8 l=2 carries one MSB unit
* At w=2 l=4 the diode took 1.29 V at ss and -40 C and left the pass device no VDS.
XMPD1 PDIODE PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion keeps the diode under 1 V at ss; four units take the R_D current
XMPD2 PDIODE PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMPD3 PDIODE PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMPD4 PDIODE PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMPR1 VGN PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units feed the reference diode
XMPR2 VGN PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMPR3 VGN PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMPR4 VGN PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror unit
XMPC VCN PDIODE VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit feeds the cascode bias

* reference diode: four MSB units, gate taken above the cascodes
* Taking VGN at the cascode drain gives the replica sinks the VDS of the DAC's sinks.
XMRS1 RS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ MSB sink: four make four units
XMRS2 RS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica sink
XMRS3 RS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica sink
XMRS4 RS VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica sink
XMRC1 VGN VCN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MSB cascode: four for four units
XMRC2 VGN VCN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica cascode
XMRC3 VGN VCN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica cascode
XMRC4 VGN VCN RS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica cascode

* cascode bias
* VCN is a cascode replica's VGS over R_C, which carries a quarter of the R_D current, so the
* sinks' VDS is VREFF times R_C/(4 R_D), 0.3 V, at every corner.
XMCB VCN VCN CBS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MSB cascode replica at one unit
XRC1 CBS RC1 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ twelve strips, R_C = 3 R_D: 0.3 V across the sinks, which 0.23 V left at the edge of saturation
XRC2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC3 RC2 RC3 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC4 RC3 RC4 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC5 RC4 RC5 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC6 RC5 RC6 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC7 RC6 RC7 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC8 RC7 RC8 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC9 RC8 RC9 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC10 RC9 RC10 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC11 RC10 RC11 VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip
XRC12 RC11 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ R_C strip

* start timers
* Three ramps, each a PBIAS copy into a MIM, are emptied while off. Their long inverters
* end phase 1 (boosted mirror), phase 2 (boost replicas on VGN and VCN) and the boost
* feeds. Times scale as C/I_PBIAS, so the charge phase 1 delivers does not follow IBIAS.
XMR1C RAMP1 PBIAS R1S VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA PBIAS copy charges the ramp
XMR1S R1S OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stops the copy while off
XCR1 RAMP1 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.24 pF: phase 1 ends 0.12 to 0.17 us after EN, about where VGN reaches its level
XMR1R RAMP1 OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the ramp while off
XMR1P A1 RAMP1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter limits crossing current on the ramp
XMR1N A1 RAMP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter
XMR2C RAMP2 PBIAS R2S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow PBIAS copy, about 0.75 uA, keeps the long ramps' MIMs small
XMR2S R2S OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stops the copy while off
XCR2 RAMP2 VSS sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6 $ 1.75 pF: phase 2 ends 0.95 to 1.5 us after EN, once the DAC's current has pulled vtoi's mirror input down
XMR2R RAMP2 OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the ramp while off
XMR2P A2 RAMP2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter
XMR2N A2 RAMP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter
XMR3C RAMP3 PBIAS R3S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ PBIAS copy as ramp 2
XMR3S R3S OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stops the copy while off
XCR3 RAMP3 VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF: the boost feeds stop 0.1 to 0.2 us after phase 2
XMR3R RAMP3 OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the ramp while off
XMR3P A3 RAMP3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter
XMR3N A3 RAMP3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long inverter

* phases: Pk = ON and Ak
XMQ1PA P1B ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, logic only
XMQ1PB P1B A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMQ1NA P1B ON Q1M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMQ1NB Q1M A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMQ1P P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long PMOS: the inverter holds P low while off, where l=0.18 leaked 11 nA at ff, 125 C
XMQ1N P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
XMQ2PA P2B ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, logic only
XMQ2PB P2B A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMQ2NA P2B ON Q2M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMQ2NB Q2M A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMQ2P P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long PMOS: the inverter holds P low while off, where l=0.18 leaked 11 nA at ff, 125 C
XMQ2N P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only
XMQ3PA P3B ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND, logic only
XMQ3PB P3B A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NAND
XMQ3NA P3B ON Q3M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMQ3NB Q3M A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND
XMQ3P P3 P3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long PMOS: the inverter holds P low while off, where l=0.18 leaked 11 nA at ff, 125 C
XMQ3N P3 P3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic only

* phase 1: boosted mirror
* An NBIAS copy beside R_D's current pulls PDIODE down, so every mirror unit carries
* about 9 times its current and the 32 VGN feeds charge VGN and VGB on about 250 uA.
* The phase is timed to end near VGN's level, which it misses by -70 to +30 mV over the
* corners (short at ff, over at ss).
XMXP PDIODE P1 XPA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ phase 1 switch, a few mV at 30 uA
XMXI XPA NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 30 uA NBIAS copy beside R_D's 3.6 uA

* phase 2: boost replica
* 28 units of the replica, each an MSB sink and cascode on a mirror unit, sit on VGB, which
* joins VGN until phase 2 ends. At the replica's own current density they keep VGN's level
* and bring eight times the replica's gm: VGN settles on tau near 0.1 us, 0.2 us at ss and
* 125 C, where the sinks' gm is lowest. When the switch opens, VGB carries its own feed and
* stays at VGN's level, so I1 steps by at most 0.25 %. The boost feeds' gates PDB leave
* PDIODE at the same time; 0.13 to 0.2 us later PDB is pulled to VDD, which stops the
* feeds, and VGB is emptied. Cut in their drains while on PDIODE, the feeds' channel charge
* kicked PDIODE by 30 mV and VGN by 6 mV.
XMPB PDIODE P2 PDB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ joins the boost feeds' gates PDB to PDIODE; 0.5 kohm on their 5 pF
XMPH PDB P3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the boost feeds off after the start and while off
XMSW VGN P2 VGB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 0.1 kohm: at w=4 the 250 uA of phase 1 left VGB 0.1 V ahead of VGN; about 5 fC onto VGN
XMGB VGB P3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties VGB after the start and while off
XMBF1 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed: the mirror unit
XMBF2 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF3 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF4 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF5 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF6 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF7 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF8 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF9 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF10 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF11 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF12 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF13 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF14 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF15 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF16 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF17 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF18 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF19 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF20 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF21 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF22 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF23 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF24 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF25 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF26 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF27 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBF28 VGB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost feed
XMBS1 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink: the MSB sink
XMBS2 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS3 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS4 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS5 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS6 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS7 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS8 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS9 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS10 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS11 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS12 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS13 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS14 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS15 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS16 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS17 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS18 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS19 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS20 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS21 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS22 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS23 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS24 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS25 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS26 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS27 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBS28 RSB VGB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ boost sink
XMBC1 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode: the MSB cascode
XMBC2 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC3 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC4 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC5 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC6 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC7 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC8 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC9 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC10 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC11 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC12 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC13 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC14 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC15 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC16 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC17 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC18 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC19 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC20 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC21 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC22 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC23 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC24 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC25 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC26 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC27 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode
XMBC28 VGB VCB RSB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ boost cascode

* cascode bias boost
* VCN's diode sits over R_C, so on its own VCN settles on tau near 0.5 us, and the sinks'
* gate charge drags it by tens of mV while the DAC's current comes up. VGN's level moves
* with VCN. Until phase 2 ends, twelve cascode replicas on twelve mirror units over one
* R_C strip join it at VCB: at VCN's own density and IR drop they keep its level on a
* twelfth of its impedance. In phase 1 the boosted mirror lifts VCN to about 1.5 V, which
* only widens the sinks' VDS. VCB also biases the boost replica's cascodes, so their fall
* after the start does not reach VCN.
XMVN VCN P2 VCB VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ transmission gate joins VCB to VCN; low VT, since VCN near 1 V leaves a standard NMOS nearly off
XMVP VCN P2B VCB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ transmission gate: at 1.62 V both halves see little overdrive near 1 V
XRCB CBB VSS VSS sky130_fd_pr__res_high_po w=0.69 l=57.8 $ one R_C strip: R_C/12 for twelve units
XMCG VCB P3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties VCB after the start and while off
XMCF1 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed: the mirror unit
XMCF2 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF3 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF4 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF5 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF6 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF7 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF8 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF9 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF10 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF11 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCF12 VCB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode boost feed
XMCD1 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MSB cascode replica
XMCD2 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD3 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD4 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD5 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD6 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD7 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD8 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD9 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD10 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD11 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica
XMCD12 VCB VCB CBB VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode replica

* disable
XMOFF GATE OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls the pass gate to VSS
XMPU PDIODE ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the PMOS mirror off
XMGO VGN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the DAC's sinks off
XMCO VCN OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the cascodes off

* wire loads
Cw_off OFF VSS 2f
Cw_on ON VSS 2f
Cw_nandm NANDM VSS 1f
Cw_otat OTAT VSS 1f
Cw_otas OTAS VSS 2f
Cw_otam OTAM VSS 2f
Cw_gate GATE VSS 3f
Cw_rtop RTOP VSS 3f
Cw_pdiode PDIODE VSS 3f
Cw_rs RS VSS 3f
Cw_cbs CBS VSS 2f
Cw_vgn VGN VSS 20f
Cw_vcn VCN VSS 10f
Cw_ramp1 RAMP1 VSS 1f
Cw_ramp2 RAMP2 VSS 1f
Cw_ramp3 RAMP3 VSS 1f
Cw_vgb VGB VSS 20f
Cw_rsb RSB VSS 5f
Cw_xpa XPA VSS 1f
Cw_vcb VCB VSS 5f
Cw_cbb CBB VSS 2f
Cw_pdb PDB VSS 10f
.ends tdacref
