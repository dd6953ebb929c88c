hingeramp datasheet
===================

hingeramp is a charge-packet relaxation oscillator for SKY130 at 1.8 V. It
gives a clock of 1 to 12 MHz, tuned linearly by VTUNE, for the reference of an
audio PLL, and has a test-mode controller for production test. The frequency
is set by a current and a charge packet:

.. math::

   f = \frac{I_1}{2 C_2 V_{REF}}, \qquad I_1 = \frac{2\,V_{TUNE}}{3\,R}

with C2 = 2 pF, VREF = 0.4 V and an effective R of 29.5 kΩ (the R of the
circuit carries 2·I1, so it is a quarter of that), which gives about
14 MHz/V through zero at nominal resistors and capacitors. The loop comparator's delay
and noise do not enter the law.

Operation
---------

The tuning block (vtoi) divides VTUNE by three with a res_high_po divider,
filters the tap with 42 pF and forces the tap voltage across R with an OTA and
an nfet_01v8_lvt pass device. R carries 2·I1, which lowers its noise, and a
low-voltage-cascode PMOS mirror of sixteen input units and eight output units
delivers I1 into the virtual ground X. Four further output units feed a
degenerated 1:3 NMOS mirror that sinks 1.53·I1 from OUT, which carries the
ramp current of C1, of the hold capacitor CL and of about 0.14 pF of wiring,
drains and comparator inputs, and one more unit gives the phase logic its
guard current I1/8.

The core holds the charge-sensing amplifier, a PMOS-input folded-cascode OTA
with a low-voltage-cascode load, together with C1 (4 pF) from OUT to X, the
hold capacitor CL (2 pF) on OUT, C2 (2 pF) and its four reversal switches, so
that one common-centroid MIM array can hold all three capacitors. OUT ramps
down at I1/C1. When OUT falls through VL the
loop comparator fires, and the phase logic reverses C2 between X and VSS. The
plate's VSS-side switch opens first, 0.94 to 1.53 ns before its X-side switch
(``phases_tran`` at ff and ss, schematic). This is bottom-plate sampling: the
packet is frozen when the VSS-side switch opens, and that switch's charge
injection does not depend on the signal. The active phase ACT starts once
the new VSS-side switch has closed. During ACT the lift cell's gated PMOS current I2 of
165 µA lifts OUT, and a timer that charges a MIM capacitor from a bias copy up
to VREF ends ACT, so I2·Tact follows the MIM corner and VREF. The phase logic
fires one reversal per comparator event and re-arms only after ACT has ended
and CMP has stayed low for about 10 ns. If CMP is still high after a guard time
of about 0.4 of a period, timed from I1/8, the logic fires again. The guard
also lifts OUT after any start.

The output comparator (outbuf) compares OUT with VM and gives the raw clock
CLKR, which rises where the ramp crosses VM and is high for about a third of
the period. The output block (clkdiv) passes CLKR to CLK while DIV2 is low.
With DIV2 high it gives CLKR divided by two, from a static master-slave toggle
on CLKR's rising edge, so CLK is high for one raw period and low for the next
and its duty cycle is 50 %. DIV2 is buffered on the IP's own VDD and passes two
flops on CLKR's falling edge, which load from DIV2 while the IP is disabled, so
the first periods after EN are already divided. The output select changes only
while CLKR and the toggle are both low, so a change of DIV2 never gives CLK a
pulse shorter than CLKR's own shortest.

EN is buffered on the IP's own VDD, and every block takes the buffered
enable, so EN may come from any logic rail of 1.62 to 1.98 V. With EN low every
bias is off, the ladder draws no current, X is tied to VREF, OUT is held at VDD,
the switches are parked and CLK is low. When EN rises, the biases and the
amplifier's tail come up for 0.31 to 0.38 µs while X stays tied to VREF and OUT
is held at 0.75·VDD, inside the amplifier's range and near the level from which
OUT ramps in a running period. The reference
filter is bypassed for that time, so the charge that parks OUT comes from the
VREF source. X and OUT are then released together and OUT ramps down to its
first event from there.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - VTUNE
     - in
     - 0 to 1.25 V, 1.35 MΩ to VSS (1.10 to 1.66 MΩ over the resistor corners), tuning bandwidth 10 to 16 kHz
   * - VREF
     - in
     - 0.4 V, filtered on chip by 10 kΩ and 12 pF
   * - IBIAS
     - in
     - 5 µA into an NMOS diode
   * - ICMP
     - in
     - 4 µA, loop comparator bias
   * - EN
     - in
     - logic from any rail of 1.62 to 1.98 V, buffered on VDD; low stops the
       oscillator
   * - DIV2
     - in
     - logic from any rail of 1.62 to 1.98 V, buffered on VDD; high divides
       CLK by two, and it may change while the IP runs
   * - CLK
     - out
     - full-swing clock, rising edge at the VM crossing
   * - TUNESEL
     - in
     - low: VTUNE sets the frequency; high: the frequency word does. Taken
       while EN is low and held while EN is high; keep it steady while EN
       rises
   * - FCW[23:0], FCW_LOAD, SD_MODE[1:0], FCW_ACK
     - in, in, in, out
     - the frequency-word modulator's pins (Frequency-word modulator)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Note
   * - VDD
     - 1.62 to 1.98 V
     - the corners run at 1.8 V (tt), 1.62 V (ss) and 1.98 V (ff)
   * - Temperature
     - −40 to 125 °C
     - tt at 27 °C, ss at −40 °C, ff at 125 °C
   * - VREF
     - 0.4 V
     - f is inversely proportional to VREF: a 1 % error in VREF moves f by 1 %
   * - IBIAS, ICMP
     - 5 µA, 4 µA
     - ICMP may fall to 2 µA with no change of frequency (row cmp_bias)
   * - VTUNE source
     - 0 to 1.25 V
     - drives the 1.35 MΩ divider; its own resistance adds to the tap pole

Apply VTUNE and VREF before you raise EN. The benches start from an operating
point with both at their DC values, and drive EN from a fixed 1.8 V source
through 1 kΩ with 1 ns edges.

EN's input buffer switches between 0.63 and 0.76 V over the corners and
supplies. The levels below hold at every case that ``bias_dc`` was run at
(tt at 1.8 V; ss and ff at 1.62 and 1.98 V; schematic).

.. list-table::
   :header-rows: 1

   * - Level
     - Value
     - Note
   * - VIL
     - at most 0.52 V
     - lowest input still read as low (ff, 1.62 V)
   * - VIH
     - at least 0.82 V
     - highest input still read as high (ss, 1.98 V)
   * - Input current
     - 0.0016 µA
     - EN at 1.62 V on a 1.98 V supply, ff, 125 °C

Characteristics
---------------

The table lists every row of the specification and the project's own rows,
with the figure nearest its limit at each corner. It is generated from the
last ``make check`` (``signoff run`` on signoff/hingeramp.toml and
signoff/core.toml) by ``make datasheet-table``. The Netlist column says where a
figure comes from: the whole oscillator on transistors with the core as
extracted from its layout and every other block from its schematic, the
extracted core alone, the real-number model against the transistors, or the
test-mode controller's logic. The Status column says whether every figure is
within its limit. Rows judged at one corner show a dash at the others. The corners are tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, resistors and
capacitors high) and ff (1.98 V, 125 °C, resistors and capacitors low).

.. include:: characteristics.rst

Under mismatch (10 samples at tt, in the same sign-off run as the table),
halving ICMP moves the 12 MHz frequency by at most 0.0085 %, and at ss and
125 °C the top of the range stays at 12.52 MHz or more in every sample. The
frequency at the 12 MHz setting spreads by σ/mean = 1.08 %, so the own row
law_spread (at most 1.0 %) is not met; signoff/pending lists it. Over 30
samples of an earlier build, before clkdiv and the tuning DAC were in the
netlist (``make spread``, doc/spread.rst), the spread was 0.62 %, with a 90 %
interval of 0.51 to 0.79 %.

.. figure:: law.png

   Frequency against VTUNE of the model fitted at each corner
   (``make model-records``, records/model/law.csv; ``make plots``).

.. figure:: startup.png

   Start-up after EN at tt, at the 6 MHz setting: the whole oscillator on
   transistors with the extracted core, from the model fit's own run
   (``make model-records``, build/model; ``make plots``).

Real-number model
-----------------

model/hingeramp.sv is a real-number SystemVerilog model of the oscillator
that runs in Icarus. It reads like the law:

.. math::

   f = \frac{I_1(v)}{Q}\,\bigl(1 + K_V (V_{DD} - V_{DD0})\bigr)\bigl(1 + K_T (T - T_0)\bigr),
   \qquad I_1(v) = G_1 v + G_2 v^2 + I_0

where v is VTUNE through the first-order tap pole of time constant τ. EN low
stops the clock at once and holds CLK low; the first CLK rise comes STARTUP
after EN rises. Each period carries white jitter, T·(1 + J·n) with n normal
from a seeded generator.

The bench ``model`` fits these parameters at each corner through the
corner's own simulations of the blocks, on the extracted core: I1 over VTUNE
from vtoi with X held at the amplifier's own level, the tap pole from the
tuning current's 3 dB frequency, the packet Q from four reversals of the
core against a held X, K_V and K_T from the same runs at ±0.09 V and ±25 °C,
start-up and duty from a run of the whole oscillator at the 6 MHz setting,
and J from the noise estimate at 12 MHz taken as white frequency noise. It
then runs the model and compares it with that oscillator run (row
model_agreement), and reads the model's gain as a tester would (row
model_gain). The packet run drives the reversals with the phase logic itself,
so the ground-side switch opens first, as in the circuit. The fits below
(records/model/fit.csv) are those of the final CI's sign-off run, copied to
build/model and read by ``python3 -m hingeramp.model_records --reuse``:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - G1, tuning gain of I1
     - 22.29 µA/V
     - 20.59 µA/V
     - 24.25 µA/V
   * - G2, curvature
     - 0.070 µA/V²
     - −0.045 µA/V²
     - 0.073 µA/V²
   * - I0, I1 at VTUNE = 0
     - 154 nA
     - 79 nA
     - 226 nA
   * - Q, packet
     - 1.650 pC
     - 1.855 pC
     - 1.458 pC
   * - τ, tap pole
     - 12.54 µs
     - 15.23 µs
     - 10.25 µs
   * - K_V, supply
     - 0.18 %/V
     - −0.17 %/V
     - 0.14 %/V
   * - K_T, temperature
     - −448 ppm/°C
     - −307 ppm/°C
     - −633 ppm/°C
   * - Start-up
     - 0.62 µs
     - 0.72 µs
     - 0.52 µs
   * - CLK duty cycle
     - 0.33
     - 0.31
     - 0.36
   * - J, period jitter
     - 469 ppm
     - 440 ppm
     - 521 ppm
   * - Model against transistors, 6 MHz setting
     - 5.889 / 5.879 MHz
     - 4.798 / 4.781 MHz
     - 7.294 / 7.287 MHz
   * - Model against transistors, VTUNE = 1.25 V
     - 17.04 / 16.93 MHz
     - 13.89 / 13.77 MHz
     - 21.03 / 21.03 MHz

Over 10,000 periods at the 6 MHz setting the model's period jitter is 79 ps
rms at tt, 91 ps at ss and 72 ps at ff (records/model/jitter.csv).

The model holds to the transistors within 0.37 % at the 6 MHz setting (row
model_agreement) and within 0.87 % at VTUNE = 1.25 V, against the settled
transistors at the same corner (row model_top). The 4.5 % gap at the top of
the range at ss that an earlier release listed here was the transistors'
unsettled run, not the model. The model's K_T is a straight line fitted
±25 °C around the corner, so its frequencies at the far end of the
temperature range are an extrapolation.

.. figure:: conditions.png

   Frequency of the fitted model against supply and temperature at the 6 MHz
   setting (``make model-records``, records/model/conditions.csv).

.. figure:: noise_terms.png

   Phase-noise terms of the .noise estimate at 12 MHz, tt, from the model
   fit's own noise run (``make model-records``; ``make plots``). The goal of
   −103 dBc/Hz is not met.

Test-mode controller
--------------------

rtl/tmc.sv is synthesisable SystemVerilog for sky130hd. A rising TEST starts
a measurement: the controller counts CLK rising edges while a window of
NREF = 1024 reference cycles is open, saturates at 65535, compares the count
with LIMIT_LO and LIMIT_HI, and shifts out the count and a pass flag on SDO,
then raises DONE.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - REF_CLK
     - in
     - tester reference, up to 50 MHz
   * - RST_N
     - in
     - asynchronous assert, synchronous release in each clock domain
   * - TEST
     - in
     - starts a measurement on its rising edge; a rise during a measurement is ignored
   * - OSC_CLK
     - in
     - hingeramp CLK, up to 40 MHz
   * - LIMIT_LO, LIMIT_HI
     - in [15:0]
     - pass if LIMIT_LO ≤ count ≤ LIMIT_HI
   * - SDO
     - out
     - low until the frame, then count[15] to count[0] and the pass flag
   * - DONE
     - out
     - high after the frame, until a few REF_CLK cycles after the next TEST rise, or RST_N

The frame is 17 bits, one a reference cycle: SDO changes on REF_CLK rising
edges, and DONE rises on the edge after the pass flag. If you sample SDO and
DONE together once a reference cycle, on REF_CLK rising or falling edges, the
frame is the 17 samples before the one on which DONE is first seen high,
count[15] first and the pass flag last. After DONE, SDO holds the pass flag.
TEST passes a two-flop synchroniser and an edge detector, so DONE falls two
REF_CLK rising edges after the first one that samples TEST high.

The window and a two-bit Gray-coded token enter the oscillator domain through
two-flop synchronisers as a four-phase request, and the frozen count comes
back with the token echoed. A result counts only after the oscillator domain
has acknowledged this measurement's open window and then closed it, so a
stopped oscillator's frozen echo never passes, also when the token comes round
again. If no result arrives within 1024 reference cycles of the window's end,
or the window cannot open within 1024 cycles because the oscillator domain is
still in reset or busy, the count reads 0 and pass is 0. A dead oscillator
therefore fails instead of hanging the tester, while a good part down to
150 kHz at a 50 MHz reference still answers. At 7 MHz and a 50 MHz reference
DONE comes about 1060 reference cycles after TEST rises; the longest
measurement is about 3300 cycles.

The controller's benches (bench ``tmc``) are a self-checking SystemVerilog
bench and a cocotb bench, both around the model at its design law, and an
Icarus test of the outputs after reset. Their cases cover pass and fail
limits, saturation, a dead oscillator, a stopped oscillator retried through
the whole token cycle, the two-level gain sequence with the tap pole, references
at 25 and 100 times the oscillator frequency, the slowest good part at 150 kHz,
an oscillator stopped mid-window and restarted, and TEST raised during a
measurement.

The controller goes through the kit's stock OpenROAD flow on sky130hd (bench
``tmc_flow``, ``flow/run.sh``) with the slow (ss, 100 °C, 1.60 V) and fast
(ff, −40 °C, 1.95 V) Liberty corners, REF_CLK at 20 ns and OSC_CLK at 25 ns,
a 5 % derate and a hold margin of 0.1 ns. Each crossing between the two clocks
is bounded to 20 ns of data path, so the frozen count lands before it is
read. The routed block has 637 cells (5,328 µm² of cells, 85 flip-flops) in an
11,628 µm² die; its slack, one corner at a time on parasitics extracted from
the routed layout, is given in the table of characteristics (rows tmc_*).

Tester procedure
----------------

Use a reference of 1 MHz: the window is then 1.024 ms and the count is the
frequency in kHz times 1.024, well below saturation at the top of the range.

1. Hold RST_N low, start REF_CLK, apply VDD, VREF, IBIAS and ICMP, hold DIV2
   low, set VTUNE to 0.3 V and raise EN. Release RST_N. The
   controller counts the undivided CLK, so the limits below hold only with
   DIV2 low.
2. Wait at least 150 µs. The VTUNE tap settles with a time constant of up to
   15 µs (the 10.5 kHz pole at ss), so a count started right after a step
   reads the gain low, as the controller's benches show with a 50 MHz
   reference and no wait.
3. Set LIMIT_LO and LIMIT_HI, raise TEST, wait for DONE to fall and then rise
   again (after RST_N, DONE is already low). Read the count and the pass flag
   from SDO. Lower TEST.
4. Step VTUNE to 0.7 V, wait at least 150 µs, and read the second count as in
   step 3.
5. The tuning gain is

   .. math::

      K = \frac{(N_{0.7} - N_{0.3})\, f_{REF}}{N_{REF} \cdot 0.4\ \mathrm{V}}

The model gives these readings at a 1 MHz reference (bench ``model`` at each
corner, in the sign-off run of the final CI):

.. list-table::
   :header-rows: 1

   * - Reading
     - tt
     - ss
     - ff
     - Limits for a good part
   * - Count at VTUNE = 0.3 V
     - 4248
     - 3453
     - 5273
     - 3370 to 5400
   * - Count at VTUNE = 0.7 V
     - 9797
     - 7992
     - 12108
     - 7810 to 12390
   * - Gain K
     - 13.55 MHz/V
     - 11.08 MHz/V
     - 16.69 MHz/V
     - 10.8 to 17.1 MHz/V

The limits for a good part are the model's corner readings widened by three
times an earlier release's law_spread figure, σ/mean = 0.76 %. The present
law_spread figure is 1.08 % (see Characteristics), so the limits are about
two sigma of the present spread: at ss the readings sit 2.3 to 2.6 % above the
lower limits, and some good parts can fail.
The gain under mismatch was not simulated. Within the tuning gain's own row
(12.6 to 15.4 MHz/V) only the typical corner is judged, because the law of
about 14 MHz/V is stated for nominal resistors and capacitors.

Divide-by-two output
--------------------

With DIV2 high, CLK is the raw clock divided by two, high for one raw period
and low for the next, so its duty cycle is 50 % whatever the raw clock's own
duty of about a third. You may set DIV2 before EN, and the first periods
after enable are then already divided. You may also change DIV2 while the IP
runs. The change takes effect within five raw periods and never gives CLK a
pulse shorter than the raw clock's shortest. The frequency on CLK is then
half the law's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Bench
   * - Duty cycle at the 6 MHz setting
     - 50.008 %
     - 50.008 %
     - 50.013 %
     - ``div2``
   * - Duty cycle at VTUNE = 1.25 V
     - 50.033 %
     - 50.034 %
     - 50.028 %
     - ``div2``
   * - First CLK edge after EN, DIV2 high, 6 MHz setting
     - 0.62 µs
     - 0.72 µs
     - 0.52 µs
     - ``div2``
   * - Rise and fall delay difference of the divided path
     - 12 ps
     - 28 ps
     - 9 ps
     - ``clkdiv_tran``
   * - Raw periods to take a DIV2 change, worst of sixteen
     - 3.5
     - 3.5
     - 3.5
     - ``clkdiv_tran``
   * - Shortest CLK pulse less the raw clock's shortest
     - 90 ps
     - 188 ps
     - 50 ps
     - ``clkdiv_tran``

The ``div2`` figures are of the whole oscillator with the extracted core, and
the ``clkdiv_tran`` figures of clkdiv alone, fed with a 12 MHz raw clock of a
third high through kit inverters and loaded as CLK is, all from the
sign-off run of the final CI.

Tuning DAC
----------

With TUNESEL high the part runs in DAC mode. A current DAC sets the current
into vtoi's mirror input, and vtoi's amplifier and R are off, so I1, the OUT
sink and the guard current all follow the DAC, and

.. math::

   I_1 = \frac{\text{code} \cdot V_{REFF}}{128\,R_D}, \qquad
   f = \frac{I_1}{2 C_2 V_{REF}} \approx \frac{\text{code}}{256\,R_D C_2}

with the code in LSB: four units of 16 LSB carry VREFF/R_D, and the mirror
gives I1 as half its input. VREF cancels, and R_D (110 kΩ, res_high_po) and
C2 set the law: 17.25 MHz full scale at tt (``tdac_dc``), an LSB of about
16.8 kHz. tdacref forces VREFF across R_D with a copy of the vtoi
amplifier and gives the units' gate and cascode lines VGN and VCN; it is on
only while EN and the latched mode are both high. tdac has 63 thermometer
units of 16 LSB and a binary segment of 8, 4, 2 and 1 LSB, split from one
unit by sixteen cascodes. Each unit is a cascoded NMOS sink steered between
the mirror input and a dump node that sixteen mirror units load like the
mirror input, so a unit's current does not depend on the code. Steered units
draw full scale at every code. The frequency-word modulator fdac (next
section) gives the code from its output flops through a driver pair a unit.

After EN the DAC's lines start from VSS and carry about 40 pF of gates, so
tdacref starts in two timed phases: a boosted mirror charges VGN and VCN for
about 0.15 µs, and then 28 extra replica units at the units' own current
density settle them before they are switched away.

The figures below are from the ``signoff run`` of this release's clean-clone
CI: the whole IP (schematic blocks, extracted core) with fdac in Icarus, at
the corner named, except dac_ref_start, which runs tdacref, tdac, vtoi and
bias alone.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - Limit
     - tt
     - ss
     - ff
   * - First CLK edge after EN, 6 MHz word (dac_startup)
     - at most 2 µs
     - 0.625 µs
     - 0.673 µs
     - 0.642 µs
   * - Frequency at word 1023 (dac_top)
     - at least 12 MHz
     - 17.15 MHz
     - 13.93 MHz
     - 21.45 MHz
   * - f at k + ½ against the midpoint of k and k + 1, first order (dac_fraction)
     - within ±0.1 LSB
     - −0.030 LSB
     -
     -
   * - LSB at the 6 MHz word
     -
     - 16.81 kHz
     -
     -
   * - Period from which a 64-LSB step is within 0.1 % (dac_step)
     - at most 6
     - 2
     -
     -
   * - Odd against even periods at the 6 MHz word (odd_even_dac)
     - within ±0.1 %
     - 0.023 %
     -
     -
   * - Duty of the divided CLK in DAC mode (div2_duty_dac)
     - 49.5 to 50.5 %
     - 50.01 %
     -
     -
   * - Supply power at the 12 MHz word, bench currents included (dac_power_analog)
     - at most 0.70 mW
     - 0.669 mW
     -
     -
   * - The same with fdac's 0.026 mW (goal dac_power_mw)
     - at most 0.70 mW
     - 0.695 mW
     -
     -
   * - 6 MHz setting with the DAC placed and off, against the oscillator
       alone (dac_off)
     - within ±0.05 %
     -
     -
     - +0.014 %
   * - I1 within 1 % after EN, DAC and vtoi alone (dac_ref_start, not met)
     - at most 0.5 µs
     - 0.69 µs
     - 0.94 µs
     - 0.88 µs

DNL, INL and monotonicity over all 1024 codes, from every unit's current at
one operating point (``tdac_dc``), are in the characteristics table. At the
top word, where the period is shortest, the odd and even periods differ by
0.10 % at tt and 0.06 % at ss and ff (``dac_mode``); no row holds them there. The DAC's own start limits the
first periods in DAC mode: I1 reaches 1 % of its final value 0.69 µs after EN
at tt and 1.15 µs at ss and 125 °C (``tdac_start``), later than the 0.5 µs
that the project holds it to. In the run of ``dac_modulator`` at tt the
frequency over blocks of eight periods reads 6.126 MHz in the first block
after EN, 6.0197 MHz 2.1 µs after EN and 6.0229 MHz from 4.8 µs on, so the
last 0.05 % settles over about 3 µs; the fraction's window before the first
load still holds part of it, about 0.03 LSB of the −0.030 LSB.

Frequency-word modulator
------------------------

rtl/fdac.sv is synthesisable SystemVerilog for sky130hd that turns a
frequency word into the tuning DAC's code in DAC mode. A 24-bit word of 10
integer and 14 fraction bits goes through a first-order or MASH-1-1
sigma-delta modulator with an LFSR dither bit (x^15 + x^14 + 1, seed 1) at
the LSB of the first accumulator, which carries 4 bits below the word's LSB,
so the dither moves the mean by 2^-19 only. The code is clamped to 1 to 1023,
since a code of zero stops the oscillator for good, and decoded into 63
thermometer units of 16 LSB and 4 binary LSBs. The code changes in whole
LSBs only, so in first order the mean of codes k and k + 1 lands on the
midpoint of their frequencies whatever the DAC's step there.

fdac takes the raw clock CLKR, which runs in both output modes, and makes
its DAC clock from it with a prescaler: the DAC clock is CLKR / 4, and its
first edge is the first CLKR edge after EN. The DAC clock runs only while EN
is high in DAC mode; in VTUNE mode it stands still and the outputs with it.

While EN is low, latches follow TUNESEL, SD_MODE, FCW and FCW_LOAD, and the
outputs follow them without a clock: DAC_MODE is TUNESEL, FCW_ACK is
FCW_LOAD, and THERM and BIN carry the word's integer part, clamped to 1 or
more. So the oscillator starts in the selected mode at the selected word.
EN rising closes the latches: the mode and SD_MODE are held until EN falls,
and a change of TUNESEL or SD_MODE while running takes effect at the next
enable. The first DAC edge takes the latched word over into the modulator
and the output flops, and from the second edge on THERM, BIN and FCW_ACK come
from flops that retime them, since tdac has no latches. No flop loads a
variable asynchronously: EN low clears the modulator's flops to constants.
The word register and the 63 thermometer flops are clocked only on the DAC
edges that change them, through clock gates of a latch, transparent while
the DAC clock is low, and an AND gate.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Notes
   * - CLKR
     - in
     - raw clock from outbuf, 1 to about 18 MHz; the DAC clock is CLKR / 4
   * - EN
     - in
     - low: the latches follow the pins and the outputs follow the latches
       (code of the word's integer part, clamped to 1 or more;
       FCW_ACK = FCW_LOAD; DAC_MODE = TUNESEL), and the modulator is cleared;
       rising: the pins are held as latched
   * - TUNESEL
     - in
     - low: VTUNE sets the frequency; high: the word does; followed while EN is
       low, held while EN is high; keep it steady while EN rises
   * - FCW[23:0]
     - in
     - word, 10 integer and 14 fraction bits; while running, hold it from the
       FCW_LOAD toggle until FCW_ACK follows
   * - FCW_LOAD
     - in
     - either edge loads FCW while running, through two synchroniser flops
   * - SD_MODE[1:0]
     - in
     - 0 off (code = integer part), 1 first order, 2 MASH-1-1, 3 behaves as 2;
       followed while EN is low, held while EN is high
   * - THERM[62:0], BIN[3:0]
     - out
     - code[9:4] as a thermometer, code[3:0] binary; from flops after the
       second DAC edge, each change within 20 ns of a DAC edge
   * - FCW_ACK
     - out
     - FCW_LOAD's level once the word is taken, 2 to 3 DAC edges after the
       toggle; the code follows one DAC edge later
   * - DAC_MODE
     - out
     - TUNESEL as latched; drives vtoi's TUNESEL and enables the DAC reference

Keep the word within the legal range of its mode. Outside it the clamp keeps
the code legal, but the mean code is no longer the word.

.. list-table::
   :header-rows: 1

   * - SD_MODE
     - Codes at integer part k
     - Legal words
   * - 0, off
     - k
     - 1.0 to 1023.99994
   * - 1, first order
     - k and k + 1
     - 1.0 to 1022.99994
   * - 2 and 3, MASH-1-1
     - k − 1 to k + 2
     - 2.0 to 1021.99994

Set TUNESEL, SD_MODE and the word while EN is low; they are taken at once,
so the first code after enable is the word's. To load a word while running,
set FCW, toggle FCW_LOAD and wait until FCW_ACK equals FCW_LOAD before you
change FCW again. To change the mode, take EN low, set TUNESEL and raise EN
again.

The benches (bench ``fdac``, tb/fdac_run.py) are a self-checking
SystemVerilog bench, a cocotb bench and an Icarus reset test. Their cases
cover the outputs while EN is low and before the first DAC edge, the load and
its echo, each SD_MODE and SD_MODE held while running, the mean code within
2^-16 of the word over 2^18 DAC edges, the clamp at words 0, 1, 1022.75 and
1023.5, TUNESEL changed while running and taking effect at the next enable,
the DAC clock standing still in VTUNE mode, and a word loaded mid-period. The
modulator goes through the stock OpenROAD flow (bench ``fdac_flow``,
``flow/run.sh fdac``) at the controller's corners, derate and hold margin,
with CLKR at 18 MHz and the DAC clock generated on the gate after the
prescaler. The latches are timed as closed: their D is checked at the
closing edge and their Q launched by the opening one. Host inputs are timed
as if launched a quarter DAC period after a DAC edge while running, and
outputs are due half a DAC period after it. After the flow the same bench
runs the SystemVerilog bench on the routed gate-level netlist with the kit's
cell models (functional, unit-delay flops) and prints its failed checks, and
it prints the power of the routed design at tt from OpenSTA, with the
switching of every pin taken from an Icarus run of that netlist at the 12 MHz
word. The figures below are from ``signoff sim`` of ``fdac_flow`` at tt on
this RTL; the rows at CLKR / 2 and CLKR come from the same bench on copies of
it with the prescaler set so, and show why the DAC clock is CLKR / 4.

.. list-table::
   :header-rows: 1

   * - fdac_flow figure
     - Limit
     - Value
   * - Router violations (fdac_routed)
     - at most 0
     - 0
   * - Setup slack, slow corner, 5 % derate (fdac_setup_slow)
     - at least 0 ns
     - 53.16 ns
   * - Hold slack, slow corner (fdac_hold_slow)
     - at least 0 ns
     - 0.578 ns
   * - Setup slack, fast corner, 5 % derate (fdac_setup_fast)
     - at least 0 ns
     - 54.32 ns
   * - Hold slack, fast corner (fdac_hold_fast)
     - at least 0 ns
     - 0.137 ns
   * - Failed checks of the bench on the routed netlist (fdac_bench_netlist)
     - at most 0
     - 0
   * - Power at tt, 12 MHz CLKR, word 702.5, MASH-1-1 (fdac_power)
     - at most 0.030 mW
     - 0.0261 mW

.. list-table::
   :header-rows: 1

   * - DAC clock
     - fdac power at tt, 12 MHz CLKR, word 702.5, MASH-1-1
   * - CLKR / 4
     - 0.0261 mW
   * - CLKR / 2
     - 0.0434 mW
   * - CLKR
     - 0.0866 mW

Integration
-----------

Supply and bias
   The oscillator draws 0.621 mW at the 12 MHz setting (tt, bench
   ``power``). Its frequency moves by at most 0.18 % over 1.62 to 1.98 V. VREF sets the packet
   directly, so take it from a quiet reference; IBIAS and ICMP are 5 µA and
   4 µA currents into the IP.

VREF and ground
   The packet is 2·C2·VREF referred to the IP's VSS, so a voltage between the
   ground of the VREF source and the IP's VSS enters the law as a VREF error:
   1 mV moves f by 0.25 %. Return the VREF source to the IP's VSS, and route the
   two together.

Bench currents with EN low
   The disabled current below does not include IBIAS and ICMP: with EN low they
   still flow into the IP's diodes to VSS (9 µA). Switch both off at their
   source while EN is low.

Enable transient
   In the 0.31 to 0.38 µs after EN rises, a divider that holds OUT at
   0.65·VDD draws about 225 µA from VDD. Allow for it in the supply's
   decoupling if you enable the IP often.

Tuning bandwidth
   VTUNE drives a divider of about 1.35 MΩ (1.10 to 1.66 MΩ over the
   resistor corners) whose tap is filtered with 42 pF, a pole of 10.5 kHz at
   ss, 12.6 kHz at tt and 15.2 kHz at ff (``vtoi_dc``, schematic). Place the
   PLL's loop bandwidth well below it, and count its phase lag in the loop's
   margin.

EN
   With EN low every bias is off, the switches are parked, OUT is held at VDD
   and CLK is low. After EN rises on an IP that has been held disabled, as
   every bench starts it from an operating point with EN low, the first CLK
   edge comes in 0.52 to 0.72 µs at the 6 MHz setting, and no CLK period at
   the 12 MHz setting is shorter than 0.99 of the settled one at the three
   corners and in ten mismatch samples at tt (``cmpbias``). A short EN-low
   pulse, such as 50 ns at ss, gives disturbed first periods; no bench of the
   project runs such a restart. From 1.5 µs after EN the frequency is within
   0.1 % of its value 20 µs later (see Limitations). Apply VTUNE at least 150 µs before
   you rely on the frequency.

Disabled current
   With EN low the IP draws under 0.01 µA at tt and ss and 0.91 µA of leakage
   at ff and 125 °C (bench ``disabled``, extracted core), besides the bench
   currents (see above).

Clock load
   The benches load CLK with an inv_2 and an inv_4 of sky130_fd_sc_hd and
   20 fF. Buffer CLK before a larger load.

Limitations
-----------

When EN rises, the vtoi OTA's input pair kicks the 42 pF tap. Two
cancellation capacitors take most of it out, and the largest move is 0.22 mV
at tt, 0.18 mV at ss and 0.29 mV at ff over VTUNE = 0.04, 0.43 and 1.25 V
(``vtoi_enable``, schematic), within the project's own limit of 0.3 mV but
above its design target of 0.15 mV. In the whole oscillator the tap moves a
little more, up to 0.33 mV at ff (``make settle``), and the kick then decays
with the tap's time constant of 10 to 15 µs. The frequency follows the tap,
and the ``make settle`` runs of this release (24 µs after EN at the 6 MHz
setting, extracted core, with OUT waiting at 0.75·VDD and the divider in
place) show how little is left:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.5 to 3.5 µs after EN
     - Last 4 µs
     - Largest tap move
   * - tt
     - 5.8785 MHz
     - 5.8773 MHz
     - 0.21 mV
   * - ss
     - 4.7807 MHz
     - 4.7829 MHz
     - 0.18 mV
   * - ff
     - 7.2866 MHz
     - 7.2801 MHz
     - 0.33 mV

Every frequency figure of the benches is taken from a window whose two halves
agree within 0.1 % (within a tenth of the row's margin for the span ends and
the linearity runs), and a window that does not is reported as unsettled.

Under local mismatch the virtual ground X misses VREF at a reversal by up to
2.06 mV at ff, 2.21 mV at tt and 2.66 mV at ss (``review_core``, the ten
default samples of ``signoff sim``, extracted core), a static error that
shifts the law like a VREF error and enters the law_spread row. The project's
own item sink_spread (2 mV in every sample) is not met after three recorded
attempts.

The phase-noise estimate reads −95.79 dBc/Hz at 100 kHz from 12 MHz at tt
(``noise``), against the project's own −96 dBc/Hz and the specification's
goal of −103 dBc/Hz. It is an estimate from ``.noise``, because ngspice has
no periodic noise analysis.

Layout
------

The core is drawn (layout/core.tcl, 149.1 µm by 229.1 µm, 34,155 µm²). Its
MIM units form one 4 × 4 common-centroid array inside a ring of dummies, and
the amplifier's input pair is split into four cross-coupled quarters. The
other blocks are simulated from their schematics.

.. figure:: core_layout.png

   The drawn core: transistor rows at the bottom, the MIM array at the top
   and the metal3 bus on the left (``make layout-plot``).
