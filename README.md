# hingeramp

hingeramp is a switched-capacitor relaxation oscillator for SKY130 at 1.8 V. It gives a clock of 1 to 12 MHz, tuned linearly by the voltage VTUNE at about 14 MHz/V, for the audio PLL of a codec chip. It uses the charge-packet technique. A tuning current I1 flows into the virtual ground X of a charge-sensing amplifier, whose output OUT ramps down. When OUT reaches VL, the phase logic reverses C2 between X and VSS. Because X is held at VREF, each reversal takes exactly 2·C2·VREF out of X, so the frequency is

    f = I1 / (2·C2·VREF)

and the loop comparator's delay and noise drop out. A gated current I2, timed by a capacitor that tracks C2, lifts OUT back during the active phase. The clock edge is taken where the falling ramp crosses VM, by an output comparator outside the loop.

```
 VTUNE ─►[vtoi]─ I1 ─► X ──┬──[C1 4 pF]── OUT ──►[loopcmp]── CMP ─►[phases]── switches, ACT
                           │                │  └──►[outbuf]── CLK ─► inverter chain
 VREF ─►[bias: RC]─ VREFF ─►(+) core amplifier (−)◄─ X   CL 2 pF on OUT
           [core: amplifier, C1, CL, C2 2 pF reversed X↔VSS by four switches]   [lift: I2 into OUT during ACT, Tact timer]
 IBIAS, ICMP, EN ─►[bias: mirrors, VL/VM ladder, enable]
```

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas and estimated wire loads, except the core, which is drawn and simulated from its extracted layout. There is no ideal source, switch or amplifier inside or between the blocks.

## Ports

| Pin | Direction | Range |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VTUNE | in | 0 to 1.25 V, at least 1 MΩ, tuning bandwidth 25 to 50 kHz |
| VREF | in | 0.4 V reference |
| IBIAS | in | 5 µA into an NMOS diode |
| ICMP | in | 4 µA, loop comparator bias |
| EN | in | 1.8 V logic; low stops the oscillator, holds CLK low and parks the switches |
| CLK | out | full-swing clock |

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file (bias, vtoi, core, lift, loopcmp, phases, outbuf) and the top hingeramp |
| benches/ | ngspice decks, one per figure group, and fixture.sp with the sources and the CLK load |
| hingeramp/ | Python measurements (frequency from an edge train, line deviation, tuning gain), post scripts, design-review runner, plot |
| layout/ | Magic script of the drawn core, its extraction configuration and the layout plot |
| signoff/ | sign-off configurations of the oscillator (hingeramp.toml) and the drawn core (core.toml), the specification's locked rows and the pending list |
| records/ | configurations of the long runs outside CI (`make settle`, `make crossings`) |
| tests/ | pytest tests of the measurements, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, crossings, CPU times |

## Running

You need ngspice 45, Magic 8.3, GNU make, Python 3 with venv, the sky130A kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off and is required. The layout plot alone also needs `$PYTHON_EXE` with the klayout module. The Makefile sets up a Python environment in `.venv` from requirements.txt.

Run the oscillator at typical, at the 6 MHz setting:

    make sim

It draws and extracts the core first (`make extract`), then prints the frequency and the start-up time and writes build/osc6_tt.png with OUT and CLK.

Run the tests and the sign-off:

    make check

This runs the pytest tests, the design-review runs (`make review`) and `signoff run` on every configuration in signoff/. CI (`.ci/run`) calls `make check`. Only a last line of SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending the run ends SIGNOFF OPEN, and CI prints that list.

Two longer records run outside CI. `make settle` runs the oscillator for 24 µs after EN at tt, ss and ff and prints the frequency 1.5 to 3.5 µs after EN and over the last 4 µs. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (doc/crossings.rst).

## Results

Every figure below was made by the `signoff run` of one `make check` on the final circuits; the Bench column names the run of that sign-off that made it. The oscillator's rows are simulated with the drawn core extracted from its layout (Magic's netlist less the MIM overlap that its deck counts twice, see The drawn core) and every other block from its schematic. The corner columns are the specification's tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, resistors and capacitors high) and ff (1.98 V, 125 °C, resistors and capacitors low); span and supply also run at the temperatures named.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt: frequency at the 6 MHz setting | 5.7 to 6.3 MHz | 5.882 MHz | | | osc6 | met |
| function: the same at every corner | 4 to 9 MHz | 5.882 MHz | 4.797 MHz | 7.261 MHz | osc6 | met |
| startup: first CLK edge after EN, 6 MHz setting | at most 2 µs | 0.63 µs | 0.74 µs | 0.52 µs | osc6 | met |
| span_top: frequency at VTUNE = 1.25 V, lower of −40 and 125 °C | at least 12 MHz | 16.02 MHz | 12.71 MHz | 21.16 MHz | span | met |
| span_low: frequency at VTUNE = 0.04 V, higher of −40 and 125 °C | at most 1 MHz | 0.610 MHz | 0.482 MHz | 0.802 MHz | span | met |
| linearity: deviation from the best-fit line, 2 to 12 MHz | at most 0.3 MHz | 0.0036 MHz | 0.0441 MHz | 0.0013 MHz | linearity | met |
| supply: movement at 6 MHz over 1.62 to 1.98 V, worst of −40, 27 and 125 °C | at most 1.5 % | 0.11 % | 0.45 % | 0.11 % | supply | met |
| cmp_bias: movement at 12 MHz with ICMP halved | at most 0.5 % | 0.0007 % | 0.0007 % | 0.0007 % | cmpbias | met |
| cmp_bias_mismatch: the same, worst of 10 samples | at most 0.5 % | 0.036 % | | | cmpbias | met |
| csa_pm: amplifier loop phase margin | at least 55° | 86.1° | 91.6° | 79.7° | csa_loop | met |
| vi_pm: V-to-I loop phase margin, worst VTUNE | at least 55° | 73.9° | 75.3° | 73.1° | vi_loop | met |
| power at the 12 MHz setting | at most 0.75 mW | 0.565 mW | | | power | met |
| phase_noise (stretch): L(100 kHz) at 12 MHz, .noise estimate | at most −103 dBc/Hz | −92.2 dBc/Hz | −92.7 dBc/Hz | −91.3 dBc/Hz | noise | missed, gates nothing |
| start_from_low (own): VTUNE = 1.25 V, OUT started at VSS, −40 °C | at least 12 MHz | | | 23.1 MHz | startlow | met |
| one_toggle (own): reversals per event, CMP released 40 ns late | exactly 1 | 1 | 1 | 1 | review_phases | met |
| glitch_immunity (own): reversals from 1 to 3 ns CMP glitches | 0 | 0 | 0 | 0 | review_phases | met |
| drift (own): second half of the osc6 window against the first | −0.2 to 0.2 % | −0.138 % | −0.098 % | −0.186 % | osc6 | met |
| odd_even (own): odd against even periods, extracted core | −0.1 to 0.1 % | 0.012 % | 0.005 % | 0.022 % | osc6 | met |
| law_spread (own): σ/mean of f at 12 MHz, 10 samples | at most 0.015 | 0.0147 | | | cmpbias | met |
| span_top_mismatch (own): VTUNE = 1.25 V, 125 °C, least of 10 samples | at least 12 MHz | | 12.47 MHz | | spantop | met |
| tap_kick (own): vtoi tap move after EN, vtoi alone | at most 0.3 mV | 1.05 mV | 0.90 mV | 1.21 mV | vtoi_enable | missed, in signoff/pending |
| disabled_current (own): supply current with EN low | at most 1 µA | 0.004 µA | 0.002 µA | 0.80 µA | disabled | met |
| core_pm (signoff/core.toml): amplifier loop phase margin, drawn core alone | at least 55° | 86.1° | 91.6° | 79.7° | core_loop | met |
| model_agreement, model_gain, tmc_* | | | | | not built yet | in signoff/pending |

tap_kick, drift, law_spread and the ladder figures come from blocks that stay schematic; vtoi_enable runs vtoi alone. law_spread keeps little margin: the same ten seeds read 0.0131 to 0.0148 on the netlists of this build, because a netlist with other devices draws its samples in another order. Every simulation runs with `rshunt=1e12` (design notes, "Operating point lost in one mismatch sample"). The design-review runs of the same `make check` (`make review`) meet all their budgets: on the extracted core the X error at a reversal is 0.29 mV at tt, 0.14 mV at ss and 0.64 mV at ff against 2 mV, and the amplifier's DC gain with its real load on OUT is 52.1 dB or more at every corner. Three planted faults each fail their check in the sign-off's fault check: a C2 short of one unit (function_tt), a phase logic that re-arms without waiting for CMP low (one_toggle), and rows drawn too close to their taps (drc of signoff/core.toml). `signoff run signoff/core.toml` ends SIGNOFF PASS. The whole CI run (`.ci/run` on a clean clone with an empty HOME) took 16 minutes on 8 cores.

The model, the test-mode controller and its flow are not built yet. Their rows, and every other part not built yet, are listed in signoff/pending.

## The drawn core

layout/core.tcl draws the core in Magic from the kit's device generators and writes build/layout/core.gds (`make layout`). It measures 148.3 µm by 221.4 µm (32,833 µm²). C1, CL and C2 share one 4 × 4 common-centroid array of 0.5 pF MIM units inside a ring of dummies; C2's two plate orientations sit on the two diagonals of the array's centre. The amplifier's input pair is split into four quarters, cross-coupled over two rows, and its matched pairs are split in halves placed ABBA. A vertical bus of metal3 tracks, one per net, joins the rows and the array, and each port is labelled on its track.

![core layout](doc/core_layout.png)

| Check (signoff/core.toml) | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no error |
| LVS, Magic and netgen | match |
| core_pm, drawn core alone, at tt, ss and ff | 86.1°, 91.6°, 79.9° (at least 55°) |
| Extracted C2 plates beside C2 itself (A, B) | 61.62 fF, 61.75 fF |
| Extracted X error at a reversal, 12 MHz setting (review_core) | 0.29, 0.14, 0.64 mV (at most 2 mV) |

`make extract` runs `signoff extract` and then hingeramp/extracted.py, which takes 22.34 fF per MIM unit off the coupling between the unit's two plate nets. Magic's sky130A deck counts the metal4-over-metal3 overlap under each top plate, although the capm plate between them shields it and the kit's MIM model already holds it; with Magic's netlist as it is, the frequency reads about 4 % low (osc6 at tt, `signoff sim` on the final layout: 5.64 MHz against 5.88 MHz). Both configurations simulate the corrected netlist through their `extracted` key, and signoff checks that it matches the schematic. `make layout-plot` redraws doc/core_layout.png with the klayout module of `$PYTHON_EXE`.
