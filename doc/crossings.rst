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
     - 20.61
     - 24.31
     - 27.50
     - 18.22
   * - vtoi (``vtoi_dc``)
     - nonlinearity, at most 0.5 %
     - 0.045 %
     - 0.095 %
     - 0.034 %
     - 0.104 %
   * - vtoi (``vtoi_dc``)
     - mirror headroom over VR at 0.35 V, at least 100 mV
     - 480 mV
     - 421 mV
     - 106 mV
     - 802 mV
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

One budget is missed at the crossings, and it is not new there. Tact runs
from 11.14 to 13.74 ns, 11 % below and 10 % above its nominal, as at the
specification's corners (11.19 ns at ff, 13.79 ns at ss), and the lift
follows the packet (1.21 to 1.32). The amplifier's DC gain with its load is
56.3 dB or more at every crossing. The vtoi mirror headroom is closest at ss_passives_low,
where the low resistors ask for the most current, and still clears 100 mV.
