CPU time of the benches
=======================

The whole ``.ci/run`` of this release, on a clean clone with an empty HOME,
took 43.2 minutes on 8 cores and 247 core-minutes of user and system time,
which .ci/run prints at its end. That is over the 30 minutes and the 180
core-minutes that the project holds CI to, so that a 2-core machine stays
well inside CI's limit of 120 minutes; signoff/pending lists it. The rows of
``signoff run signoff/hingeramp.toml`` took 2297 s and its planted faults
151 s. An earlier clean-clone run of the same circuits, before the last
changes to the posts and the documents, took 40.5 minutes and 238
core-minutes. A third, on the commit with this page's first version, took 45.2 minutes
and 269 core-minutes with the same figures, so the machine's own drift
moves these totals by about a tenth. Summed over the run folders of the later run (the time from
each deck's command to its log), the benches took:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed time
   * - supply (three supplies at three temperatures and each corner)
     - 9
     - 2234 s
   * - cmpbias (three corners and ten samples)
     - 13
     - 2063 s
   * - dac_mode (whole IP, every corner)
     - 3
     - 1601 s
   * - dac_modulator (whole IP, 19 µs at tt)
     - 1
     - 1388 s
   * - model (block fits, osc6 and spantop at each corner)
     - 54
     - 1273 s
   * - span
     - 6
     - 1141 s
   * - linearity
     - 3
     - 1041 s
   * - spantop (ten samples at ss and 125 °C)
     - 10
     - 749 s
   * - div2
     - 3
     - 548 s
   * - dac_off (whole IP and the oscillator alone at ff)
     - 2
     - 461 s
   * - dac_power (whole IP at tt)
     - 1
     - 355 s
   * - clkdiv_tran
     - 3
     - 289 s
   * - osc6
     - 3
     - 246 s
   * - tdac_dc, tdac_start, disabled, power, startlow and the rest
     - 52
     - 676 s

fdac_flow took 396 s and tmc_flow 178 s of wall time on up to 4 cores.

The tuning DAC adds most of the rise. tdac and tdacref hold about 750
MOSFETs, and every MOSFET costs about the same per time point whether it
switches or idles: osc6 at tt took 83 s on the oscillator alone and 183 s on
the whole IP with the DAC placed and off (``signoff sim``, one run each,
side by side while other runs shared the machine). The VTUNE-mode benches
therefore run the oscillator without the DAC, and the row dac_off holds the
two within 0.05 % (+0.014 % at ff and 125 °C). The DAC-mode benches run the
whole IP with fdac in Icarus. ngspice cuts trtol from 7 to 1 wherever an
XSPICE device sits, which doubled the time points of every reversal (35,907
against 18,745 for dac_mode at tt), so those decks set ``xtrtol`` to 7, as
every other bench integrates. dac_modulator, one run of 19 µs, is the
longest single run and ends the rows' check: signoff starts it after the
locked rows' benches, about 14 minutes in.

signoff stops a deck's run after 30 minutes unless its bench sets
``minutes``. In two clean-clone CI runs of the same circuits, which passed
in 53.0 and 53.4 minutes, dac_modulator took 27.5 and 28.1 minutes of wall
time, sharing the machine with the other runs and the flows for its first
17 minutes. The project's CI of an earlier commit failed the rows' check
after 59 minutes, and the part of its log on record names no row; a run
this close to the stop is the likely cause, so the bench allows 60 minutes.

The release before took 34.9 minutes, and the one before that 23.1 minutes.
Two changes of that release added the time. clkdiv sits in every
whole-oscillator run, and osc6 at tt, run side by side with and without it,
took 78.7 s and 57.9 s (11,601 against 10,884 time points): the divider's
104 devices make each time point dearer. The modes add the benches div2
(whole oscillator, two runs a corner), clkdiv_tran, tdac_dc, fdac and
fdac_flow (about 4.4 minutes on 4 cores). signoff starts a bench with the
first row that uses it, locked rows first, so div2, clkdiv_tran and
fdac_flow start about 24 minutes into the rows' check and end it. The
sixteen DIV2 changes in the whole oscillator (``make div2-switch``) took 7
to 13 minutes a corner and ran alone at the end of an earlier run of this
circuit, whose rows took 1740 s with it, so they are a record outside CI and
clkdiv_tran makes the same changes on the block alone.

The whole-oscillator benches (every deck that includes benches/fixture.sp)
and the model fit's packet run solve their matrix with KLU. The noise bench
keeps Sparse 1.3, because KLU breaks ``.noise``. Two clean-clone runs of
the previous release's circuit on the same machine, one after the other,
took:

.. list-table::
   :header-rows: 1

   * - Solver of the transient benches
     - Rows
     - Faults
     - Total
     - Bench runs, summed
   * - Sparse 1.3
     - 1318 s
     - 170 s
     - 27.3 min
     - 12,177 s
   * - KLU (previous release)
     - 1075 s
     - 153 s
     - 23.1 min
     - 9,947 s

The summed time adds the wall time of every ngspice run of ``signoff run
signoff/hingeramp.toml`` (the controller's benches and flow are left out),
from the times at which each run folder's deck and log were written. The
frequencies of the two runs agree to five digits. Figures that are small
differences of frequencies move by more: odd_even at ss from -0.027 % to
-0.016 %, drift at tt from -0.002 % to -0.005 %, supply at ss from 0.143 %
to 0.145 %, linearity at ss from 0.0048 to 0.0051 MHz, and cmp_bias at ff
from 0.00018 % to 0.00062 %, each far inside its row. Two osc6 runs at
tt, side by side under the same load, took 68.5 s with KLU and 90.5 s with
Sparse 1.3, and both gave 5.8786 MHz.

Eight benches held most of the work of that release. In its KLU run they summed to:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Summed time
   * - model (block fits, osc6 and spantop at each corner)
     - 54
     - 2180 s
   * - cmpbias (three corners and ten law_spread samples)
     - 13
     - 2038 s
   * - supply (three supplies at three temperatures and each corner)
     - 9
     - 1955 s
   * - span
     - 6
     - 999 s
   * - linearity
     - 3
     - 865 s
   * - spantop (ten samples at ss and 125 °C)
     - 10
     - 689 s
   * - planted faults
     - 21
     - 493 s
   * - osc6
     - 3
     - 221 s

Supply steps inside one run
---------------------------

The plan asked the supply bench to step VDD through 1.62, 1.8 and 1.98 V in
one transient a temperature, with EN once, instead of its three transients.
The bench keeps its three transients, because a step of VDD moves the vtoi
tap, and the tap settles far more slowly than the dwell that would save time.

The input pair of the vtoi OTA has its wells at VDD, and a cancellation
capacitor ties the tap to PBIAS, which follows VDD. A 0.18 V step of VDD in
0.1 µs (read after the fixture's 0.5 Ω) therefore lifts the 42 pF tap by
about 0.23 mV, 0.16 % of its 143 mV at the 6 MHz setting, and the tap
returns with its own time constant of 10 to 15 µs. VREFF, VL, VM, PBIAS and
the bench's IBIAS node, each averaged over four periods, are within 0.01 mV
of their final values 0.3 µs after the step. The frequency follows the tap,
while the two halves of a 2 µs window agree within 0.015 % from 3 µs after
the step on, so the settling test passes long before the figure is true.
Runs of the supply deck with EN at 0.2 µs, one step from 1.62 to 1.8 V at
4.4 µs, where today's runs end, and 40 µs at 1.8 V gave, against today's
separate run at 1.8 V of the same corner (``supply``, schematic blocks,
extracted core):

.. list-table::
   :header-rows: 1

   * - Window of 2 µs ending
     - ss, −40 °C
     - ff, 125 °C
   * - 3 µs after the step
     - +0.148 %
     - +0.107 %
   * - 7 µs after the step
     - +0.127 %
     - +0.042 %
   * - 15 µs after the step
     - +0.100 %
     - −0.033 %
   * - 39 µs after the step
     - +0.068 %
     - −0.090 %
   * - Largest difference of the halves, 3 to 39 µs
     - 0.005 %
     - 0.015 %
   * - Tap before the step, then 39 µs after it
     - 142.690, 142.783 mV
     - 142.878, 142.759 mV

At ff and 125 °C the stepped run passes today's figure about 11 µs after
the step and ends below it, because the tap still carries the kick of EN
4.4 µs after EN (the datasheet's Limitations give this kick from ``make
settle``), and that kick decays beneath the step's. A three-level run with 6 µs
at each level (16.6 µs) gave shifts of 0.30 % at ss and −40 °C and 0.19 % at
ff and 125 °C, against today's 0.088 % and 0.155 %. It took 291 s and 373 s,
more than today's three runs at the same corners (228 s and 268 s, 13.2 µs
simulated), and a dwell that let the tap settle to a tenth of the supply's
own effect would be several times longer still. Today's figures of the row,
from ``signoff sim signoff/hingeramp.toml supply`` on this release (schematic
blocks, extracted core, nine runs, 2223 CPU seconds while other runs shared
the machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - −40 °C
     - 27 °C
     - 125 °C
   * - tt
     - 0.128 %
     - 0.139 %
     - 0.146 %
   * - ss
     - 0.088 %
     - 0.117 %
     - 0.144 %
   * - ff
     - 0.182 %
     - 0.172 %
     - 0.155 %

Model fit runs
--------------

The model bench runs eighteen ngspice runs at each corner, three at a time.
Only the corner's own fit uses vtoi's whole law and its tap pole; the four
runs at shifted supply and temperature give the supply and temperature terms,
which take vtoi's current at the 6 MHz setting alone. The packet run's print
step of 0.05 ns had also set its largest time step, so the 100 ns gaps
between the four comparator events cost as much as the events. The bench now
takes the shifted currents from one operating point (benches/model_current.sp),
sweeps the law in 25 mV steps (51 points) instead of 10 mV, and limits the
packet run's step to 0.5 ns. The runs at tt, with their wall times from the
run folders (three at a time, while other runs shared the machine):

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Before
     - After
   * - model_level.sp, five conditions
     - operating point
     - 0 to 1 s each
     - 0 to 1 s each
   * - model_vtoi.sp, five conditions before, the corner's own after
     - law over VTUNE, tap pole from an AC sweep
     - 8 to 10 s each
     - 4 s
   * - model_current.sp, four shifted conditions
     - operating point at VTUNE = 0.4286 V
     - (not run)
     - 0 to 1 s each
   * - model_packet.sp, five conditions
     - 500 ns, four comparator events
     - 21 to 25 s each
     - 6 to 8 s each
   * - noise.sp
     - operating point and three .noise sweeps
     - 4 s
     - 3 s
   * - osc6.sp
     - 5 µs
     - 75 s
     - 74 s
   * - spantop.sp
     - 2.4 µs
     - 91 s
     - 95 s

The DC sweep of the law costs about 70 ms a point, because ngspice starts a
dynamic gmin stepping at every point. Alone on a core at tt, the packet run
took 21.6 s with the 0.05 ns limit, 9.6 s with 0.2 ns and 7.3 s with 0.5 ns,
and its mean packet moved by at most 1.5·10⁻⁵ (1.650215, 1.650190 and
1.650217 pC). The current into X through each reversal lies on the same
curve with either limit, and the charge of all four reversals reads 6.600907
and 6.600851 pC. The whole-oscillator runs osc6 and spantop now hold three
quarters of the bench, and each is the transistor side of a row. The bench
took, in user and system time of ``signoff sim signoff/hingeramp.toml model``
(schematic blocks, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 332 s
     - 221 s
   * - ss
     - 330 s
     - 203 s
   * - ff
     - 364 s
     - 260 s

Its rows and the terms that moved read:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before and after
     - ss, before and after
     - ff, before and after
   * - f_error_pct (model_agreement, at most 2 %)
     - 0.182, 0.183
     - 0.362, 0.375
     - 0.103, 0.106
   * - top_error_pct (model_top, at most 2 %)
     - 0.635, 0.635
     - 0.870, 0.856
     - 0.032, 0.032
   * - kvco_mhz_v (model_gain at tt, 12.6 to 15.4 MHz/V)
     - 13.547, 13.547
     - 11.082, 11.079
     - 16.685, 16.685
   * - i1_gain_ua_v
     - 22.285, 22.282
     - 20.597, 20.603
     - 24.251, 24.245
   * - supply_pct_v
     - 0.185, 0.194
     - −0.166, −0.164
     - 0.145, 0.126

The supply term is the small difference of two packets 0.18 V apart, about
280 ppm at tt, and the solver's tolerance (``reltol=1e-4``) spreads that
difference by more than the step limit does: the packets at tt gave 295, 278,
271 and 278 ppm with limits of 0.05, 0.1, 0.2 and 0.5 ns. The planted fault
c2_three_units, applied with ``patch -p1`` to a copy of this tree and
extracted with ``make extract``, still fails model_gain at tt with the new
bench: 18.03 MHz/V, a packet of 1.240 pC.

Proposals for the other benches
-------------------------------

CPU seconds of one run move by up to a fifth with the load of the machine:
two osc6 runs at tt side by side took 79 s and 96 s, and the faster one had
more time points. The number of time points that ngspice reports (``No. of
Data Rows`` in the run's log) does not depend on the load, and the figures
below use it.

.. list-table::
   :header-rows: 1

   * - Bench and change
     - Measured
     - Saving
   * - spantop (row span_top_mismatch, ss and 125 °C only): stop at 2.0 µs
       instead of 2.4 µs
     - three mismatch samples run to 4.4 µs: the 1 µs window ending at 2.0 µs
       is within 1.3 kHz of the window ending at 4.4 µs (12.607 to 12.668 MHz),
       and its halves are at most 2.4 kHz apart against 61 to 67 kHz allowed;
       the first edge comes 0.45 µs after EN
     - about a sixth of the bench's 689 s; the model fit runs the same deck at
       ss and −40 °C, where the vtoi OTA needs the 2.4 µs, so the row needs a
       deck or a stop time of its own
   * - osc6: EN at 0.2 µs and stop at 4.2 µs instead of 1 µs and 5 µs, the
       same 3 µs window from 1 µs after EN
     - at tt 10,791 time points instead of 11,601; f 5.87855 against
       5.87853 MHz, drift −0.0023 % against −0.0022 %, odd_even −0.014 %
       against −0.024 %
     - 7 % of each osc6 run, in the bench and in the model fit

cmpbias, span and linearity have no such slack: each window starts at about
the first settled period of the slowest corner that runs the deck, and
cmp_bias, a difference of two runs, is judged at the 0.1 % tolerance.

A window's two halves do not show a slow offset of the tap. After a supply
step (above) they agreed within 0.015 % while the frequency still stood
0.1 % from its final value, and after EN the tap carries the kick that the
row tap_kick bounds at 0.3 mV, up to 0.2 % at the 6 MHz setting, which
decays with the same 10 to 15 µs. The tolerance of the halves bounds the
drift inside a window, not the distance from the settled frequency.

A larger maximum time step does not save time. osc6 at tt with a 4 ns
limit ran only 10 % faster, because the integrator's own error control sets
most steps, and its odd/even figure rose from 0.020 % to 0.150 %.

Earlier clean-clone runs of the same circuit with Sparse 1.3, on a slower
machine of the same size, took 33.6 to 37.9 minutes.

The ``make settle`` record in the datasheet was rerun on this release's
circuit with KLU. The ``make spread`` record (doc/spread.rst) was run with
Sparse 1.3 on the circuit before the change of OUT's hold level and the
divider, and has not been rerun.
