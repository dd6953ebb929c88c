# hingeramp

hingeramp is a switched-capacitor relaxation oscillator for SKY130 at 1.8 V. It gives a clock of 1 to 12 MHz, tuned linearly by the voltage VTUNE at about 14 MHz/V, for the audio PLL of a codec chip. It uses the charge-packet technique. A tuning current I1 flows into the virtual ground X of a charge-sensing amplifier, whose output OUT ramps down. When OUT reaches VL, the phase logic reverses C2 between X and VSS. Because X is held at VREF, each reversal takes exactly 2·C2·VREF out of X, so the frequency is

    f = I1 / (2·C2·VREF)

and the loop comparator's delay and noise drop out. A gated current I2, timed by a capacitor that tracks C2, lifts OUT back during the active phase. The clock edge is taken where the falling ramp crosses VM, by an output comparator outside the loop.

Beside the transistors the IP has a real-number SystemVerilog model (model/hingeramp.sv), fitted at each corner to simulations of the blocks, and a test-mode controller (rtl/tmc.sv) that counts CLK over 1024 tester reference cycles, compares the count with two limits and shifts the result out, for production test. doc/datasheet.rst is the user guide.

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
| VTUNE | in | 0 to 1.25 V, at least 1 MΩ, tuning bandwidth 10 to 16 kHz (the tap filter's pole) |
| VREF | in | 0.4 V reference, returned to the IP's VSS |
| IBIAS | in | 5 µA into an NMOS diode |
| ICMP | in | 4 µA, loop comparator bias |
| EN | in | logic from any rail of 1.62 to 1.98 V, buffered on VDD; low stops the oscillator, holds CLK low and parks the switches |
| DIV2 | in | logic from any rail of 1.62 to 1.98 V, buffered on VDD; high divides CLK by two with 50 % duty, may change while running |
| CLK | out | full-swing clock |
| TUNESEL | in | low: VTUNE sets the frequency; high: the frequency word does. Taken while EN is low and held while EN is high; keep it steady while EN rises |
| FCW[23:0], FCW_LOAD | in | frequency word in LSB of the DAC (10 integer, 14 fraction bits), loaded on each toggle of FCW_LOAD |
| SD_MODE[1:0] | in | modulator off, first order, MASH-1-1 (2 or 3); taken while EN is low |
| FCW_ACK | out | echo of FCW_LOAD once the word is taken |

TUNESEL, FCW, FCW_LOAD, SD_MODE and FCW_ACK are pins of the frequency-word modulator fdac, which is logic on the kit's standard cells; the rest are pins of the analog top. Inside the IP, fdac takes the raw clock CLKR and gives the analog top the mode (DACSEL) and the code (THERM0 to THERM62, BIN0 to BIN3).

## Files

| Folder | Contents |
|---|---|
| spice/ | one block a file (bias, vtoi, core, lift, loopcmp, phases, outbuf, clkdiv, and the tuning DAC's tdacref and tdac with tdac_netlist.py, which writes tdac.spice) and the tops oscillator (every block but the DAC) and hingeramp (the oscillator, tdacref and tdac) |
| benches/ | ngspice decks, one per figure group; sources.sp with the supplies, references and the CLK load; fixture.sp with the oscillator alone; dac_fixture.sp with the whole IP and fdac in Icarus through d_cosim (fdac_cosim.sv), with the DAC benches' word sequences (*.words), both written by hingeramp/dac_bench.py; and the model fit's decks (model_level, model_vtoi, model_current, model_packet, with their shared model_references) |
| hingeramp/ | Python measurements (frequency from a settled window of an edge train, line deviation, tuning gain), the phase-noise conversions, post scripts, design-review runner, model fit and records, the law-spread record, datasheet plots and table |
| model/ | real-number model hingeramp.sv, the fit's bench model_tb.sv and the records bench records_tb.sv |
| rtl/, tb/ | test-mode controller tmc.sv and frequency-word modulator fdac.sv; their SystemVerilog benches, cocotb benches, reset tests and the runners tb/run.py and tb/fdac_run.py |
| flow/ | the stock OpenROAD flow on sky130hd for tmc (config.mk, constraint.sdc) and fdac (fdac_config.mk, fdac_constraint.sdc), run.sh and its slack, violation and power scripts; for fdac, run.sh also runs the SystemVerilog bench and an activity run on the routed netlist |
| layout/ | Magic script of the drawn core, its extraction configuration and the layout plot |
| signoff/ | sign-off configurations of the oscillator (hingeramp.toml) and the drawn core (core.toml), the specification's locked rows and the pending list |
| records/ | configurations of the long runs outside CI (`make settle`, `make crossings`, the enable figure) and the model's records (records/model, `make model-records`) |
| tests/ | pytest tests of the measurements and the model fit, and planted faults in tests/faults/ |
| doc/ | datasheet and its characteristics table, design review, design notes, crossings, CPU times, plots |

## Running

You need ngspice 45, Magic 8.3, Icarus Verilog 13, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with venv, the sky130A kit under `$PDK_ROOT`, and the `signoff` command, which is the project's sign-off and is required. The layout plot alone also needs `$PYTHON_EXE` with the klayout module. The Makefile sets up a Python environment in `.venv` from requirements.txt (NumPy, SciPy, Matplotlib, pytest and cocotb).

Run the oscillator at typical, at the 6 MHz setting:

    make sim

It draws and extracts the core first (`make extract`), then prints the frequency and the start-up time and writes build/osc6_tt.png with OUT and CLK.

Run the tests and the sign-off:

    make check

This runs the pytest tests, the design-review runs (`make review`) and `signoff run` on every configuration in signoff/. CI (`.ci/run`) calls `make check`. Only a last line of SIGNOFF PASS is signed off. While rows or parts stand in signoff/pending the run ends SIGNOFF OPEN, and CI prints that list.

Longer records run outside CI. `make settle` runs the oscillator for 24 µs after EN at tt, ss and ff and prints the frequency 1.5 to 3.5 µs after EN and over the last 4 µs. `make spread` runs the 12 MHz setting in 30 mismatch samples at tt and writes σ/mean with its 90 % interval to doc/spread.rst. `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges (doc/crossings.rst). `make model-records` fits the model at tt, ss and ff (about 5 minutes) and runs it over the whole law from 0 to 1.25 V, over supply and temperature, and for 10,000 periods of jitter, into records/model/*.csv. `make plots` then redraws the datasheet's plots, and `make datasheet-table` rewrites doc/characteristics.rst from the last `make check`.

## Results

Every figure below was made by the `signoff run` of one `.ci/run` on a clean clone of the final circuits. The Bench column names the run of that sign-off that made it. The oscillator's rows are simulated with the drawn core extracted from its layout (Magic's netlist less the MIM overlap that its deck counts twice, see The drawn core) and every other block from its schematic; the VTUNE-mode benches run the oscillator without the DAC and the dac_mode, dac_modulator, dac_power, dac_off and disabled benches the whole IP (see Divide-by-two output and tuning DAC). model_* rows compare the fitted model with those transistors, tmc_* and fdac_* rows are logic (Icarus, and the routed netlist for the flow's rows), tdac_dc, tdac_start, clkdiv_tran, vtoi_enable and review_phases are schematic blocks alone, and core_pm is the extracted core alone (signoff/core.toml). doc/characteristics.rst names the netlist of every row. The corners are the specification's tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, resistors and capacitors high) and ff (1.98 V, 125 °C, resistors and capacitors low); span and supply also run at the temperatures of their rows, and each figure is the one nearest its limit. Every frequency is taken from a settled window (its two halves agree within 0.1 %, or within a tenth of the row's margin for the span ends and the linearity runs). Rows marked own are the project's own, in signoff/hingeramp.toml; the others are the specification's, locked.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| function_tt | 5.7 to 6.3 MHz | 5.879 |  |  | osc6 | met |
| function | 4 to 9 MHz | 5.879 | 4.781 | 7.287 | osc6 | met |
| span_top | at least 12 MHz | 15.98 | 12.66 | 21.03 | span | met |
| span_low | at most 1 MHz | 0.6772 | 0.5486 | 0.8529 | span | met |
| linearity | at most 0.3 MHz | 0.00158 | 0.005413 | 0.005076 | linearity | met |
| supply | at most 1.5 % | 0.1451 | 0.1458 | 0.1821 | supply | met |
| cmp_bias | at most 0.5 % | 0.0005948 | 0.002471 | 2.194e-05 | cmpbias | met |
| cmp_bias_mismatch | at most 0.5 %, every one of 10 samples | 0.008504 |  |  | cmpbias | met |
| csa_pm | at least 55 deg | 86.37 | 91.04 | 80.19 | csa_loop | met |
| vi_pm | at least 55 deg | 75.04 | 76.69 | 73.95 | vi_loop | met |
| startup | at most 2 us | 0.6239 | 0.72 | 0.5199 | osc6 | met |
| power | at most 0.75 mW | 0.6208 |  |  | power | met |
| model_agreement | at most 2 % | 0.1829 | 0.377 | 0.1055 | model | met |
| model_gain | 12.6 to 15.4 MHz/V | 13.55 |  |  | model | met |
| phase_noise | at most -103 dBc/Hz (goal) | -95.79 | -96.33 | -94.86 | noise | goal, not met |
| tmc_bench | at most 0 | 0 |  |  | tmc | met |
| tmc_cocotb | at most 0 | 0 |  |  | tmc | met |
| tmc_reset | at most 0 | 0 |  |  | tmc | met |
| tmc_routed | at most 0 | 0 |  |  | tmc_flow | met |
| tmc_setup_slow | at least 0 ns | 11.99 |  |  | tmc_flow | met |
| tmc_hold_slow | at least 0 ns | 0.304 |  |  | tmc_flow | met |
| tmc_setup_fast | at least 0 ns | 14.75 |  |  | tmc_flow | met |
| tmc_hold_fast | at least 0 ns | 0.106 |  |  | tmc_flow | met |
| dac_fraction (own) | -0.1 to 0.1 LSB | -0.03017 |  |  | dac_modulator | met |
| dac_startup (own) | at most 2 us | 0.6251 | 0.6735 | 0.6419 | dac_mode | met |
| dac_top (own) | at least 12 MHz | 17.15 | 13.93 | 21.45 | dac_mode | met |
| odd_even_dac (own) | -0.1 to 0.1 % | 0.02253 |  |  | dac_modulator | met |
| dac_off (own) | -0.05 to 0.05 % |  |  | 0.01369 | dac_off | met |
| dac_step (own) | at most 6 | 2 |  |  | dac_modulator | met |
| div2_duty_dac (own) | 49.5 to 50.5 % | 50.01 |  |  | dac_modulator | met |
| dac_power_analog (own) | at most 0.7 mW | 0.6693 |  |  | dac_power | met |
| start_from_low (own) | at least 12 MHz |  |  | 22.76 | startlow | met |
| one_toggle (own) | 1 to 1 | 1 | 1 | 1 | review_phases | met |
| glitch_immunity (own) | at most 0 | 0 | 0 | 0 | review_phases | met |
| drift (own) | -0.2 to 0.2 % | -0.003704 | 0.005205 | -0.01392 | osc6 | met |
| odd_even (own) | -0.1 to 0.1 % | -0.01783 | -0.01811 | -0.04541 | osc6 | met |
| tap_kick (own) | at most 0.3 mV | 0.2093 | 0.185 | 0.2779 | vtoi_enable | met |
| law_spread (own) | at most 0.01, sigma/mean of 10 samples | 0.01076 |  |  | cmpbias | missed |
| first_period (own) | at least 0.95 | 0.9995 | 0.9911 | 0.9907 | cmpbias | met |
| first_period_mismatch (own) | at least 0.95, every one of 10 samples | 0.9936 |  |  | cmpbias | met |
| phase_noise_tt (own) | at most -96 dBc/Hz | -95.79 |  |  | noise | missed |
| span_top_mismatch (own) | at least 12 MHz, every one of 10 samples |  | 12.52 |  | spantop | met |
| disabled_current (own) | at most 1 uA | 0.008207 | 0.00597 | 0.9378 | disabled | met |
| model_top (own) | at most 2 % | 0.6403 | 0.8572 | 0.03064 | model | met |
| dac_dnl (own) | at most 0.5 LSB | 0.006029 | 0.01832 | 0.07104 | tdac_dc | met |
| dac_dnl_mismatch (own) | at most 0.5 LSB, every one of 10 samples | 0.2845 |  |  | tdac_dc | met |
| dac_inl (own) | at most 2 LSB | 0.005935 | 0.01803 | 0.06993 | tdac_dc | met |
| dac_inl_mismatch (own) | at most 2 LSB, every one of 10 samples | 0.5426 |  |  | tdac_dc | met |
| dac_monotonic (own) | at least 1 | 1 | 1 | 1 | tdac_dc | met |
| dac_ref_start (own) | at most 0.5 us | 0.6883 | 0.9423 | 0.8791 | tdac_start | missed |
| dac_dnl_direct (own) | at most 0.5 LSB | 0.05447 | 0.06095 | 0.1085 | tdac_dc | met |
| dac_dnl_direct_mismatch (own) | at most 0.5 LSB, every one of 10 samples | 0.1678 |  |  | tdac_dc | met |
| dac_inl_direct (own) | at most 2 LSB | 0.1026 | 0.1564 | 0.1291 | tdac_dc | met |
| dac_inl_direct_mismatch (own) | at most 2 LSB, every one of 10 samples | 0.5344 |  |  | tdac_dc | met |
| dac_monotonic_direct (own) | at least 1 | 1 | 1 | 1 | tdac_dc | met |
| div2_duty (own) | 49.5 to 50.5 % | 50.03 | 50.03 | 50.03 | div2 | met |
| div2_startup (own) | at most 2 us | 0.6241 | 0.7206 | 0.52 | div2 | met |
| div2_switch_runt (own) | at least 0 ps | 90 | 188 | 50 | clkdiv_tran | met |
| div2_switch_cases (own) | at least 16 | 16 | 16 | 16 | clkdiv_tran | met |
| div2_switch_on (own) | at most 5 | 2.629 | 2.632 | 2.628 | clkdiv_tran | met |
| div2_switch_off (own) | at most 5 | 3.502 | 3.504 | 3.501 | clkdiv_tran | met |
| div2_skew (own) | at most 150 ps | 12.4 | 28.13 | 8.8 | clkdiv_tran | met |
| fdac_bench (own) | at most 0 | 0 |  |  | fdac | met |
| fdac_cocotb (own) | at most 0 | 0 |  |  | fdac | met |
| fdac_reset (own) | at most 0 | 0 |  |  | fdac | met |
| fdac_routed (own) | at most 0 | 0 |  |  | fdac_flow | met |
| fdac_setup_slow (own) | at least 0 ns | 53.16 |  |  | fdac_flow | met |
| fdac_hold_slow (own) | at least 0 ns | 0.5776 |  |  | fdac_flow | met |
| fdac_setup_fast (own) | at least 0 ns | 54.32 |  |  | fdac_flow | met |
| fdac_hold_fast (own) | at least 0 ns | 0.1374 |  |  | fdac_flow | met |
| fdac_bench_netlist (own) | at most 0 | 0 |  |  | fdac_flow | met |
| fdac_power (own) | at most 0.03 mW | 0.02613 |  |  | fdac_flow | met |
| core_pm | at least 55 deg | 86.37 | 91.04 | 80.19 | core_loop | met |
| dac_power_mw (own goal) | at most 0.7 mW | 0.6955 |  |  | dac_power + fdac_flow | met |

`signoff run signoff/core.toml` ends SIGNOFF PASS, and `signoff run signoff/hingeramp.toml` ends SIGNOFF OPEN with three rows open, each in signoff/pending: phase_noise_tt, −95.79 dBc/Hz at tt against the project's −96 dBc/Hz after three recorded attempts (doc/design_notes.rst, "Noise of the tuning path"); dac_ref_start, the DAC's reference within 1 % of its final current 0.69 to 0.94 µs after EN against 0.5 µs, after two recorded attempts (the part's first edge in DAC mode still comes 0.63 to 0.67 µs after EN); and law_spread, σ/mean 0.0108 against 0.010 in ten samples at tt, a new draw of the samples, since the bench's kit cells now come ahead of the oscillator in the netlist, where the previous draw read 0.0050 and `make spread`'s thirty samples 0.0062. The specification's stretch row phase_noise (−103 dBc/Hz) is printed and gates nothing. signoff/pending also lists sink_spread (X error under mismatch, after three recorded attempts), fold_margin, fdac's leakage at ff (about 7.2 µA from the kit's Liberty, outside the IP's own 0.94 µA disabled figure), the settling test's blindness to a slow offset of the tap, the faults of the repairs not yet built (tap kick in the whole oscillator, the noise reference term, measurement checks, stale texts), the CI time, and the parts not built yet: dac_linearity from the model with `make dac-linearity`, the model's modes, and the drawing of vtoi. Six planted faults each fail their check in the sign-off's fault check: a C2 short of one unit, which the fitted model follows (model_gain), a phase logic that re-arms without waiting for CMP low (one_toggle), a controller that takes a stale echo as a result (tmc_cocotb), a DAC binary cascode wired to the wrong bit (dac_dnl), a modulator clamp that lets code 0 through (fdac_cocotb), and rows drawn too close to their taps (drc of signoff/core.toml).

The design-review runs of the same CI (`make review`) meet all their budgets on the extracted core: the X error at a reversal, read where the ground-side switch opens, is 0.52 mV at tt, 0.35 mV at ss and 0.54 mV at ff against 2 mV; the amplifier's DC gain with its real load on OUT is 56.8 dB or more; the vtoi pass device keeps 0.107 V at VTUNE = 1.05 V at ss. `make spread` (30 samples at tt) gives σ/mean = 0.0062 with a 90 % interval of 0.0051 to 0.0079 (doc/spread.rst). `make settle` shows the frequency at the 6 MHz setting 1.5 to 3.5 µs after EN within 0.1 % of its value 20 µs later at every corner. The clean-clone CI run that made these figures took 43.2 minutes on 8 cores and 247 core-minutes of user and system time, against the 30 minutes and 180 core-minutes that the project aims at: the whole-IP runs of DAC mode add about a quarter (doc/cpu_time.rst).

The model rows are tt-only for model_gain: the fitted model reads 11.08 MHz/V at ss and 16.69 MHz/V at ff, where resistors and capacitors are off nominal. The controller's rows are judged once, since its logic is simulated once and its timing corners are the flow's.

## The model and the test-mode controller

model/hingeramp.sv gives f = I1(v)/Q with I1 = G1·v + G2·v² + I0 and v the VTUNE tap through its first-order pole, supply and temperature terms, the start-up after EN, and white period jitter from a seeded generator. The bench `model` (hingeramp/model_fit.py) fits it at the corner from the corner's own runs of the blocks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`: vtoi's law and tap pole with X held at the amplifier's own level, the extracted core's packet against a held X, the same at ±0.09 V and ±25 °C, the noise estimate, and the whole oscillator at the 6 MHz setting, against which it then compares the model. It reads the gain as the tester does, from counts at VTUNE = 0.3 and 0.7 V, each 150 µs after its step. The fit and the records are in doc/datasheet.rst.

rtl/tmc.sv counts CLK while a window of 1024 reference cycles is open, saturates at 65535, compares the count with LIMIT_LO and LIMIT_HI, and shifts the count and a pass flag out on SDO before DONE. Window and token cross into the oscillator domain through two-flop synchronisers, and a result counts only after that domain has acknowledged this measurement's open window and closed it, so a stopped oscillator never passes on a retry. With no answer within 1024 reference cycles the count reads 0 and pass 0. tb/run.py runs its SystemVerilog bench (20 cases), its cocotb bench (13 cases) and its reset test in Icarus. flow/run.sh takes it through the stock OpenROAD flow on sky130hd with the slow and fast corners, a 5 % derate and a hold margin of 0.1 ns, in about 3 minutes on 4 cores: 637 cells, 5,328 µm² of cells in an 11,628 µm² die.

## Divide-by-two output and tuning DAC

The divide-by-two output is built and placed in the top. spice/clkdiv.spice takes the raw clock CLKR from outbuf and passes it to CLK while DIV2 is low. With DIV2 high, a static master-slave toggle on CLKR's rising edge gives CLK high for one raw period and low for the next. DIV2 is buffered on the IP's VDD and passes two flops on CLKR's falling edge, which load from DIV2 while the IP is disabled, and the output select changes only while CLKR and the toggle are both low. The bench `div2` runs the whole oscillator with DIV2 high from before EN, at the 6 MHz setting and at VTUNE = 1.25 V (rows div2_duty and div2_startup). The bench `clkdiv_tran` runs clkdiv alone with a 12 MHz raw clock from kit inverters and CLK's own load: the rise-fall skew of the divided path (div2_skew) and sixteen DIV2 changes at eight phases of a period in both directions (div2_switch_runt, div2_switch_cases, div2_switch_on, div2_switch_off). `make div2-switch` makes the same sixteen changes in the whole oscillator at the 12 MHz setting; a corner takes 7 to 13 minutes, so it is a record outside CI. In the clean-clone CI run just before this release's, on the same circuit, it read every change done by the third raw edge and the shortest CLK pulse 0.097, 0.195 and 0.055 ns longer than CLKR's shortest at tt, ss and ff.

The fractional tuning DAC is placed in the top and runs in the whole IP. With TUNESEL high the DAC's current, not vtoi's amplifier, sets the current into vtoi's mirror input MIRIN, so I1, the OUT sink and the guard all follow it, and f = code·k/(R_D·C2). spice/tdacref.spice forces VREFF across R_D (110 kΩ) with a copy of the vtoi amplifier, so the unit current is VREFF/R_D and VREF cancels from the law; a timed start path (a boosted mirror and 28 boost replicas) brings its gate lines up after EN. spice/tdac.spice, written by spice/tdac_netlist.py, has 63 thermometer units of 16 LSB and a binary segment of 8, 4, 2 and 1 LSB split from one unit by sixteen cascodes, all cascoded NMOS sinks steered between MIRIN and a dump node loaded like MIRIN, each through a driver pair from one of fdac's output flops; it has no latches of its own. rtl/fdac.sv runs on CLKR divided by four, only in DAC mode, and turns the 24-bit word into the code through a first-order or MASH-1-1 modulator clamped to 1 to 1023. Latches that are transparent while EN is low hold TUNESEL, SD_MODE, the word and FCW_LOAD, so the part starts in the selected mode at the selected word, and the first DAC edge takes the word over.

The benches `dac_mode` (every corner), `dac_modulator`, `dac_power` (tt) and `dac_off` (ff) run the whole IP, with fdac compiled from rtl/fdac.sv into each run folder and simulated in Icarus through ngspice's d_cosim (benches/dac_fixture.sp). `dac_mode` starts on the 6 MHz word with TUNESEL high and then loads word 1023 (dac_startup, dac_top); `dac_modulator` runs the first-order modulator at k + ½, k, k + 1 and k + 65 with DIV2 high (dac_fraction, dac_step, div2_duty_dac, odd_even_dac); `dac_power` reads the supply power at the 12 MHz word, and the goal dac_power_mw adds fdac's share from `fdac_flow`. `tdac_dc` reads every unit's current at one operating point and the output current directly at codes 0, 1, 24, 25, 30, 31, 32, 511, 512, 1022 and 1023 (DNL, INL and monotonic rows, and the same in ten mismatch samples), and `tdac_start` times the DAC's reference after EN (dac_ref_start).

Which netlist each bench runs: the benches of the VTUNE mode (osc6, span, linearity, supply, cmpbias, power, spantop, startlow, div2, div2_switch, noise, model and the review runs) simulate the subcircuit oscillator, every block but tdacref and tdac, on the strength of the row dac_off, which compares osc6 on the whole IP with the DAC placed and off against the oscillator alone at ff and 125 °C. A whole-IP run costs about 2.2 times as much (osc6 at tt: 83 s alone, 183 s with the DAC placed and off). The DAC benches and `disabled` simulate the whole IP, hingeramp.

## The drawn core

layout/core.tcl draws the core in Magic from the kit's device generators and writes build/layout/core.gds (`make layout`). It measures 149.1 µm by 229.1 µm (34,155 µm²). C1, CL and C2 share one 4 × 4 common-centroid array of 0.5 pF MIM units inside a ring of dummies; C2's two plate orientations sit on the two diagonals of the array's centre. The amplifier's input pair is split into four quarters, cross-coupled over two rows, and its matched pairs are split in halves placed ABBA. A vertical bus of metal3 tracks, one per net, joins the rows and the array, and each port is labelled on its track.

![core layout](doc/core_layout.png)

| Check (signoff/core.toml) | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no error |
| LVS, Magic and netgen | match |
| core_pm, drawn core alone, at tt, ss and ff | 86.4°, 91.0°, 80.2° (at least 55°) |
| Extracted C2 plates beside C2 itself (A, B) | 61.62 fF, 61.75 fF |
| Extracted X error where the ground-side switch opens, 12 MHz setting (review_core) | 0.52, 0.35, 0.54 mV (at most 2 mV) |

`make extract` runs `signoff extract` and then hingeramp/extracted.py, which takes 22.34 fF per MIM unit off the coupling between the unit's two plate nets. Magic's sky130A deck counts the metal4-over-metal3 overlap under each top plate, although the capm plate between them shields it and the kit's MIM model already holds it; with Magic's netlist as it is, the frequency reads about 4 % low (osc6 at tt, `signoff sim` on the layout of the previous release: 5.64 MHz against 5.88 MHz; not run again on this layout). Both configurations simulate the corrected netlist through their `extracted` key, and signoff checks that it matches the schematic. `make layout-plot` redraws doc/core_layout.png with the klayout module of `$PYTHON_EXE`.
