CPU time of the benches
=======================

The table gives the CPU time of each bench at tt, from one
``signoff sim signoff/hingeramp.toml BENCH --corner tt`` each, with four
benches running side by side on the 8-core CI machine. Contention makes these
times up to about 1.9 times those of a bench run alone: osc6 alone takes about
60 s and linearity alone 230 s. A bench with rows at other temperatures runs
once for each of them, and cmpbias runs ten mismatch samples at tt besides the
nominal run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at tt
     - CPU time (s)
   * - osc6
     - 1
     - 85
   * - span
     - 2 (−40 and 125 °C)
     - 504
   * - linearity
     - 1
     - 434
   * - supply
     - 3 (−40, 27 and 125 °C)
     - 628
   * - cmpbias
     - 11 (nominal and 10 samples)
     - 1733
   * - power
     - 1
     - 60
   * - startlow
     - 1
     - 81
   * - csa_loop
     - 1
     - 5
   * - vi_loop
     - 1
     - 3
   * - noise
     - 1
     - 5
   * - review_phases
     - 1
     - 59
   * - review_vtoi
     - 1
     - 2
   * - review_core
     - 1
     - 71
   * - vtoi_dc
     - 1
     - 9
   * - loopcmp_tran
     - 1
     - 15
   * - outbuf_tran
     - 1
     - 4
   * - phases_tran
     - 1
     - 38

startlow has its row at ff only, and ran at tt and −40 °C here for the record.
The whole ``make check`` takes about 25 minutes on 8 cores.
