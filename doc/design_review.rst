Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working each case by hand. The table keeps every fault found,
the fix that the circuits carry, and the run that shows the case. Runs named
``make review`` are the design-review runs; the others are rows of
``signoff/hingeramp.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A virtual ground at VDD/2 makes the packet C2·VDD, so f moves about
       20 % over the supply, and no switch passes a mid-rail level at ss,
       -40 °C and 1.62 V.
     - blocks the supply row
     - X is held at VREF by a PMOS-input amplifier and C2 is reversed between
       X and VSS. The VDD ladder sets VL and VM.
     - supply row; ``review_core`` switch resistance at ss (``make review``)
   * - D2
     - The ramp peak falls below VM at 12 MHz with half comparator bias, so
       CLK loses its edges.
     - blocks cmp_bias
     - VM = 0.51·VDD, and the loop time s·(td + t_logic + Tact) stays under
       0.25 V.
     - ``osc6`` and ``cmpbias`` print the peak margin over VM; cmp_bias rows
   * - D3
     - Blanking CMP only during ACT lets a late CMP fire again, giving two or
       three packets per event.
     - blocks function
     - Arm/fire latch: CMP rising fires, and the latch re-arms only after ACT
       has ended and CMP has stayed low; a guard fires again when CMP stays
       high.
     - own rows one_toggle and glitch_immunity on ``review_phases`` at tt,
       ss and ff, with the planted fault rearm_without_cmp; function rows.
       The release slowed to 40 ns runs at the 6 MHz guard current, because at
       12 MHz the guard (0.4 of a period, 35 ns) is meant to fire again.
   * - D4
     - With OUT floating, a reversal pulls X to about -0.3 V and OUT out of
       range.
     - degrades margin
     - CL of 2 pF on OUT, from the same MIM units as C1.
     - ``osc6`` prints the X and OUT minima at every corner
   * - D5
     - Source degeneration leaves the vtoi mirror input below VR at ss,
       -40 °C and 1.62 V, so the top of the law stops near 10 MHz.
     - blocks span_top
     - No degeneration, a ×2 mirror with R = 29.5 kΩ, and a 3 × 450 kΩ
       divider.
     - ``review_vtoi`` mirror margin at ss (``make review``); span_top rows
   * - D6
     - A fixed I2·Tact misses the packet by up to 40 % over corners, and the
       current-limited amplifier cannot slew the rest in time.
     - degrades linearity
     - Tact is timed by a MIM charged from an IBIAS copy up to VREFF, so I2·Tact
       tracks the MIM corner and VREF.
     - ``review_core`` X error at each reversal (``make review``);
       ``lift_tran`` prints Tact, I2 and the lift against the packet at
       each corner; linearity row
   * - D7
     - The phase-noise estimate left out the divider tap and the VREF filter,
       and counted the R branch sixteen times.
     - stretch row only
     - ×2 mirror, 15 pF on the tap, 10 kΩ VREF filter. The stretch row stays
       unmet.
     - ``noise`` prints each term
   * - D8
     - At ss and 125 °C, VTUNE = 0.04 V gives about 0.4 MHz, and an 8 µs run
       ends with too few edges, which reads as a stall.
     - blocks span_low
     - The run lasts 16 µs (OUT starts from its parked level at VDD), and a
       run with too few edges says so apart from a stall.
     - span_low rows at -40 and 125 °C
   * - D9
     - A test-controller timeout of 64 reference cycles fails every part
       below 2.4 MHz.
     - test-mode controller
     - Timeout of 1024 reference cycles and a measurement token.
     - ``tmc`` cocotb cases reference_25x_oscillator,
       reference_100x_oscillator, slowest_good_part_answers (150 kHz at
       50 MHz) and stopped_mid_window_and_restarted; row tmc_cocotb
   * - D10
     - The bottom plate of C2 has more parasitic capacitance than the top, and
       the reversal swaps them, so odd and even periods differ.
     - degrades margin
     - C2 is two halves of opposite plate orientation.
     - own row odd_even on ``osc6`` with the extracted core

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the guard fixed at four Tact, I1 at the top of the range (res low,
       -40 °C) refills X faster than the guard removes packets, so OUT starting
       near VSS never climbs.
     - blocks start-up
     - The guard is timed from IGUARD = I1/8, at about 0.4 of the period.
     - own row start_from_low (``startlow`` at ff and -40 °C, OUT forced to
       VSS)
   * - 2
     - An old measurement token that comes round again lets a stopped
       oscillator pass on a retry.
     - test-mode controller
     - A result counts only after the oscillator domain has acknowledged this
       measurement's open window.
     - ``tmc`` cases stopped_oscillator_retried_through_token_cycle (cocotb)
       and stopped_idle_retry_token_cycle (SystemVerilog); the planted fault
       stale_echo_accepted fails row tmc_cocotb
   * - 3
     - I2 and the feedforward sink left out the charge that CL needs, so the
       amplifier had to supply 0.96 pC and carry 9.6 µA during the ramp.
     - degrades linearity
     - vtoi sinks I1·(1 + CL/C1) from OUT, with CL built from the C1
       MIM units, and a quarter unit more for OUT's other load (R9).
       I2·Tact is about 2.1 pC, and the amplifier's tail is 120 µA, so
       it supplies the rest of the lift within the period.
     - ``review_core`` X error (``make review``); linearity row
   * - 4
     - A tester that raises TEST right after stepping VTUNE reads the gain up
       to 30 % low, because the tap filter lags.
     - test procedure
     - The procedure waits at least 60 µs after a VTUNE step; the model takes
       the tap pole.
     - datasheet, tester procedure; ``tmc`` cases gain_two_levels_settled and
       gain_without_wait_reads_low (cocotb); the ``model`` bench reads the
       gain the same way (row model_gain)
   * - 5
     - The span rows are judged on the schematic core, so a drawn core whose
       plate parasitics add 5 % to the packet could miss 12 MHz unseen.
     - blocks span_top after layout
     - Run both span rows on the extracted core in the whole oscillator.
     - span_top and span_low on the extracted core; the drawn plates add
       about 2.6 % to the packet, and span_top reads 12.71 MHz at ss and
       125 °C

Review of the first build
-------------------------

The first transistor build was read as netlists and waveforms, with a 24 µs
osc6 run at tt to show the settled state. The table gives each finding and
where the circuits stand on it now. Figures of R1 to R8 are from the
schematic unless the row names the extracted core; the
results table of the README names the sign-off run of each row.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - EN kicks the vtoi tap by 3.8 mV, which then decays over some 20 µs, so
       every frequency figure was of an unsettled state.
     - every frequency figure
     - The input pair's wells are at VDD instead of at the tail node. The
       kick is now about 1 mV, against 0.3 mV.
     - own row tap_kick (``vtoi_enable``), missed and in the pending list;
       own row drift on ``osc6``; ``make settle``
   * - R2
     - Local mismatch spreads the 12 MHz setting by σ of about 4.4 %.
     - span_top on real parts
     - Mirror units of nine times the area at the same W/L, and a larger
       load mirror in the vtoi amplifier.
     - own rows law_spread (``cmpbias``, ten samples) and span_top_mismatch
       (``spantop``, ss and 125 °C, ten samples)
   * - R3
     - The amplifier's 35 dB at ff leaves X 4.8 mV from VREFF.
     - degrades margin
     - Cascoded load, wider pair, 120 µA tail, and an I2 switch of
       l = 0.18 that no longer leaks into OUT at 125 °C. The gain with its
       load is 52.1 dB or more at every corner.
     - ``review_core`` X error and ``csa_loop`` dc_gain_db (``make review``),
       with the extracted core
   * - R4
     - The noise estimate left out the mirror's flicker noise.
     - stretch row only
     - The R2 mirror area lowers it.
     - ``noise`` prints each term; phase_noise stretch row
   * - R5
     - C1 and C2 sit in different cells, so no common-centroid array holds
       both.
     - blocks the drawn core
     - One leaf cell core with the amplifier, C1, CL, C2 and the four
       switches; I2 and the timer are in a cell lift.
     - ``lift_tran``, ``csa_loop`` and every oscillator bench run the two
       cells; layout/core.tcl draws core as one leaf cell, and
       signoff/core.toml passes DRC, LVS and core_pm on it
   * - R6
     - The disabled current was never measured.
     - unverified budget
     - A transient with EN low and the bench currents on their own supply.
       Short PMOS are l = 0.18, which cuts the leakage at ff and 125 °C
       from 6.24 to 0.80 µA.
     - own row disabled_current (``disabled``)
   * - R7
     - The VL/VM ladder charged its taps after EN with a 0.3 µs time
       constant, so the early periods ran short.
     - biases short figures
     - A 9 µA ladder with 0.5 pF taps settles within 1 mV before the first
       event.
     - own row drift on ``osc6``; ``make settle``
   * - R8
     - osc6 left too few periods at ss, and the larger mirror's gate line
       slows start-up.
     - blocks function at ss
     - osc6 runs to EN + 4 µs; a timed pull-down starts the mirror's gate
       line.
     - function and startup rows at ss
   * - R9
     - The OUT sink and its mismatch leave an X error that gain alone does not
       remove.
     - degrades margin
     - OUT carries about 0.14 pF beside CL once the core is extracted; a
       quarter sink unit makes the sink 1.53·I1. The X error on the
       extracted core is 0.30, 0.10 and 0.75 mV at tt, ss and ff. Under
       mismatch (ff, ten samples) it reaches 2.96 mV, static within a run.
     - ``review_core`` on the extracted core (``make review``);
       sink_spread in the pending list for the mismatch case
   * - R10
     - The C2 plates' parasitics add to every packet, and a difference between
       them gives an odd/even error.
     - degrades margin
     - The bus gives A and B mirrored neighbours. Extracted, A carries
       61.62 fF and B 61.75 fF beside C2, with no metal under the array.
     - own row odd_even on ``osc6`` with the extracted core (0.015 % at tt);
       span rows on the extracted core

Review of the complete build
----------------------------

The complete build, with the drawn core, the model, the controller and the
flow, was read as netlists and waveforms: ``review_core`` at tt, ``spantop``
at ss (−40 and 125 °C), the noise bench at tt and a ``.noise`` of the voltage
across C2. The plan of the repairs was then read again against the netlists
(M2 and M5). The table names the run or row that now shows each case; the
README's results table gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - With EN low OUT was parked at VDD, above the amplifier's range. At EN
       X fell to 0.16 V, VREFF was pulled 60 mV low, and the first CLK
       periods at the 12 MHz setting were 33, 58 and 81.4 ns against 83.0 ns.
     - a runt clock at enable
     - bias buffers EN and times a start window of 0.31 to 0.38 µs, in which
       X stays tied to VREFF, OUT is held at 0.65·VDD and the VREF filter is
       bypassed, while the amplifier's tail comes up. vtoi's start was tamed
       (held cascode bias, a 10 µA start pulse) so that I1 arrives without a
       burst.
     - own row first_period (``cmpbias``, every corner); the waveform before
       and after in the design notes
   * - R12
     - At ss, −40 °C and VTUNE = 1.25 V the frequency still fell 1 % a period
       when the span window ended, and the bench reported 14.79 MHz.
     - a figure that is not the part's
     - The slow node was vtoi's cascode bias, a 1.25 µA diode that starved
       the mirror at EN; it now carries 5 µA and holds 1 pF. The same run
       settles 0.77 µs after EN.
     - every frequency is taken from a window whose halves agree (0.1 %, or a
       tenth of the row's margin for the span ends) or printed as unsettled,
       with tests on synthetic edge trains; own row model_top (``model``,
       every corner); ``review_vtoi`` at VTUNE = 1.25 V at ss
   * - R13
     - EN drove gates directly from the fixture's supply, so at ss the 1.98 V
       run had EN at 1.62 V and EN-gated PMOS at a VSG of 0.36 V.
     - degrades supply; silicon hazard
     - EN is buffered on the IP's own VDD inside bias, and every block takes
       the buffered enable. The benches drive EN from a fixed 1.8 V source and
       the supply bench moves VDD alone.
     - supply row at every corner and temperature; EN input levels in the
       datasheet
   * - R14
     - The weak-inversion mirror that sets the law moves I1 by about 2.5 % per
       mV of VT offset, and law_spread met 0.015 by chance.
     - degrades yield
     - R carries 2·I1, so sixteen mirror input units face the eight output
       units, each of 92 µm², and R is a 5 × 5 array of strips. The
       headroom at ss leaves no room for degeneration.
     - own row law_spread at σ/mean 0.010 (``cmpbias``, ten samples);
       ``make spread`` with 30 samples and its 90 % interval (doc/spread.rst).
       Drawing vtoi in common centroid with dummies comes with the drawing of
       the other blocks, after the modes.
   * - R15
     - The plan and the datasheet said the X-side switch opens first, and
       ``review_core`` read X after the ground-side switch's injection step.
     - X error read at the wrong instant
     - Bottom-plate sampling is described as built: the ground-side switch
       opens first and freezes the packet. X is read at that instant, and the
       model's packet run uses the phase logic's own switch sequence.
     - ``review_core`` at the ground-side edge, and sink_spread (ten samples
       at ff, in the pending list); ``model`` packet fit
   * - R16
     - The noise estimate dropped the vtoi sink from the X run and treated the
       sample frozen on C2 as white phase noise.
     - stretch row; a printed figure that was wrong
     - Every device that reaches X is counted, and the packet term
       accumulates as L = f0·σv²/(VREF²·fm²).
     - ``noise`` prints each term; known-answer tests of the conversions
   * - R17
     - Choices left open by the specification set the noise: R at I1/2, an
       undegenerated mirror, a 2.5 µA vtoi amplifier, a single-unit sink
       reference and the fold sinks' flicker noise.
     - stretch row; own row phase_noise_tt
     - The sink from four output units into a degenerated 1:3 NMOS mirror,
       fold sinks at 3.5 times the area, a 42 pF tap, R at 2·I1 and a 10 µA
       vtoi amplifier: −95.79 dBc/Hz at tt for about 0.05 mW more. A 20 µA
       amplifier read −96.16 but moved span_low at ff past its limit.
     - own row phase_noise_tt (``noise`` at tt), missed after three attempts
       and in the pending list; the gain and the power of each change in the
       design notes
   * - R18
     - With EN low the bench currents still flow into the IP's diodes, and
       VREF referred to another ground moves f by 0.25 % per mV.
     - unverified at integration
     - The datasheet tells you to switch IBIAS and ICMP off at their source
       and to return VREF to the IP's VSS.
     - datasheet, Integration
   * - M2
     - The mirror input clears VR by only 120 mV at ss, −40 °C and 1.62 V,
       so 0.1 V of degeneration leaves the pass device with no VDS.
     - blocks the noise row as planned
     - No degeneration: at ss, −40 °C and 1.62 V the pass device keeps
       0.107 V at VTUNE = 1.05 V with R at 2·I1, about 7 mV above its budget.
       A level shift fed from the mirror's outputs latched up and was dropped.
     - ``vtoi_dc`` and ``review_vtoi`` at ss; own row phase_noise_tt
   * - M5
     - At VTUNE = 0.04 V the tap is 13 mV, so a 0.3 mV kick is 2.25 % of f,
       decaying over 6 µs, and span_low never settles to 0.1 %.
     - blocks span_low under R12
     - A 42 pF tap with two cancellation capacitors holds the kick to
       0.29 mV or less at every VTUNE and corner, against a design target of
       0.15 mV that is missed; the span ends settle within a tenth of their
       row's margin.
     - own row tap_kick at VTUNE = 0.04, 0.43 and 1.25 V; span rows from
       settled windows

Review of the modes
-------------------

The plan of the two modes was read against the netlists (M1 to M5), and the
first build of the tuning DAC, clkdiv and fdac was then read as netlists,
logic, benches and waveforms, with tdac_dc's deck run as a transient at tt
(R19 to R29). The revised plan of the DAC was read once more (M6 to M10). The
fixes of R25 to R29 belong to the repairs of the core and the measurements
and are not in this build yet; signoff/pending lists them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - A DAC code of zero stops the oscillator for good, since the guard
       current is I1/8, and a modulator at integer 1 or above 1022 reaches it.
     - blocks DAC mode
     - fdac clamps its output to 1 to 1023, and the code from EN onwards comes
       from the clamped word.
     - fdac cocotb cases at words 0, 1 and 1022.75 in MASH mode (fdac_cocotb);
       planted fault fdac_code_zero_passes
   * - M3
     - DAC-mode power came to 0.765 mW against 0.75 mW, and fdac in d_cosim
       draws no supply current, so no bench would see its share.
     - blocks the DAC-mode power row
     - The vtoi amplifier and R are off in DAC mode, the full scale is 17.25
       MHz, and fdac's share comes from OpenSTA on its routed netlist: 0.669
       plus 0.026 mW at the 12 MHz word.
     - rows dac_power_analog (dac_power) and fdac_power (fdac_flow), and the
       goal dac_power_mw, their sum, at 0.70 mW
   * - M4
     - The modes' rows as first sketched added about 88 core-minutes of
       whole-oscillator runs and 13,312 DC solutions.
     - blocks the CI aim
     - DNL and INL come from one operating point that prints every unit's
       current; the DIV2 changes run on clkdiv alone; the fraction is one run
       with three word loads.
     - CI time printed by .ci/run; doc/cpu_time.rst
   * - R19
     - fdac and tdac's latches took a divided clock that clkdiv holds clear
       while DIV2 is low, so the DAC had no clock in the undivided mode.
     - blocks every DAC row with DIV2 low
     - fdac takes CLKR, which runs in both output modes, and divides it by
       four for its DAC clock; clkdiv is unchanged.
     - dac_mode with DIV2 low at every corner (dac_startup, dac_top,
       odd_even_dac); dac_modulator with DIV2 high (div2_duty_dac)
   * - R20
     - The DAC's gate line starts at VSS and is charged by 3.6 µA, so I1 was
       within 1 % only 9.6 µs after the DAC came on.
     - blocks start-up in DAC mode
     - tdacref starts in two timed phases: a boosted mirror charges VGN and
       VCN, then 28 replica units at the units' own density settle them. I1
       is within 1 % 0.69 µs after EN at tt and 0.94 µs at ss, against the
       0.5 µs that the plan asks; the part's first edge in DAC mode comes
       0.63 to 0.67 µs after EN.
     - own row dac_ref_start (tdac_start, every corner), not met after two
       recorded attempts and in the pending list; dac_startup (dac_mode,
       every corner)
   * - R21
     - 154 flops of fdac on a 12 MHz clock cost about 96 µW of clock power,
       beside a 0.66 mW analog share.
     - blocks dac_power
     - A DAC clock of CLKR/4, clock gates on the word register and the
       thermometer flops; fdac's power from OpenSTA with the activity of an
       Icarus run of its routed netlist at the 12 MHz word in MASH mode.
     - row fdac_power (fdac_flow); goal dac_power_mw
   * - R22
     - fdac loaded variables asynchronously while EN was low, which
       simulated only through a process hidden from synthesis, and the
       netlist once gave code 0 for word 0.
     - hazard: a stopped oscillator in silicon
     - Latches transparent while EN is low hold TUNESEL, SD_MODE, the word
       and FCW_LOAD; flops reset to constants only; the outputs come from the
       latched word until the second DAC edge.
     - the SystemVerilog bench on the RTL (fdac_bench) and on the routed
       netlist (fdac_bench_netlist); fdac_reset
   * - R23
     - tdac's LSB/4 dither bank was driven by nothing and read 19 % low.
     - wrong figure; undriven nodes
     - The bank is removed.
     - tdac_dc rows
   * - R24
     - tdac and tdacref held about 1,140 devices, and every whole-oscillator
       run would pay for them.
     - blocks the CI aim
     - tdac keeps units, switches and one driver pair a unit (561 MOSFETs,
       750 with tdacref and its start path); the VTUNE-mode rows run the
       oscillator without the DAC; the model fits from cheaper runs. Stepping
       VDD inside one supply run reads the supply shift wrong (design notes),
       so the supply bench keeps its three runs. CI still takes 238
       core-minutes, which the pending list carries.
     - core-minutes printed at the end of .ci/run; doc/cpu_time.rst
   * - M6
     - A TUNESEL change while running brought the incoming path up before the
       outgoing one went off, so both sank from the mirror input.
     - a locked-up part
     - TUNESEL is a configuration pin, latched while EN is low.
     - fdac cocotb case: a change while running takes effect at the next
       enable
   * - M7
     - Flops reset to constants and clocked by the oscillator cannot start
       the part on the DAC.
     - a part that never starts
     - Mode and code come through latches transparent while EN is low; the
       first DAC edge takes the word over.
     - dac_startup (dac_mode, every corner); startup in VTUNE mode (osc6)
   * - M8
     - Dummy devices stepped from logic cannot track the tap kick, which is
       mostly the pair's overlap charge.
     - blocks tap_kick as planned
     - The plan asks for a cancellation that tracks the corner.
     - not built yet: tap_kick in the whole oscillator is in the pending list
   * - M9
     - tdac's dump sat on two mirror units and collapsed at low codes, while
       DNL and INL were read at code 1023 only.
     - rows that pass falsely
     - A dump load of sixteen mirror units; DNL and INL also read directly at
       codes 1, 25, 31, 32, 512 and 1023.
     - rows dac_dnl_direct, dac_inl_direct and dac_monotonic_direct
       (tdac_dc, every corner and ten samples)
   * - M10
     - Every MOSFET costs about the same per time point, so the placed DAC
       makes every whole-oscillator run about 2.2 times dearer.
     - blocks the CPU budget
     - The VTUNE-mode benches run the oscillator without the DAC, once
       dac_off shows that the placed DAC, off, changes nothing.
     - row dac_off (ff, 125 °C); osc6 at tt took 83 s alone and 183 s with
       the DAC placed and off (doc/cpu_time.rst)
   * - DS1
     - The datasheet read the frame a sample late, had DONE polled at once
       after TEST, promised clean starts after any EN-low pulse and quoted a
       stale spread.
     - good parts fail test
     - Narrowed to the logic and runs.
     - tmc_cocotb; cmpbias
