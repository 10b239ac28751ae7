Run-time budget
===============

The figures below are measured, and each table names the run that made it. Times are
wall-clock seconds on this project's 8-core machine.

CI steps
--------

``.ci/run`` on a fresh clone of commit edf8456, with an empty ``HOME`` and ``CI=true``
(2026-12-20). The sample is inv_8, a2111oi_1, nand2_1 and buf_1 on plain netlists.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - tools (all were present, so nothing was installed)
     - 0
   * - venv and pip install
     - 29
   * - ``make test`` (119 tests, five of them with ngspice decks)
     - 22
   * - sample characterisation from an empty ``build/`` and the Liberty files
     - 80
   * - ``make check-ceff``: loads, 372 pi-load transients in 20 decks, predictions and the gate
     - 31
   * - Yosys mapping
     - 0
   * - ``signoff run signoff/plain.toml`` with its three faults
     - 93
   * - total
     - 255

The earlier run on commit fd04ba5 (2026-12-19) took 248 s without the check-ceff step, with 109 s
for ``signoff``, 106 s of it the a2111oi fault.

Pi-load runs
------------

``vane-load direct --sets review held_out grid`` for all four cells, in the working tree committed
as 21098de, from an empty cache except the review set (2026-12-20). A point is one transient in one
side state.

.. list-table::
   :header-rows: 1

   * - Set
     - Decks
     - Points
     - Core time (s)
   * - grid
     - 18
     - 4,680
     - 564
   * - held-out (in CI, with the 12 review points)
     - 20
     - 372
     - 134

The whole run took 91 s on 8 cores, and the longest deck (a2111oi_1 B1 grid, rising output, 468
points) took 69 s. A grid point costs 0.12 core-seconds with the model load included. The held-out
decks are short, so their model loads take most of their 0.36 s per point. ``vane-load ceff`` on all
three sets takes 77 s on one core, almost all of it the grid.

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
