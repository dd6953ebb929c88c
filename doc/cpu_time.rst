CPU time of the benches
=======================

The whole ``.ci/run`` of this release, on a clean clone with an empty HOME,
took 37.9 minutes on 8 cores (257 minutes of CPU), against the 30 minutes
that the project aims at. The steps of that run took:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - pytest, the layout and its extraction, ``make review`` and
       ``signoff run signoff/core.toml``
     - about 3 minutes (the total less the two steps below)
   * - ``signoff run signoff/hingeramp.toml``, rows
     - 1840 s
   * - ``signoff run signoff/hingeramp.toml``, planted faults
     - 246 s

Three clean-clone runs of this circuit, which differ only in the model
bench, took:

.. list-table::
   :header-rows: 1

   * - Model bench
     - Rows
     - Faults
     - Total
     - CPU
   * - one simulation at a time
     - 1416 s
     - 426 s
     - 33.6 min
     - 183 min
   * - eight at a time
     - 1661 s
     - 213 s
     - 34.3 min
     - 232 min
   * - three at a time (this release)
     - 1840 s
     - 246 s
     - 37.9 min
     - 257 min

The planted fault c2_three_units runs the bench ``model`` at tt alone, and
running the bench's simulations side by side halved that step. The rows'
check keeps every core busy on its own, so there the side-by-side runs gain
nothing. The CPU time of the same work rose by 40 % over the three runs, and
the rows' benches in the last run (linearity 475 to 620 s against 409 to
435 s in the first) took longer whatever the model bench did, so these
timings also carry the machine's own drift; no run was repeated to separate
the two. The rows' check sets the time: its largest parts are the supply
bench (nine runs of 4 to 9 minutes), the ten law_spread samples of
``cmpbias``, the span runs and the linearity runs, and cutting CI below 30
minutes needs less simulated time in those benches.
