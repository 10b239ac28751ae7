Run-time budget
===============

The figures below are measured, and each table names the run that made it. Times are
wall-clock seconds on this project's 8-core machine.

CI steps
--------

``.ci/run`` on a fresh clone of commit fd04ba5, with an empty ``HOME`` and ``CI=true``
(2026-12-19). The sample is inv_8, a2111oi_1, nand2_1 and buf_1 on plain netlists.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - tools (all were present, so nothing was installed)
     - 0
   * - venv and pip install
     - 32
   * - ``make test`` (61 tests, three of them with single-point ngspice decks)
     - 13
   * - sample characterisation from an empty ``build/`` and the Liberty files
     - 93
   * - Yosys mapping
     - 0
   * - ``signoff run signoff/plain.toml``, of which 106 s is the a2111oi fault build and its check
     - 109
   * - total
     - 248

Characterisation per deck
-------------------------

``make lib`` in a fresh clone of commit 25b3f51 with an empty ``build/`` (2026-12-19). A point is
one transient.

.. list-table::
   :header-rows: 1

   * - Deck (cell, pin, output)
     - Points
     - Time (s)
   * - a2111oi_1 B1 Y
     - 602
     - 90
   * - a2111oi_1 C1 Y
     - 602
     - 89
   * - a2111oi_1 D1 Y
     - 602
     - 85
   * - inv_8 A Y
     - 202
     - 39
   * - a2111oi_1 A2 Y
     - 202
     - 36
   * - a2111oi_1 A1 Y
     - 202
     - 35
   * - nand2_1 B Y
     - 202
     - 20
   * - buf_1 A X
     - 202
     - 18
   * - nand2_1 A Y
     - 202
     - 17

The nine decks hold 3,018 transients and took 429 s of core time in all, or 0.14 s per
transient with the model load included. The whole step took 95 s, which is set by the three
a2111oi_1 decks with three side states each. On 2 cores the same decks cannot take less than
half the core time, about 215 s, but that machine size has not been run yet.

The a2111oi fault builds with ``make lib KIND=plain CELLS=a2111oi_1``, which re-measures
a2111oi_1 alone and merges the library again with the other cells' files from the copied build.
