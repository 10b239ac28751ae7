Run-time budget
===============

The figures below are measured, and each table names the run that made it. Times are
wall-clock seconds on this project's 8-core machine.

CI steps
--------

``.ci/run`` on a fresh clone of commit 0349a60, with an empty ``HOME`` and ``CI=true``
(2026-12-20). The sample is inv_8, a2111oi_1, nand2_1 and buf_1 on plain netlists.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - tools (all were present, so nothing was installed)
     - 0
   * - venv and pip install
     - 30
   * - ``make test`` (166 tests, seven files of them with ngspice decks)
     - 47
   * - sample characterisation from an empty ``build/`` and the Liberty files
     - 85
   * - ``make driver``: the pi loads, one driver deck per cell and the solves
     - 66
   * - ``make check-ceff``: 372 pi-load transients in 20 decks, predictions and the gate
     - 36
   * - ``make playback``: 24 playback decks
     - 8
   * - Yosys mapping
     - 0
   * - ``signoff run signoff/plain.toml`` with its three faults
     - 105
   * - total
     - 377

The run on commit edf8456 (2026-12-20), before the driver model, took 255 s, with 31 s for
check-ceff and 93 s for ``signoff``.

Driver models
-------------

``vane-load driver`` for all four cells on commit 0349a60 (2026-12-20). Each cell has one deck: the
73 by 73 ``dc`` sweep and 625 ``ac`` points for every arc and state at once, and the internal
gate-net transient where the cell has one.

.. list-table::
   :header-rows: 1

   * - Cell
     - Arc states
     - Deck time (s)
   * - a2111oi_1
     - 11
     - 37
   * - buf_1
     - 1
     - 7
   * - nand2_1
     - 2
     - 6
   * - inv_8
     - 1
     - 6

The solves run in one process after the decks: 27 s for the held-out and review loads of the 15 arc
states (one call of about 1.8 s per arc state, each with its 40-load ladders at every slew and both
edges), and 46 s with the grid loads as well, measured with the decks taken from the cache. The
step's 66 s in CI is the a2111oi_1 deck followed by the solves. ``vane-load ceff`` on the review and
held-out sets, the Ceff stage that reads these results, takes 7 s on one core; with the grid it
takes about 80 s.

Estimate for 2 cores
--------------------

From the core times above: venv 30 s, tests about 55 s, characterisation at least half its 429
core-seconds (about 230 s), the driver step about 75 s (the a2111oi_1 deck beside the other three,
then the serial solves), check-ceff about 80 s (134 core-seconds of pi-load decks), playback 8 s,
and ``signoff`` about 300 s, of which the a2111oi fault's re-measurement of a2111oi_1 (335
core-seconds) is most. That is about 13 minutes against the 60-minute limit. It is an estimate from
the 8-core runs; no 2-core machine has been run.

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
