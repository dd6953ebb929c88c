CPU time of the benches
=======================

These times were taken on the first build. The circuits and several benches
have changed since (osc6 now runs to EN + 4 µs, and disabled, spantop and
vtoi_enable are new), and they have not been timed again. The whole
``.ci/run`` of this release, on a clean clone, took 19 minutes on 8 cores.

The table gives the CPU time of each bench at tt, from one
``signoff sim signoff/hingeramp.toml BENCH --corner tt`` each, with four
benches running side by side on the 8-core CI machine. Contention makes these
times longer than those of a bench run alone: osc6 alone takes 56 s, against
96 s here. A bench with rows at other temperatures runs
once for each of them, and cmpbias runs ten mismatch samples at tt besides the
nominal run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - CPU time (s)
   * - osc6
     - 1
     - 96
   * - span
     - 2 (−40 and 125 °C)
     - 463
   * - linearity
     - 1
     - 378
   * - supply
     - 3 (−40, 27 and 125 °C)
     - 560
   * - cmpbias
     - 11 (nominal and 10 samples)
     - 1569
   * - power
     - 1
     - 59
   * - startlow
     - 1
     - 86
   * - csa_loop
     - 1
     - 3
   * - vi_loop
     - 1
     - 3
   * - noise
     - 1
     - 5
   * - review_phases
     - 1
     - 46
   * - review_vtoi
     - 1
     - 2
   * - review_core
     - 1
     - 49
   * - vtoi_dc
     - 1
     - 8
   * - loopcmp_tran
     - 1
     - 14
   * - outbuf_tran
     - 1
     - 3
   * - phases_tran
     - 1
     - 30
   * - bias_dc
     - 1
     - 2
   * - discharge_tran
     - 1
     - 3

startlow has its row at ff only, and ran at tt and −40 °C here for the record.
bias_dc and discharge_tran were timed alone. The other times were taken before
the timer comparator's second stage, its output hold and the reference filter were changed;
those changes leave every run's simulated length as it was.
The whole ``make check`` of the results in the README took 21 minutes on 8 cores.

The benches of the model and the controller were timed alone, each from one
``signoff sim`` at tt while other work shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Time
   * - model
     - 1 a corner: five block runs, the noise run and osc6, then Icarus
     - 172 s of one core at tt
   * - tmc
     - 1 (no corners)
     - 7 s
   * - tmc_flow
     - 1 (no corners), the stock flow on 4 cores
     - 175 s wall, 264 s of CPU
