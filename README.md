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

Every block is a hand-written SPICE subcircuit on the kit's nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po, with junction areas and estimated wire loads. There is no ideal source, switch or amplifier inside or between the blocks.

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
| signoff/ | sign-off configuration, the specification's locked rows and the pending list |
| records/ | configurations of the long runs outside CI (`make settle`, `make crossings`) |
| tests/ | pytest tests of the measurements, and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design notes, crossings, CPU times |

## Running

You need ngspice 45, GNU make, Python 3 with venv, the sky130A kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off and is required. The Makefile sets up a Python environment in `.venv` from requirements.txt.

Run the oscillator at typical, at the 6 MHz setting:

    make sim

It prints the frequency and the start-up time and writes build/osc6_tt.png with OUT and CLK.

Run the tests and the sign-off:

    make check

This runs the pytest tests, the design-review runs (`make review`) and `signoff run` on every configuration in signoff/. CI (`.ci/run`) calls `make check`. Only a last line of SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending the run ends SIGNOFF OPEN, and CI prints that list.

Two longer records run outside CI. `make settle` runs the oscillator for 24 µs after EN at tt, ss and ff and prints the frequency 1.5 to 3.5 µs after EN and over the last 4 µs. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (doc/crossings.rst).

## Results

Every figure below is from the schematic (no layout is drawn yet), made by the `signoff run signoff/hingeramp.toml` of one `make check` on the final circuits; the Bench column names the run of that sign-off that made it. The corner columns are the specification's tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, resistors and capacitors high) and ff (1.98 V, 125 °C, resistors and capacitors low); span and supply also run at the temperatures named.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt: frequency at the 6 MHz setting | 5.7 to 6.3 MHz | 6.039 MHz | | | osc6 | met |
| function: the same at every corner | 4 to 9 MHz | 6.039 MHz | 4.912 MHz | 7.450 MHz | osc6 | met |
| startup: first CLK edge after EN, 6 MHz setting | at most 2 µs | 0.73 µs | 0.83 µs | 0.64 µs | osc6 | met |
| span_top: frequency at VTUNE = 1.25 V, lower of −40 and 125 °C | at least 12 MHz | 16.44 MHz | 13.01 MHz | 21.53 MHz | span | met |
| span_low: frequency at VTUNE = 0.04 V, higher of −40 and 125 °C | at most 1 MHz | 0.624 MHz | 0.493 MHz | 0.821 MHz | span | met |
| linearity: deviation from the best-fit line, 2 to 12 MHz | at most 0.3 MHz | 0.0034 MHz | 0.0060 MHz | 0.0006 MHz | linearity | met |
| supply: movement at 6 MHz over 1.62 to 1.98 V, worst of −40, 27 and 125 °C | at most 1.5 % | 0.31 % | 1.00 % | 0.13 % | supply | met |
| cmp_bias: movement at 12 MHz with ICMP halved | at most 0.5 % | 0.006 % | 0.008 % | 0.011 % | cmpbias | met |
| cmp_bias_mismatch: the same, worst of 10 samples | at most 0.5 % | 0.013 % | | | cmpbias | met |
| csa_pm: amplifier loop phase margin | at least 55° | 89.0° | 93.4° | 83.8° | csa_loop | met |
| vi_pm: V-to-I loop phase margin, worst VTUNE | at least 55° | 73.9° | 75.3° | 73.1° | vi_loop | met |
| power at the 12 MHz setting | at most 0.75 mW | 0.585 mW | | | power | met |
| phase_noise (stretch): L(100 kHz) at 12 MHz, .noise estimate | at most −103 dBc/Hz | −92.1 dBc/Hz | −92.5 dBc/Hz | −91.2 dBc/Hz | noise | missed, gates nothing |
| start_from_low (own): VTUNE = 1.25 V, OUT started at VSS, −40 °C | at least 12 MHz | | | 23.6 MHz | startlow | met |
| one_toggle (own): reversals per event, CMP released 40 ns late | exactly 1 | 1 | 1 | 1 | review_phases | met |
| glitch_immunity (own): reversals from 1 to 3 ns CMP glitches | 0 | 0 | 0 | 0 | review_phases | met |
| drift (own): second half of the osc6 window against the first | −0.2 to 0.2 % | −0.130 % | −0.090 % | −0.176 % | osc6 | met |
| law_spread (own): σ/mean of f at 12 MHz, 10 samples | at most 0.015 | 0.0139 | | | cmpbias | met |
| span_top_mismatch (own): VTUNE = 1.25 V, 125 °C, least of 10 samples | at least 12 MHz | | 12.71 MHz | | spantop | met |
| tap_kick (own): vtoi tap move after EN, vtoi alone | at most 0.3 mV | 1.04 mV | 0.87 mV | 1.21 mV | vtoi_enable | missed, in signoff/pending |
| disabled_current (own): supply current with EN low | at most 1 µA | 0.009 µA | 0.0002 µA | 6.24 µA | disabled | missed at ff, in signoff/pending |
| model_agreement, model_gain, tmc_* | | | | | not built yet | in signoff/pending |

osc6 also reads an odd/even period difference of −0.014 % at tt, −0.010 % at ss and −0.020 % at ff. At ss the supply row keeps 33 % of margin. The design-review runs of the same `make check` (`make review`) meet their budgets except one: the amplifier's DC gain with its real load on OUT is 46.5 dB at ff against 50 dB (listed in signoff/pending), while the X error that it serves is 0.13 mV at tt, 0.19 mV at ss and 1.27 mV at ff against 2 mV. Two planted faults, a C2 short of one unit and a phase logic that re-arms without waiting for CMP low, each fail their row in the sign-off's fault check. The whole `make check` took 8 minutes on 8 cores.

The model, the test-mode controller and its flow, and the drawn core are not built yet. Their rows, and every other part not built yet, are listed in signoff/pending.
