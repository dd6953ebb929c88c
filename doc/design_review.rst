Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working each case by hand. The table keeps every fault found,
the fix that the circuits carry, and the run that shows the case. Runs named
``make review`` are the design-review runs; the others are rows of
``signoff/hingeramp.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The datasheet read the frame a sample late, had DONE polled at once
       after TEST, promised clean starts after any EN-low pulse and quoted a
       stale spread.
     - good parts fail test
     - Narrowed to the logic and runs.
     - tmc_cocotb; cmpbias
