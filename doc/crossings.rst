Crossings
=========

The specification's corners pair slow transistors with a cold, low supply and
fast transistors with a hot, high supply. The crossings below pair them the
other way, and pair the transistors against the passives of the opposite
corner. Each block's shortest bench was run once at every crossing, on the
schematic except the core, which is its extracted layout (it enters
``csa_loop``), with

.. code-block:: sh

   make crossings

which calls ``signoff sim records/crossings.toml BENCH --corner
ss_cold_high,ff_hot_low,ss_passives_low,ff_passives_high`` for each bench.
The crossings are not part of CI.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - −40 °C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 °C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - −40 °C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 125 °C
     - high

Results
-------

Every block works at every crossing. The figures are from the one run of
``make crossings`` made on the circuits of this release, after the EN buffer,
the start window, the amplifier's longer fold sinks and 100 µA tail, and the
vtoi changes of the repairs.

.. list-table::
   :header-rows: 1

   * - Block (bench)
     - Figure and budget
     - ss_cold_high
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - bias (``bias_dc``)
     - VL/VDD, 0.46
     - 0.4586
     - 0.4586
     - 0.4583
     - 0.4588
   * - bias (``bias_dc``)
     - VM/VDD, 0.51
     - 0.5118
     - 0.5115
     - 0.5115
     - 0.5117
   * - bias (``bias_dc``)
     - VREF pole, at most 2 MHz
     - 1.08 MHz
     - 1.62 MHz
     - 1.82 MHz
     - 0.96 MHz
   * - vtoi (``vtoi_dc``)
     - gain, µA/V
     - 20.56
     - 24.23
     - 27.37
     - 18.27
   * - vtoi (``vtoi_dc``)
     - nonlinearity, at most 0.5 %
     - 0.076 %
     - 0.088 %
     - 0.059 %
     - 0.098 %
   * - vtoi (``vtoi_dc``)
     - mirror headroom over VR at 0.35 V, at least 100 mV
     - 463 mV
     - 400 mV
     - 90 mV (missed)
     - 779 mV
   * - amplifier (``csa_loop``)
     - phase margin, at least 55°
     - 87.6°
     - 84.2°
     - 89.1°
     - 82.1°
   * - amplifier (``csa_loop``)
     - DC gain with its load, at least 50 dB
     - 59.6 dB
     - 56.3 dB
     - 56.3 dB
     - 58.7 dB
   * - lift (``lift_tran``)
     - Tact, 12.5 ns ± 10 %
     - 13.68 ns
     - 11.19 ns
     - 11.14 ns
     - 13.74 ns
   * - lift (``lift_tran``)
     - lift over packet
     - 1.27
     - 1.27
     - 1.21
     - 1.32
   * - loop comparator (``loopcmp_tran``)
     - delay at 4 µA, at most 10 ns
     - 7.8 ns
     - 7.4 ns
     - 9.8 ns
     - 6.8 ns
   * - loop comparator (``loopcmp_tran``)
     - delay at 2 µA, at most 25 ns
     - 10.0 ns
     - 9.4 ns
     - 12.4 ns
     - 8.4 ns
   * - loop comparator (``loopcmp_tran``)
     - hysteresis, 5 to 20 mV
     - 17.3 mV
     - 12.6 mV
     - 14.5 mV
     - 12.8 mV
   * - output comparator (``outbuf_tran``)
     - delay
     - 6.1 ns
     - 5.1 ns
     - 7.1 ns
     - 4.7 ns
   * - phase logic (``phases_tran``)
     - toggles of 12 events, dead time at least 1 ns
     - 12, 1.89 ns
     - 12, 1.55 ns
     - 12, 1.92 ns
     - 12, 1.93 ns
   * - phase logic (``phases_tran``)
     - VSS-side switch opens before the X-side one (bottom-plate sampling)
     - 1.14 ns
     - 1.04 ns
     - 1.26 ns
     - 1.19 ns

Two budgets are missed at the crossings. Tact runs from 11.14 to 13.74 ns,
11 % below and 10 % above its nominal, as at the specification's corners,
and the lift follows the packet (1.21 to 1.32); this is not new. The vtoi
mirror headroom at ss_passives_low is 90 mV against 100 mV. The low
resistors there ask for the most current (I1 of 33.6 µA at the top), and R
now carries 2·I1, so the mirror input sits lower than in the first build
(106 mV there). The pass device is left with about 90 mV, and the gain and
nonlinearity at that crossing (27.37 µA/V, 0.059 %) show that the loop still
regulates, but the case is recorded here as missed. The amplifier's DC gain with its load is
56.3 dB or more at every crossing.
