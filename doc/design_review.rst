Lintrel design review
=====================

The channel went through three reviews by reading: the first of the block plan
before any circuit existed (R1 to R10), a second of the plan for the drawn views,
the model and the start-up rows (cases 1 and 2, R11 to R13), and a third of the
first cut's transistors (items 1 to 7). Each finding below was shown by a failing
case. Its row says how severe it is, what was done about it, and which run covers
it. Unless the row says otherwise, the run is ``signoff run signoff/lintrel.toml``
at every locked corner, and the figure is the one printed in the README's results
table for that row. Rows named ``r*``, ``startup_*_edges`` and ``coupling_hit_in``
are the project's stretch rows: they print a figure and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
@@ROWS@@
