hingeramp datasheet
===================

hingeramp is a charge-packet relaxation oscillator for SKY130 at 1.8 V. It
gives a clock of 1 to 12 MHz, tuned linearly by VTUNE, for the reference of an
audio PLL. The frequency is set by a current and a charge packet:

.. math::

   f = \frac{I_1}{2 C_2 V_{REF}}, \qquad I_1 = \frac{2\,V_{TUNE}}{3\,R}

with C2 = 2 pF, VREF = 0.4 V and R = 29.5 kΩ, which gives about 14 MHz/V
through zero at nominal resistors and capacitors. The loop comparator's delay
and noise do not enter the law.

Operation
---------

The tuning block (vtoi) divides VTUNE by three with a res_high_po divider,
filters the tap with 15 pF and forces the tap voltage across R with an OTA and
an nfet_01v8_lvt pass device. A low-voltage-cascode PMOS mirror with a gain of
two delivers I1 into the virtual ground X. Two further copies sink 1.53·I1
from OUT, which carries the ramp current of C1, of the hold capacitor CL and
of about 0.14 pF of wiring, drains and comparator inputs, and give the phase
logic its guard current I1/8.

The core holds the charge-sensing amplifier, a PMOS-input folded-cascode OTA
with a low-voltage-cascode load, together with C1 (4 pF) from OUT to X, the
hold capacitor CL (2 pF) on OUT, C2 (2 pF) and its four reversal switches, so
that one common-centroid MIM array can hold all three capacitors. OUT ramps
down at I1/C1. When OUT falls through VL the
loop comparator fires, and the phase logic reverses C2 between X and VSS. X-side
switches open before the VSS-side ones move. The active phase ACT starts once
the new VSS-side switch has closed. During ACT the lift cell's gated PMOS current I2 of
165 µA lifts OUT, and a timer that charges a MIM capacitor from a bias copy up
to VREF ends ACT, so I2·Tact follows the MIM corner and VREF. The phase logic
fires one reversal per comparator event and re-arms only after ACT has ended
and CMP has stayed low for about 10 ns. If CMP is still high after a guard time
of about 0.4 of a period, timed from I1/8, the logic fires again. The guard
also lifts OUT after any start.

The output comparator (outbuf) compares OUT with VM and drives CLK, which
rises where the ramp crosses VM.

With EN low every bias is off, the ladder draws no current, X is tied to VREF,
OUT is parked at VDD, the switches are parked and CLK is low. After EN rises
OUT ramps down from VDD to its first event.

Layout
------

The core is drawn (layout/core.tcl, 148.3 µm by 221.4 µm, 32,833 µm²). Its
MIM units form one 4 × 4 common-centroid array inside a ring of dummies, and
the amplifier's input pair is split into four cross-coupled quarters. The
other blocks are simulated from their schematics.

.. figure:: core_layout.png

   The drawn core: transistor rows at the bottom, the MIM array at the top
   and the metal3 bus on the left (``make layout-plot``).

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
     - 0 to 1.25 V, at least 1 MΩ, tuning bandwidth 25 to 50 kHz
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
     - 1.8 V logic; low stops the oscillator
   * - CLK
     - out
     - full-swing clock, rising edge at the VM crossing

Apply VTUNE and VREF before you raise EN. The benches start from an operating
point with both at their DC values.

Characteristics
---------------

The figures below come from the ``signoff run signoff/hingeramp.toml`` of
``make check``. The core (amplifier, C1, CL, C2 and its switches) is the
extracted layout; every other block is its schematic.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - ss
     - ff
     - Limit
   * - Frequency, 6 MHz setting
     - VTUNE = 0.4286 V
     - 5.882 MHz
     - 4.797 MHz
     - 7.261 MHz
     - 5.7 to 6.3 MHz (tt), 4 to 9 MHz
   * - Frequency, top of range
     - VTUNE = 1.25 V, lower of −40 and 125 °C
     - 16.02 MHz
     - 12.71 MHz
     - 21.16 MHz
     - at least 12 MHz
   * - Frequency, bottom of range
     - VTUNE = 0.04 V, higher of −40 and 125 °C
     - 0.610 MHz
     - 0.482 MHz
     - 0.802 MHz
     - at most 1 MHz
   * - Tuning gain
     - best-fit line, 2 to 12 MHz
     - 13.6 MHz/V
     - 11.2 MHz/V
     - 16.7 MHz/V
     -
   * - Linearity
     - largest deviation from the line, 2 to 12 MHz
     - 0.0036 MHz
     - 0.0441 MHz
     - 0.0013 MHz
     - at most 0.3 MHz
   * - Supply sensitivity
     - 6 MHz, 1.62 to 1.98 V, worst temperature
     - 0.11 %
     - 0.45 %
     - 0.11 %
     - at most 1.5 %
   * - Comparator bias sensitivity
     - 12 MHz, ICMP 4 to 2 µA
     - 0.0007 %
     - 0.0007 %
     - 0.0007 %
     - at most 0.5 %
   * - Start-up
     - EN to first CLK edge, 6 MHz setting
     - 0.63 µs
     - 0.74 µs
     - 0.52 µs
     - at most 2 µs
   * - Power
     - 12 MHz setting, bias currents included
     - 0.565 mW
     -
     -
     - at most 0.75 mW
   * - Disabled current
     - EN low, bench currents excluded
     - 0.004 µA
     - 0.002 µA
     - 0.80 µA
     - at most 1 µA (own row)
   * - Phase noise estimate
     - L(100 kHz) at 12 MHz, from .noise
     - −92.2 dBc/Hz
     - −92.7 dBc/Hz
     - −91.3 dBc/Hz
     - −103 dBc/Hz (goal, not met)

The tuning gains come from the linearity runs at the three corners. The
corners are tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, resistors and capacitors
high) and ff (1.98 V, 125 °C, resistors and capacitors low). Under mismatch
(10 samples at tt), halving ICMP moves the 12 MHz frequency by at most
0.036 %, the frequency at the 12 MHz setting spreads by σ/mean = 1.47 %
(limit 1.5 %), and at ss and 125 °C the top of the range stays at 12.47 MHz
or more in every sample. The odd and even periods differ by 0.012 % at tt,
0.005 % at ss and 0.022 % at ff.

.. figure:: osc6_tt.png

   OUT and CLK after EN at the 6 MHz setting, tt, extracted core
   (``make sim``; the plot is written by ``hingeramp.plot``).

Limitations
-----------

When EN rises, the vtoi OTA's input pair still kicks the 15 pF tap by about
1 mV (1.05 mV at tt, 0.90 mV at ss, 1.21 mV at ff at the 6 MHz setting,
``vtoi_enable``, schematic), which then decays with the tap's 4.5 µs time
constant. The frequency follows the tap, so it starts about 0.4 % high and
settles over some 20 µs. The ``make settle`` runs (24 µs after EN, extracted
core) give:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.5 to 3.5 µs after EN
     - Last 4 µs
   * - tt
     - 5.881 MHz
     - 5.855 MHz
   * - ss
     - 4.797 MHz
     - 4.778 MHz
   * - ff
     - 7.259 MHz
     - 7.226 MHz

The short benches measure within this settling, so their frequencies read up
to about 0.5 % high.

With EN low the IP draws under 0.01 µA at tt and ss and 0.80 µA of leakage
at ff and 125 °C (``disabled``, extracted core).

Test mode
---------

The test-mode controller is not built yet. When you measure the tuning gain at
two VTUNE levels, wait at least 60 µs after each VTUNE step before you start a
count, because the VTUNE tap filter settles with a time constant of up to
6.4 µs.
