* hingeramp divide-by-two output
.subckt clkdiv VDD VSS EN DIV2 CLKR CLK
* Logic PMOS are l=0.18: off at l=0.15 they leak about 0.27 uA/um at ff and 125 C.
* Every latch is static: at the bottom of the span a period lasts 1.2 us, longer than a
* dynamic node holds at ff and 125 C.

* DIV2 input buffer
* DIV2 may come from any 1.62 to 1.98 V rail. DIVI, its copy on this VDD, is the only
* form of it that reaches a gate, as in the EN buffer of the bias block.
XMDIP DIVB DIV2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak: about 2 nA with DIV2 at 1.62 V on 1.98 V, threshold 0.6 to 0.76 V
XMDIN DIVB DIV2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong against XMDIP, sets the threshold
XMDOP DIVI DIVB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the first flop's input gate
XMDON DIVI DIVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the first flop's input gate

* clock inverse
XMCKP CKN CLKR VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four toggle gates and one phase gate, about 8 fF
XMCKN CKN CLKR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast fall opens the slave's PMOS soon after CLKR rises

* toggle master, open while CLKR is low
XMTMIN TMA CKN TQF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: a whole low phase to settle
XMTMIP TMA CLKR TQF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: a whole low phase to settle
XMTMOP TMO TMA VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ charges the slave node through the PMOS of its gate at the clock edge
XMTMON TMO TMA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ discharges the slave node at the clock edge
XMTMFP TMF TMO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMTMFN TMF TMO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMTMHN TMA CLKR TMF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while CLKR is high
XMTMHP TMA CKN TMF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while CLKR is high

* toggle clear, EN low or SEL low
* The toggle rests low while CLK follows CLKR, so it never switches beside the raw clock's
* edges on the output gate, and SEL releases it while CLKR is low.
XMCLP1 CLR EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND of EN and SEL, a whole low phase to settle
XMCLP2 CLR SEL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND of EN and SEL
XMCLN1 CLR EN cl_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND of EN and SEL
XMCLN2 cl_n SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND of EN and SEL

* toggle slave, open while CLKR is high
XMTSIN TSA CLKR TMO VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ on the divided clock's path
XMTSIP TSA CKN TMO VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide: TSA rises through it, since the NMOS passes a high level slowly
XMTQP1 tq_s CLR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR of TSA and CLR; the series pair matches the NMOS for equal edges
XMTQP2 TQ TSA tq_s VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, drives the select, the hold loop and the latch enable
XMTQN1 TQ TSA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR, drives the select, the hold loop and the latch enable
XMTQN2 TQ CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the toggle, off the clock path
XMTFP TQF TQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop and master input, a whole phase to settle
XMTFN TQF TQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop and master input
XMTSHN TSA CKN TQF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while CLKR is low
XMTSHP TSA CLKR TQF VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while CLKR is low

* synchroniser phases
* KM opens the masters while CLKR is high and KS the slaves while it is low. Each rises
* only once the other's gates are off, so no DIV2 change reaches S2 at a rising CLKR edge,
* where the select latch closes. EN low holds both open, so both flops pass DIV2.
XMKMP1 km_p CKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21, series pair twice the single devices
XMKMP2 KM KSD km_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21
XMKMP3 KM EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the masters open with EN low
XMKMN1 KM CKN km_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21
XMKMN2 KM KSD km_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21
XMKMN3 km_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries either input's current
XMKSP1 ks_p CLKR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21, series pair twice the single devices
XMKSP2 KS KMD ks_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ OAI21
XMKSP3 KS EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the slaves open with EN low
XMKSN1 KS CLKR ks_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21
XMKSN2 KS KMD ks_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ OAI21
XMKSN3 ks_n EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ carries either input's current
XMKMBP KMB KM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four latch gates and the interlock
XMKMBN KMB KM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four latch gates and the interlock
XMKMDP KMD KMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock delay, one gate load
XMKMDN KMD KMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock delay, one gate load
XMKSBP KSB KS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four latch gates and the interlock
XMKSBN KSB KS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four latch gates and the interlock
XMKSDP KSD KSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock delay, one gate load
XMKSDN KSD KSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ interlock delay, one gate load

* first synchroniser flop, on falling CLKR
XMF1MIN F1A KM DIVI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF1MIP F1A KMB DIVI VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF1BP F1B F1A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the slave gate
XMF1BN F1B F1A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the slave gate
XMF1FP F1F F1B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF1FN F1F F1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF1HN F1A KMB F1F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KM is low
XMF1HP F1A KM F1F VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KM is low
XMF1SIN F1C KS F1B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF1SIP F1C KSB F1B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF1QP S1 F1C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the next flop
XMF1QN S1 F1C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the next flop
XMF1RP F1R S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF1RN F1R S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF1SHN F1C KSB F1R VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KS is low
XMF1SHP F1C KS F1R VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KS is low

* second synchroniser flop, on falling CLKR
XMF2MIN F2A KM S1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF2MIP F2A KMB S1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF2BP F2B F2A VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the slave gate
XMF2BN F2B F2A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the slave gate
XMF2FP F2F F2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF2FN F2F F2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF2HN F2A KMB F2F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KM is low
XMF2HP F2A KM F2F VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KM is low
XMF2SIN F2C KS F2B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF2SIP F2C KSB F2B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, no timing path
XMF2QP S2 F2C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the select latch
XMF2QN S2 F2C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold loop and the select latch
XMF2RP F2R S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF2RN F2R S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold loop only
XMF2SHN F2C KSB F2R VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KS is low
XMF2SHP F2C KS F2R VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while KS is low

* select latch, open while CLKR and the toggle are both low
* Both clock inputs of the output gate are then low, so a change of the select
* never shows on CLK.
XMLEP1 le_p CLKR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR, series pair twice the NMOS
XMLEP2 LE TQ le_p VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR, series pair twice the NMOS
XMLEN1 LE CLKR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ closes the latch at the rising CLKR edge
XMLEN2 LE TQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, small load on the toggle
XMLBP LEB LE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate loads
XMLBN LEB LE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two gate loads
XMSIN SLA LE S2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole low phase to settle
XMSIP SLA LEB S2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, a whole low phase to settle
XMSBP SELB SLA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two select gates and an inverter
XMSBN SELB SLA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two select gates and an inverter
XMSEP SEL SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two select gates, the clear and the hold loop
XMSEN SEL SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two select gates, the clear and the hold loop
XMSHN SLA LEB SEL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while LE is low
XMSHP SLA LE SEL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold gate, closed while LE is low

* output select, AOI22 of CLKR with SELB and the toggle with SEL
* The select inputs sit next to the output in each NMOS stack, so the raw clock in the
* unused branch shares no charge with XN and leaves the divided edges alone.
XMXN1 XN SELB xn_a VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the output driver gate, about 6 fF
XMXN2 xn_a CLKR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair with XMXN1
XMXN3 XN SEL xn_b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, drives the output driver gate
XMXN4 xn_b TQ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair with XMXN3
XMXP1 xn_p CLKR VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow: CLK falls a little late, so no undivided pulse is shorter than CLKR's
XMXP2 xn_p SELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS twice the NMOS pair for equal edges
XMXP3 XN TQ xn_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS twice the NMOS pair for equal edges
XMXP4 XN SEL xn_p VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS twice the NMOS pair for equal edges

* clock driver
XMOP CLK XN VDD VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ inv_2, inv_4 input and wire, about 15 fF, in about 70 ps
XMON CLK XN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of XMOP for equal edges

* wire loads
CW1 CLKR VSS 3f
CW2 CKN VSS 3f
CW3 CLR VSS 1f
CW4 DIVB VSS 1f
CW5 DIVI VSS 1f
CW6 TMA VSS 1f
CW7 TMO VSS 1f
CW8 TMF VSS 1f
CW9 TSA VSS 1f
CW10 TQ VSS 3f
CW11 TQF VSS 1f
CW12 KM VSS 2f
CW13 KMB VSS 2f
CW14 KMD VSS 1f
CW15 KS VSS 2f
CW16 KSB VSS 2f
CW17 KSD VSS 1f
CW18 F1A VSS 1f
CW19 F1B VSS 1f
CW20 F1C VSS 1f
CW21 S1 VSS 1f
CW22 F2A VSS 1f
CW23 F2B VSS 1f
CW24 F2C VSS 1f
CW25 S2 VSS 1f
CW26 LE VSS 1f
CW27 LEB VSS 1f
CW28 SLA VSS 1f
CW29 SELB VSS 2f
CW30 SEL VSS 2f
CW31 XN VSS 2f
CW32 CLK VSS 3f
.ends clkdiv
