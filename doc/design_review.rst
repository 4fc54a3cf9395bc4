Design review
=============

The plan was reviewed against the specification before design work started, by reviewers
who worked concrete cases through it. The table keeps each fault they found, its fix, and
the bench or test that answers it here, with its result. Figures are schematic runs through
``signoff sim`` or ``signoff run`` at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 26 24

   * - Case
     - Severity
     - Failing case and fix
     - Bench or test
     - Result
REVIEW_ROWS
