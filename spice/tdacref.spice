* hingeramp tuning DAC reference
.subckt tdacref VDD VSS EN DACSEL VREFF PBIAS NBIAS VGN VCN
* On while EN and DACSEL are both high. A copy of the vtoi OTA forces VREFF across R_D, so the
* unit current is VREFF/R_D and VREF cancels from the DAC law. Four MSB-unit replicas on that
* current set the sinks' gate line VGN, and a cascode replica over R_C sets VCN.
* VGN carries about 50 pF of sink gates on the replicas' 3.6 uA, so the DAC takes several us
* to come up after EN (signoff/pending, dac_ref_start).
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
.ends tdacref
