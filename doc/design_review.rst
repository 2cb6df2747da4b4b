Design review
=============

The plan was reviewed by reading, against the specification, before any circuit existed, and a second
reading added two cases later. The table keeps every finding with its failing case, its severity, the fix
taken and the run that covers it, with that run's result. Unless a row says otherwise, a result is from the
schematic at the typical corner (tt, 2.0 V, 27 °C), from the run named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run and result
REVIEW_ROWS
