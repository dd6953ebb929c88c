tdac_dc tuning DAC DC linearity
* vtoi in DAC mode with tdacref and tdac, X held at VREF as in vtoi_dc. One operating point at
* code 1023 gives every unit's current at its steering switch; the post sums them into all
* 1024 codes for DNL and INL. An operating point at each of codes 1, 25, 31, 32, 512 and 1023
* and at the code below each reads the DAC's output current directly, for DNL and INL there
* against the unit sums. The data lines stand for fdac's output flops.

* supply, enable and DAC mode
vdd VDD 0 {vdd}
* separate supplies give each DAC block's own current
vddref VDDREF 0 {vdd}
vdddac VDDDAC 0 {vdd}
ven ENS 0 {vdd}
ren ENS EN 100
vsel SELS 0 {vdd}
rsel SELS TUNESEL 100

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

* data lines, one source each so that any code can be set
vtherm0 THERM0 0 0
vtherm1 THERM1 0 0
vtherm2 THERM2 0 0
vtherm3 THERM3 0 0
vtherm4 THERM4 0 0
vtherm5 THERM5 0 0
vtherm6 THERM6 0 0
vtherm7 THERM7 0 0
vtherm8 THERM8 0 0
vtherm9 THERM9 0 0
vtherm10 THERM10 0 0
vtherm11 THERM11 0 0
vtherm12 THERM12 0 0
vtherm13 THERM13 0 0
vtherm14 THERM14 0 0
vtherm15 THERM15 0 0
vtherm16 THERM16 0 0
vtherm17 THERM17 0 0
vtherm18 THERM18 0 0
vtherm19 THERM19 0 0
vtherm20 THERM20 0 0
vtherm21 THERM21 0 0
vtherm22 THERM22 0 0
vtherm23 THERM23 0 0
vtherm24 THERM24 0 0
vtherm25 THERM25 0 0
vtherm26 THERM26 0 0
vtherm27 THERM27 0 0
vtherm28 THERM28 0 0
vtherm29 THERM29 0 0
vtherm30 THERM30 0 0
vtherm31 THERM31 0 0
vtherm32 THERM32 0 0
vtherm33 THERM33 0 0
vtherm34 THERM34 0 0
vtherm35 THERM35 0 0
vtherm36 THERM36 0 0
vtherm37 THERM37 0 0
vtherm38 THERM38 0 0
vtherm39 THERM39 0 0
vtherm40 THERM40 0 0
vtherm41 THERM41 0 0
vtherm42 THERM42 0 0
vtherm43 THERM43 0 0
vtherm44 THERM44 0 0
vtherm45 THERM45 0 0
vtherm46 THERM46 0 0
vtherm47 THERM47 0 0
vtherm48 THERM48 0 0
vtherm49 THERM49 0 0
vtherm50 THERM50 0 0
vtherm51 THERM51 0 0
vtherm52 THERM52 0 0
vtherm53 THERM53 0 0
vtherm54 THERM54 0 0
vtherm55 THERM55 0 0
vtherm56 THERM56 0 0
vtherm57 THERM57 0 0
vtherm58 THERM58 0 0
vtherm59 THERM59 0 0
vtherm60 THERM60 0 0
vtherm61 THERM61 0 0
vtherm62 THERM62 0 0
vbin0 BIN0 0 0
vbin1 BIN1 0 0
vbin2 BIN2 0 0
vbin3 BIN3 0 0

* the DAC's output current enters the mirror input through vidac
vidac MIRIN IDAC 0
xvtoi VDD 0 EN TUNESEL VTUNE VR VR NBIAS PBIAS X OUT G MIRIN vtoi
xref VDDREF 0 EN TUNESEL VREFF PBIAS NBIAS VGN VCN tdacref
xdac VDDDAC 0 THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 THERM31 THERM32 THERM33 THERM34 THERM35 THERM36 THERM37 THERM38 THERM39 THERM40 THERM41 THERM42 THERM43 THERM44 THERM45 THERM46 THERM47 THERM48 THERM49 THERM50 THERM51 THERM52 THERM53 THERM54 THERM55 THERM56 THERM57 THERM58 THERM59 THERM60 THERM61 THERM62 BIN0 BIN1 BIN2 BIN3 VGN VCN IDAC tdac

.control
set num_threads=1
set sink = msky130_fd_pr__nfet_01v8[id]
op
let supply_v = v(VDD)
set supply = "$&supply_v"

* codes read directly, each with the code below it
* Each op opens a new plot, so results are carried as variables and written out line by line.
echo "* code and output current in A" > tdac_direct.txt
foreach code 0 1 24 25 30 31 32 511 512 1022 1023
  let thermometer = floor($code/16)
  let k = 0
  repeat 63
    set index = "$&k"
    let high = (k lt thermometer)*$supply
    alter vtherm{$index} dc = $&high
    let k = k + 1
  end
  let b = 0
  repeat 4
    set index = "$&b"
    let high = (floor($code/2^b) - 2*floor($code/2^(b+1)))*$supply
    alter vbin{$index} dc = $&high
    let b = b + 1
  end
  op
  let output = i(vidac)
  echo "$code $&output" >> tdac_direct.txt
  if $code eq 1
    let i1_1_na = i(vx)*1e9
    let idac_1_na = i(vidac)*1e9
    let dump_1_v = v(xdac.dump)
    print i1_1_na idac_1_na dump_1_v
  end
  if $code eq 512
    let i1_512_ua = i(vx)*1e6
    print i1_512_ua
  end
end

* code 1023, the last one set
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
let i_tdacref_ua = -i(vddref)*1e6
let i_tdac_ua = -i(vdddac)*1e6
let p_tdacref_uw = i_tdacref_ua*v(VDD)
let p_tdac_uw = i_tdac_ua*v(VDD)

* every unit's current, read at its steering switch
* The switch carries what reaches the mirror input, so a unit wired to the wrong bit counts
* under the bit that it really serves.
let therm = vector(63)
let binary = 0*vector(4)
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
print therm > tdac_therm.txt
print binary > tdac_binary.txt
let i_units_1023_ua = (mean(therm)*length(therm) + mean(binary)*length(binary))*1e6
* the DAC's own pin plus what it steers into the mirror input
let p_dac_total_uw = p_tdacref_uw + p_tdac_uw + i_units_1023_ua*v(VDD)

* headroom of an MSB unit at full scale, over its sink and cascode
let sink_margin_mv = (v(xdac.therm0_s) - @m.xdac.xmtherm0_sink.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let cascode_margin_mv = (v(xdac.therm0_c) - v(xdac.therm0_s) - @m.xdac.xmtherm0_cascode.msky130_fd_pr__nfet_01v8[vdsat])*1e3
let steer_drop_mv = (v(MIRIN) - v(xdac.therm0_c))*1e3
let headroom_mv = (sink_margin_mv lt cascode_margin_mv)*sink_margin_mv + (sink_margin_mv ge cascode_margin_mv)*cascode_margin_mv
let binary_sink_margin_mv = (v(xdac.binary_s) - @m.xdac.xmbinary_sink.msky130_fd_pr__nfet_01v8[vdsat])*1e3
print fs_mhz lsb_khz i1_1023_ua i_units_1023_ua mirin_fs_v dump_fs_v vgn_v vcn_v rtop_v supply_ua
print i_tdacref_ua i_tdac_ua p_tdacref_uw p_tdac_uw p_dac_total_uw
print sink_margin_mv cascode_margin_mv steer_drop_mv headroom_mv binary_sink_margin_mv
.endc
.end
