Run-time budget
===============

The figures below are measured, and each table names the run that made it. Times are
wall-clock seconds, on this project's 8-core machine unless a table says 2 cores.

CI on 2 cores
-------------

``.ci/run`` on a clean clone of commit 5a3482e under ``taskset -c 0,1``, with an empty ``HOME``,
``CI=true`` and ``../shared`` beside it, and nothing else running on the machine (2026-12-20). It
passed in 48 min 55 s of wall time and 5,145 s of CPU. The column before it is the same kind of run
on cddb727, before the far end from the table.

.. list-table::
   :header-rows: 1

   * - Step
     - cddb727 (s)
     - 5a3482e (s)
   * - venv and pip install
     - 40
     - 72
   * - ``make test`` (265 tests on 5a3482e)
     - 116
     - 185
   * - sample characterisation (inv_8, a2111oi_1, ebufn_4, mux2i_2) and the Liberty
     - 672
     - 905
   * - ``make driver``: pi loads, driver decks and the solves
     - 628
     - 716
   * - ``make check-ceff``: pi-load runs of the held-out loads and named cases, predictions, the gate
     - 686
     - 657
   * - ``make playback``
     - 25
     - 24
   * - Yosys mapping
     - 1
     - 0
   * - ``signoff run signoff/plain.toml`` with its four faults
     - 944
     - 376
   * - total
     - 3,112 (51.9 min)
     - 2,935 (48.9 min)

Two changes moved these steps. Each Ceff fault now remakes only the cell it is caught on
(``LIBRARY_CELLS=inv_8`` for the swapped pi and ``a2111oi_1`` for the swapped edges), where before
``pi_near_far_swap`` reran 66 pi-load decks of every cell inside ``signoff``. The runner's pool now
has one worker per core of the process's CPU affinity, where ``os.cpu_count()`` had started eight
ngspice processes on the two cores. Two workers take the decks longest first by point count, and on
the sample and the driver decks that order leaves one core idle at the end (fa_1's gate decks come
last), which costs the 233 s and 88 s that those two steps gained. The check-ceff step also runs the
ten pi-load decks of the six new named cases and the re-timed far end of every load, which costs
about 14 ms per load, edge and table in the Ceff stage.

The same run on all 8 cores, on a clean clone of 8f35bd0 (docs and pending rows on top of 5a3482e),
passed in 1,627 s: venv 77, tests 180, sample 356, driver 444, check-ceff 295, playback 30, Yosys 1
and ``signoff`` 244.

An earlier 2-core run on commit e1610cb, before the faults were pinned and while a grid run of
``vane-load direct`` kept the other six cores busy, took 65 min 56 s and is not a budget figure:
its characterisation, which this change does not touch, ran 27% slower than on cddb727.

CI steps on 8 cores
-------------------

``.ci/run`` on a fresh clone of commit 64261d8, with an empty ``HOME`` and ``CI=true``
(2026-12-20). The sample is inv_8, a2111oi_1, ebufn_4 and mux2i_2 on plain netlists, and the
driver models, pi-load runs and playback cover all eight cells. Every step ran to its end; the run
failed only on the ``rebuilt`` check, whose glob named all eight committed files against the four
that CI builds, which the next commit narrowed to the sample.

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
   * - tools (all were present, so nothing was installed)
     - 0
   * - venv and pip install
     - 51
   * - ``make test`` (214 tests, ten files of them with ngspice decks)
     - 104
   * - sample characterisation from an empty ``build/`` (12 decks, 1,281 core-seconds) and the Liberty
     - 232
   * - ``make driver``: the pi loads, 18 driver decks (804 core-seconds) and the solves
     - 436
   * - ``make check-ceff``: 62 pi-load decks (1,284 transients, 1,190 core-seconds), predictions and
       the gate
     - 235
   * - ``make playback``: 48 playback decks
     - 31
   * - Yosys mapping
     - 1
   * - ``signoff run signoff/plain.toml`` with its four faults (394 s of it)
     - 408
   * - total
     - 1,498

The clean-clone run on 97c8b37 (2026-12-20), after that fix, passed and took 1,602 s: venv 75,
tests 167, sample 291, driver 400, check-ceff 246, playback 25, Yosys 1 and ``signoff`` 397. Its
sample decks took 1,665 core-seconds against 1,281 above for the same decks, which is how far the
same work moves between runs on this machine. The run on commit 0349a60 (2026-12-20), with four
cells and three faults, took 377 s.

Driver models
-------------

The driver step of the same run. Each cell has one table deck, with the 73 by 73 ``dc`` sweep and
625 ``ac`` points of every distinct output-stage table, and one gate deck per related pin where the
cell has an internal Vd.

.. list-table::
   :header-rows: 1

   * - Cell
     - Tables
     - Table deck (s)
     - Gate decks (s)
   * - fa_1
     - 2
     - 35
     - 105, 117, 112 (A, B, CIN)
   * - mux2i_2
     - 7
     - 90
     - 12 (S)
   * - a2111oi_1
     - 11
     - 72
     -
   * - xnor3_1
     - 1
     - 14
     - 48, 48, 50 (A, B, C)
   * - ebufn_4
     - 3
     - 37
     - 12, 9 (A, TE_B)
   * - inv_8
     - 1
     - 13
     -
   * - nand2_1
     - 2
     - 12
     -
   * - buf_1
     - 1
     - 10
     - 8 (A)

The longest chain of decks is fa_1's, about 150 s, and the rest of the 436 s step is the solves,
which run one cell after another in one process. Before models with the same stage shared one
table, fa_1's table deck held 18 tables and 108 recording copies of the cell and took 1,068 s with
three workers on the working tree of this issue, which is why the tables are shared.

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

Characterisation per cell
-------------------------

``make lib`` for all eight cells in a fresh clone of commit 64261d8 with an empty ``build/``
(2026-12-20), eight decks at a time. A point is one transient, and a cell's core time is the sum of
its decks' times. ebufn_4's three decks include the Z capacitance deck, which runs first.

.. list-table::
   :header-rows: 1

   * - Cell
     - Decks
     - Points
     - Core time (s)
     - Longest deck (s)
   * - fa_1
     - 6
     - 3,612
     - 2,792
     - 650 (B to SUM)
   * - xnor3_1
     - 3
     - 2,406
     - 1,453
     - 504 (A to X)
   * - a2111oi_1
     - 5
     - 2,210
     - 644
     - 183 (B1 to Y)
   * - mux2i_2
     - 3
     - 1,206
     - 489
     - 174 (A0 to Y)
   * - ebufn_4
     - 3
     - 608
     - 321
     - 192 (TE_B to Z)
   * - inv_8
     - 1
     - 202
     - 66
     - 66
   * - nand2_1
     - 2
     - 404
     - 65
     - 33
   * - buf_1
     - 1
     - 202
     - 37
     - 37

The run took 13 min 34 s and 5,867 core-seconds, about 0.54 s per transient. fa_1 and xnor3_1 are
the cost: their split arcs put two arcs of two side states each into every SUM and X deck, and
their slow outputs need long windows. With eight decks at once every deck runs slower than alone
(a2111oi_1 B1 took 90 s in the first run of 25b3f51, which had nine short decks, and 183 s here).
The decks of fa_1's SUM set the floor of the step at about 11 minutes, which is why CI re-measures
only inv_8, a2111oi_1, ebufn_4 and mux2i_2 and takes the other four cells from their committed
files. Every per-cell file of this run equals the committed one byte for byte.

The a2111oi fault builds with ``make lib KIND=plain CELLS=a2111oi_1``, which re-measures
a2111oi_1 alone and merges the library again with the other cells' files from the copied build.
