Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan, and a second set of cases came from a later reading
of the same documents. The table keeps every finding with its failing case, its
severity, what was done and the bench or run that covers it. Figures are from
schematic simulations at nominal devices and name their run; ``signoff sim
signoff/rubato.toml BENCH --corner CORNER`` repeats any of them.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
REVIEW_ROWS
