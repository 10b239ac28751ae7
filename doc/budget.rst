Run-time budget
===============

The figures below are measured, and each table names the run that made it. Times are in seconds.
A step's CPU time is the user and system time of every process it started, which ``.ci/run`` reads
from the shell's reaped children and prints beside the step's wall time. The same decks run up to
a quarter faster or slower from one run to the next on this machine, so a difference smaller than
that between two runs is not a saving. For example the 12 sample decks, unchanged between the
runs, took 1,142 s summed on ba5e996 and 1,425 s on 789da02, both on 2 cores.

CI on 2 cores
-------------

``.ci/run`` on a clean clone under ``taskset -c 0,1``, with an empty ``HOME``, ``CI=true`` and
``../shared`` beside it, and nothing else running on the machine (2026-12-20). fba7357 is the last
commit before this work, run again with only the CPU count of ``.ci/run`` added. cddb727 was timed
before ``.ci/run`` counted CPU per step.

.. list-table::
   :header-rows: 1

   * - Step
     - cddb727 wall
     - fba7357 wall
     - fba7357 CPU
     - dbf4e1a wall
     - dbf4e1a CPU
   * - venv and pip install
     - 40
     - 60
     - 59
     - 65
     - 64
   * - ``make test``
     - 116
     - 118
     - 156
     - 105
     - 123
   * - sample characterisation (inv_8, a2111oi_1, ebufn_4, mux2i_2) and the Liberty
     - 672
     - 728
     - 1,411
     - 644
     - 1,237
   * - ``make driver``: pi loads, driver decks and the solves
     - 628
     - 637
     - 1,022
     - 202
     - 394
   * - ``make check-ceff``: pi-load runs, predictions and the gate
     - 686
     - 639
     - 1,191
     - 373
     - 727
   * - ``make playback``
     - 25
     - 25
     - 26
     - 20
     - 21
   * - Yosys mapping
     - 1
     - 1
     - 1
     - 0
     - 1
   * - ``signoff run signoff/plain.toml`` with its four faults
     - 944
     - 436
     - 844
     - 142
     - 253
   * - total
     - 3,112
     - 2,645
     - 4,711
     - 1,552
     - 2,820

dbf4e1a passed in 25 min 52 s of wall time and 47.0 min of CPU, against 44 min 5 s and 78.5 min on
fba7357 and 51 min 52 s and 92.1 min on cddb727. Its decks summed to 1,234 s in the sample (12 decks, the longest ebufn_4 TE_B to Z at
167 s), 269 s in the driver step (38 decks, none over 47 s) and 645 s in check-ceff (72 decks, none
over 26 s). The rest of the driver step's CPU is the solves, and in ``signoff`` the four faults took
122 s. Runs of the same kind on commits on the way gave 28 min 45 s and 51.3 min of CPU (fc83316,
with other work on the other six cores), 27 min 18 s and 49.9 min (ba5e996), and 31 min 43 s and
57.6 min (789da02, the slow run quoted above, before the last two changes below).

These changes moved the steps, in the order they were made:

- Every deck reads ``build/models/sky130hd.tt.spice``, the kit's tt section reduced to the devices
  of the hd cells, which ngspice reads in 0.4 s where the whole section took 13 s. That was most of
  a held-out pi-load deck's time and 12 s of every arc and driver deck. The results are the same
  (``doc/method.rst``, "Corner and netlists").
- The a2111oi fault re-measures only A1 and A2 (404 of a2111oi_1's 2,210 points).
- The driver solves and the Ceff predictions run one cell per worker process, where they ran one
  cell after another.
- The driver stage records the internal gate waveforms in one deck per related pin and slew, each
  over its own slew's window, where one deck per pin ran every slew over the slowest one's window.
  Side by side the gate decks took 176 s of CPU instead of 268 s, and the longest of them 22 s
  instead of 73 s, so they no longer leave one core idle at the end of the step.
- The runner starts the decks with the most time steps first.
- The driver solver takes the circuits of several arc states in one solve and iterates only on the
  circuits that have not settled. Side by side the solves took 127 s of CPU instead of 302 s, with
  every result equal to the last bit.
- The tests run their committed hand decks on the reduced model section too.

CI on 8 cores
-------------

``.ci/run`` on a clean clone with an empty ``HOME`` and ``CI=true`` on all eight cores, nothing
else running (2026-12-20). The column before it is the same kind of run on 8f35bd0, before this
work.

.. list-table::
   :header-rows: 1

   * - Step
     - 8f35bd0 wall
     - dbf4e1a wall
     - dbf4e1a CPU
   * - venv and pip install
     - 77
     - 57
     - 55
   * - ``make test``
     - 180
     - 85
     - 110
   * - sample characterisation (inv_8, a2111oi_1, ebufn_4, mux2i_2) and the Liberty
     - 356
     - 189
     - 1,238
   * - ``make driver``: pi loads, driver decks and the solves
     - 444
     - 90
     - 422
   * - ``make check-ceff``: pi-load runs, predictions and the gate
     - 295
     - 110
     - 710
   * - ``make playback``
     - 30
     - 21
     - 27
   * - Yosys mapping
     - 1
     - 1
     - 0
   * - ``signoff run signoff/plain.toml`` with its four faults
     - 244
     - 72
     - 260
   * - total
     - 1,627
     - 625
     - 2,822

dbf4e1a passed in 10 min 25 s on eight cores, against 27 min 7 s on 8f35bd0, with about the CPU
of the 2-core run (2,822 s against 2,820 s).

Budget for the extracted kind
-----------------------------

CI must end within 60 minutes on 2 cores. The plain work took 25.9 minutes of wall time on
dbf4e1a, so 34.1 minutes are left for the extracted kind. The plain steps kept both cores busy for
most of that (47.0 minutes of CPU), and the ones the extracted kind repeats cost, on the same run,
20.6 minutes of CPU for a four-cell sample, 6.6 for the driver models of eight cells, 12.1 for
their pi-load runs and gate, and 4.2 for ``signoff`` with four faults.

Characterisation per cell
-------------------------

``make lib`` for all eight cells in a fresh clone of commit 64261d8 with an empty ``build/``
(2026-12-20), eight decks at a time, with every deck reading the kit's whole model section. A point is one transient, and a cell's core time is the sum of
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

The a2111oi fault builds with ``make lib KIND=plain CELLS=a2111oi_1 PINS='A1 A2'``, which
re-measures the 404 points of A1 and A2 of a2111oi_1 and keeps its other arcs from the copied
build.
