Run-time budget
===============

The figures below are measured, and each table names the run that made it. Times are in seconds.
A step's CPU time is the user and system time of every process it started, which ``.ci/run`` reads
from the shell's reaped children and prints beside the step's wall time. The same decks run up to
a quarter faster or slower from one run to the next on this machine (the check-ceff decks of the
two runs below took 545 s and 677 s summed), so a difference under that is not a saving.

CI on 2 cores
-------------

``.ci/run`` on a clean clone under ``taskset -c 0,1``, with an empty ``HOME``, ``CI=true`` and
``../shared`` beside it (2026-12-20). During the run of fc83316 other work used the machine's other
six cores, and during the runs of @BASE@ and ba5e996 nothing else ran. cddb727 and 5a3482e were
timed before ``.ci/run`` printed CPU per step, so only their totals are known.

.. list-table::
   :header-rows: 1

   * - Step
     - cddb727 wall
     - 5a3482e wall
     - @BASE@ wall
     - @BASE@ CPU
     - fc83316 wall
     - fc83316 CPU
     - ba5e996 wall
     - ba5e996 CPU
   * - venv and pip install
     - 40
     - 72
     - @venv_w@
     - @venv_c@
     - 83
     - 78
     - 41
     - 39
   * - ``make test``
     - 116
     - 185
     - @test_w@
     - @test_c@
     - 165
     - 175
     - 95
     - 108
   * - sample characterisation (inv_8, a2111oi_1, ebufn_4, mux2i_2) and the Liberty
     - 672
     - 905
     - @sample_w@
     - @sample_c@
     - 683
     - 1,316
     - 595
     - 1,149
   * - ``make driver``: pi loads, driver decks and the solves
     - 628
     - 716
     - @driver_w@
     - @driver_c@
     - 344
     - 672
     - 336
     - 640
   * - ``make check-ceff``: pi-load runs, predictions and the gate
     - 686
     - 657
     - @check_w@
     - @check_c@
     - 314
     - 612
     - 397
     - 771
   * - ``make playback``
     - 25
     - 24
     - @playback_w@
     - @playback_c@
     - 21
     - 22
     - 23
     - 24
   * - Yosys mapping
     - 1
     - 0
     - @yosys_w@
     - @yosys_c@
     - 1
     - 0
     - 1
     - 1
   * - ``signoff run signoff/plain.toml`` with its four faults
     - 944
     - 376
     - @signoff_w@
     - @signoff_c@
     - 115
     - 203
     - 151
     - 261
   * - total
     - 3,112
     - 2,935
     - @total_w@
     - @total_c@
     - 1,725
     - 3,078
     - 1,638
     - 2,994

ba5e996 passed in 27 min 18 s of wall time and 49.9 min of CPU, against 51 min 52 s and 92.1 min
on cddb727. Its decks summed to 1,142 s in the sample, 294 s in the driver step (38 decks, none
over 56 s) and 677 s in check-ceff (72 decks); the rest of the driver step's CPU is the solves.
In ``signoff`` the four faults took 129 s.

These changes moved the steps, in the order they were made:

- Every deck reads ``build/models/sky130hd.tt.spice``, the kit's tt section reduced to the devices
  of the hd cells, which ngspice reads in 0.4 s where the whole section took 13 s. That was most of
  a held-out pi-load deck's time and a tenth of a short arc deck's. The results are the same
  (doc/method.rst, "Corner and netlists").
- The a2111oi fault re-measures only A1 and A2 (404 of a2111oi_1's 2,210 points).
- The driver solves and the Ceff predictions run one cell per worker process, where they ran one
  cell after another.
- The driver stage records the internal gate waveforms in one deck per related pin and slew, each
  over its own slew's window, where one deck per pin ran every slew over the slowest one's window.
  Side by side the gate decks took 176 s of CPU instead of 268 s, and the largest of them 23 s
  instead of 115 s, so they no longer leave one core idle at the end of the step.
- The runner starts the decks with the most time steps first.

CI on 8 cores
-------------

``.ci/run`` on a clean clone with an empty ``HOME`` and ``CI=true`` on all eight cores, nothing
else running (2026-12-20). The column before it is the same kind of run on 8f35bd0, before this
work.

.. list-table::
   :header-rows: 1

   * - Step
     - 8f35bd0 wall
     - 789da02 wall
     - 789da02 CPU
   * - venv and pip install
     - 77
     - 66
     - 64
   * - ``make test``
     - 180
     - 132
     - 153
   * - sample characterisation and the Liberty
     - 356
     - 224
     - 1,424
   * - ``make driver``
     - 444
     - 189
     - 669
   * - ``make check-ceff``
     - 295
     - 139
     - 874
   * - ``make playback``
     - 30
     - 26
     - 31
   * - Yosys mapping
     - 1
     - 1
     - 0
   * - ``signoff`` with its four faults
     - 244
     - 87
     - 286
   * - total
     - 1,627
     - 864
     - 3,501

789da02 passed in 14 min 24 s. On eight cores every deck runs slower than on two (the sample's
12 decks took 1,424 s of CPU here and 1,149 s on two cores), so its CPU is the higher figure.

Budget for the extracted kind
-----------------------------

CI must end within 60 minutes on 2 cores. The plain work took 27.3 minutes of wall time on
ba5e996, so 32.7 minutes are left for the extracted kind. The plain steps kept both cores busy for
most of that (49.9 minutes of CPU), and the ones the extracted kind repeats cost, on the same run,
19.2 minutes of CPU for a four-cell sample, 10.7 for the driver models of eight cells, 12.9 for
their pi-load runs and gate, and 4.4 for ``signoff`` with four faults.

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
