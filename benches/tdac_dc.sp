* tuning DAC DC linearity
* vtoi in DAC mode with tdacref and tdac, X held at VREF as in vtoi_dc. One operating point at
* code 1023 gives every unit's current at its steering switch; the post sums them into all
* 1024 codes for DNL and INL. Codes 1 and 512 check vtoi's I1 against the sum. The latches
* are held transparent (CLKD low), so their data sources set the code.

* supply, enable and DAC mode
vdd VDD 0 {vdd}
* separate supplies give each DAC block's own current
vddref VDDREF 0 {vdd}
vdddac VDDDAC 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 100
vsel SELS 0 {vdd}
rsel SELS TUNESEL 100
vclk CLKS 0 0
rclk CLKS CLKD 1k

* bias lines
inb VDD NBIAS 5u
XMNB NBIAS NBIAS 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb PBIAS 0 5u
XMPB PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference through the bias block's 10 kohm filter resistance
vref VREFS 0 0.4
rref VREFS VREFF 10k
cref VREFF 0 12p

* tuning input, which adds nothing in DAC mode
vt VTS 0 0.86
rt VTS VTUNE 1k

* loads: the CSA holds X and OUT, the guard timer node sits mid-range
vx X 0 0.4
vout OUT 0 1.0
vguard G 0 0.6

* data sources: lower half of the thermometer, upper half, BIN1 to BIN3, BIN0, dither
vlower LOWERS 0 {vdd}
vupper UPPERS 0 {vdd}
vbinary BINARYS 0 {vdd}
vbit BITS 0 {vdd}
vdither DITHERS 0 0
rtherm0 LOWERS THERM0 1k
rtherm1 LOWERS THERM1 1k
rtherm2 LOWERS THERM2 1k
rtherm3 LOWERS THERM3 1k
rtherm4 LOWERS THERM4 1k
rtherm5 LOWERS THERM5 1k
rtherm6 LOWERS THERM6 1k
rtherm7 LOWERS THERM7 1k
rtherm8 LOWERS THERM8 1k
rtherm9 LOWERS THERM9 1k
rtherm10 LOWERS THERM10 1k
rtherm11 LOWERS THERM11 1k
rtherm12 LOWERS THERM12 1k
rtherm13 LOWERS THERM13 1k
rtherm14 LOWERS THERM14 1k
rtherm15 LOWERS THERM15 1k
rtherm16 LOWERS THERM16 1k
rtherm17 LOWERS THERM17 1k
rtherm18 LOWERS THERM18 1k
rtherm19 LOWERS THERM19 1k
rtherm20 LOWERS THERM20 1k
rtherm21 LOWERS THERM21 1k
rtherm22 LOWERS THERM22 1k
rtherm23 LOWERS THERM23 1k
rtherm24 LOWERS THERM24 1k
rtherm25 LOWERS THERM25 1k
rtherm26 LOWERS THERM26 1k
rtherm27 LOWERS THERM27 1k
rtherm28 LOWERS THERM28 1k
rtherm29 LOWERS THERM29 1k
rtherm30 LOWERS THERM30 1k
rtherm31 LOWERS THERM31 1k
rtherm32 UPPERS THERM32 1k
rtherm33 UPPERS THERM33 1k
rtherm34 UPPERS THERM34 1k
rtherm35 UPPERS THERM35 1k
rtherm36 UPPERS THERM36 1k
rtherm37 UPPERS THERM37 1k
rtherm38 UPPERS THERM38 1k
rtherm39 UPPERS THERM39 1k
rtherm40 UPPERS THERM40 1k
rtherm41 UPPERS THERM41 1k
rtherm42 UPPERS THERM42 1k
rtherm43 UPPERS THERM43 1k
rtherm44 UPPERS THERM44 1k
rtherm45 UPPERS THERM45 1k
rtherm46 UPPERS THERM46 1k
rtherm47 UPPERS THERM47 1k
rtherm48 UPPERS THERM48 1k
rtherm49 UPPERS THERM49 1k
rtherm50 UPPERS THERM50 1k
rtherm51 UPPERS THERM51 1k
rtherm52 UPPERS THERM52 1k
rtherm53 UPPERS THERM53 1k
rtherm54 UPPERS THERM54 1k
rtherm55 UPPERS THERM55 1k
rtherm56 UPPERS THERM56 1k
rtherm57 UPPERS THERM57 1k
rtherm58 UPPERS THERM58 1k
rtherm59 UPPERS THERM59 1k
rtherm60 UPPERS THERM60 1k
rtherm61 UPPERS THERM61 1k
rtherm62 UPPERS THERM62 1k
rbin0 BITS BIN0 1k
rbin1 BINARYS BIN1 1k
rbin2 BINARYS BIN2 1k
rbin3 BINARYS BIN3 1k
rdither0 DITHERS DITHER0 1k
rdither1 DITHERS DITHER1 1k
rdither2 DITHERS DITHER2 1k

xvtoi VDD 0 EN TUNESEL VTUNE VR VR NBIAS PBIAS X OUT G MIRIN vtoi
xref VDDREF 0 TUNESEL VREFF PBIAS VGN VCN tdacref
xdac VDDDAC 0 TUNESEL CLKD THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 BIN0 BIN1 BIN2 BIN3 DITHER0 DITHER1 DITHER2 VGN VCN MIRIN tdac

.control
set num_threads=1
set sink = msky130_fd_pr__nfet_01v8[id]

* code 1023
op
let i1_1023_ua = i(vx)*1e6
* packet 2 C2 VREF at tt with the core's strays
let packet_c = 1.65e-12
let fs_mhz = i(vx)/packet_c/1e6
let lsb_khz = fs_mhz*1e3/1023
let mirin_fs_v = v(MIRIN)
let dump_fs_v = v(xdac.dump)
let vgn_v = v(VGN)
let vcn_v = v(VCN)
let rtop_v = v(xref.rtop)
let supply_ua = -i(vdd)*1e6
let p_tdacref_uw = -i(vddref)*v(VDD)*1e6
let p_tdac_uw = -i(vdddac)*v(VDD)*1e6
let supply_v = v(VDD)
set supply = "$&supply_v"

* every unit's current, read at its steering switch
* The switch carries what reaches the mirror input, so a unit wired to the wrong bit counts
* under the bit that it really serves.
let therm = vector(63)
let binary = 0*vector(4)
let dither = vector(3)
let k = 0
repeat 63
  set index = "$&k"
  let therm[k] = @m.xdac.xmtherm{$index}_steer.{$sink}
  let value = therm[k]*1e9
  echo "i_therm{$index}_na = $&value"
  let k = k + 1
end
let k = 0
repeat 4
  set index = "$&k"
  let binary[k] = @m.xdac.xmbin{$index}_steer.{$sink}
  let value = binary[k]*1e9
  echo "i_bin{$index}_na = $&value"
  let k = k + 1
end
let k = 0
repeat 3
  set index = "$&k"
  let dither[k] = @m.xdac.xmdither{$index}_sink0.{$sink}
  let value = dither[k]*1e9
  echo "i_dither{$index}_na = $&value"
  let k = k + 1
end
print therm > tdac_therm.txt
print binary > tdac_binary.txt
print dither > tdac_dither.txt
let i_units_1023_ua = (mean(therm)*length(therm) + mean(binary)*length(binary))*1e6
* the DAC's own pin plus what it steers into the mirror input
let p_dac_total_uw = p_tdac_uw + i_units_1023_ua*v(VDD)

* headroom of an MSB unit at full scale, over its sink and cascode
let sink_margin_mv = (v(xdac.therm0_s) - @m.xdac.xmtherm0_sinka.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let cascode_margin_mv = (v(xdac.therm0_c) - v(xdac.therm0_s) - @m.xdac.xmtherm0_cascode.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let steer_drop_mv = (v(MIRIN) - v(xdac.therm0_c))*1e3
let headroom_mv = (sink_margin_mv lt cascode_margin_mv)*sink_margin_mv + (sink_margin_mv ge cascode_margin_mv)*cascode_margin_mv
print fs_mhz lsb_khz i1_1023_ua i_units_1023_ua mirin_fs_v dump_fs_v vgn_v vcn_v rtop_v supply_ua
print p_tdacref_uw p_tdac_uw p_dac_total_uw
let binary_sink_margin_mv = (v(xdac.binary_s) - @m.xdac.xmbinary_sinka.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print sink_margin_mv cascode_margin_mv steer_drop_mv headroom_mv binary_sink_margin_mv

* code 1
alter vlower dc=0
alter vupper dc=0
alter vbinary dc=0
op
let i1_1_na = i(vx)*1e9
print i1_1_na

* code 512
alter vlower dc = $supply
alter vbit dc=0
op
let i1_512_ua = i(vx)*1e6
let p_tdac_512_uw = -i(vdddac)*v(VDD)*1e6
print i1_512_ua p_tdac_512_uw
.endc
.end
