CPU time of the benches
=======================

The whole ``.ci/run`` of this release, on a clean clone with an empty HOME,
took 34.9 minutes on 8 cores, over the 30 minutes that the project aims at.
The steps of that run took:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - pytest, the layout and its extraction, ``make review`` and
       ``signoff run signoff/core.toml``
     - about 2.4 minutes (the total less the two steps below)
   * - ``signoff run signoff/hingeramp.toml``, rows
     - 1767 s
   * - ``signoff run signoff/hingeramp.toml``, planted faults
     - 185 s

The previous release took 23.1 minutes. Two changes of this release add
the time. clkdiv sits in every whole-oscillator run, and osc6 at tt, run
side by side with and without it, took 78.7 s and 57.9 s (11,601 against
10,884 time points): the divider's 104 devices make each time point
dearer. The modes add the benches div2 (whole oscillator, two runs a
corner), clkdiv_tran, tdac_dc, fdac and fdac_flow (about 4.4 minutes on 4
cores). signoff starts a bench with the first row that uses it, locked rows
first, so div2, clkdiv_tran and fdac_flow start about 24 minutes into the
rows' check and end it. The sixteen DIV2 changes in the whole oscillator
(``make div2-switch``) took 7 to 13 minutes a corner and ran alone at the
end of an earlier run of this circuit, whose rows took 1740 s with it, so
they are a record outside CI and clkdiv_tran makes the same changes on the
block alone.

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

A larger maximum time step does not save time. osc6 at tt with a 4 ns
limit ran only 10 % faster, because the integrator's own error control sets
most steps, and its odd/even figure rose from 0.020 % to 0.150 %.

Earlier clean-clone runs of the same circuit with Sparse 1.3, on a slower
machine of the same size, took 33.6 to 37.9 minutes.

The ``make settle`` record in the datasheet was rerun on this release's
circuit with KLU. The ``make spread`` record (doc/spread.rst) was run with
Sparse 1.3 on the circuit before the change of OUT's hold level and the
divider, and has not been rerun.
