CPU time of the benches
=======================

The whole ``.ci/run`` of this release, on a clean clone with an empty HOME,
took 33.6 minutes on 8 cores (183 minutes of CPU), against the 30 minutes
that the project aims at. The steps of that run took:

.. list-table::
   :header-rows: 1

   * - Step
     - Time
   * - pytest, the layout and its extraction, ``make review`` and
       ``signoff run signoff/core.toml``
     - about 3 minutes (the total less the two steps below)
   * - ``signoff run signoff/hingeramp.toml``, rows
     - 1416 s
   * - ``signoff run signoff/hingeramp.toml``, planted faults
     - 426 s

The bench ``model`` sets most of the rows' time. It runs its simulations one
after another: at tt the level, vtoi and packet runs take about 36 s for each
of its five supplies and temperatures, osc6 86 s and the run at VTUNE =
1.25 V 92 s, about 6 minutes of one core in all (``signoff sim
signoff/hingeramp.toml model --corner tt``, timed from its run folders). The
planted fault c2_three_units runs the same bench again at every corner. The
per-bench times of the first build were not taken again on these circuits.
