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
``../shared`` beside it, and nothing else running on the machine. 5ec1b3b is the first commit that
builds and signs off both netlist kinds (2026-12-20). b3b6224 adds the fanout net, OpenSTA and
``make check-wire`` on every cell of both kinds (2026-12-21), and 1098aca runs the two gates of a kind
in one make run (2026-12-21).

.. list-table::
   :header-rows: 1

   * - Step
     - 5ec1b3b wall
     - 5ec1b3b CPU
     - b3b6224 wall
     - b3b6224 CPU
     - 1098aca wall
     - 1098aca CPU
   * - venv and pip install
     - 47
     - 45
     - 45
     - 44
     - 56
     - 54
   * - ``make test``
     - 191
     - 298
     - 252
     - 370
     - 240
     - 353
   * - plain sample (inv_8, a2111oi_1, ebufn_4, mux2i_2) and the Liberty
     - 608
     - 1,171
     - 618
     - 1,201
     - 533
     - 1,042
   * - plain ``make driver``: pi loads, driver decks and the solves
     - 206
     - 400
     - 215
     - 413
     - 233
     - 450
   * - plain ``make check-ceff``: pi-load and fanout runs, predictions and the gate
     - 332
     - 647
     - 544
     - 1,057
     -
     -
   * - plain ``make check-wire``: OpenSTA and the gate
     -
     -
     - 92
     - 121
     -
     -
   * - plain ``make check-ceff check-wire`` in one make run
     -
     -
     -
     -
     - 616
     - 1,167
   * - plain ``make playback``
     - 21
     - 22
     - 30
     - 30
     - 25
     - 26
   * - extracted sample (inv_8) and the Liberty
     - 62
     - 62
     - 67
     - 67
     - 58
     - 58
   * - extracted ``make driver``
     - 201
     - 386
     - 214
     - 411
     - 253
     - 492
   * - extracted ``make check-ceff``
     - 356
     - 697
     - 598
     - 1,165
     -
     -
   * - extracted ``make check-wire``
     -
     -
     - 117
     - 158
     -
     -
   * - extracted ``make check-ceff check-wire`` in one make run
     -
     -
     -
     -
     - 758
     - 1,421
   * - extracted ``make playback``
     - 17
     - 17
     - 33
     - 34
     - 38
     - 38
   * - Yosys mapping, both kinds
     - 0
     - 2
     - 1
     - 1
     - 0
     - 1
   * - ``signoff run signoff/plain.toml`` with its faults (four, then five)
     - 99
     - 171
     - 184
     - 346
     - 204
     - 375
   * - ``signoff run signoff/extracted.toml`` with its two faults
     - 74
     - 96
     - 98
     - 134
     - 109
     - 145
   * - ``make report-extracted`` and ``make report-wire``
     - 5
     - 5
     - 10
     - 10
     - 13
     - 13
   * - total of the steps
     - 2,219
     - 4,019
     - 3,118
     - 5,562
     - 3,136
     - 5,635

1098aca passed in 52 min 16 s of wall time and 91.3 min of user CPU, 7.7 minutes inside the 60-minute
limit, and b3b6224 in 51 min 59 s and 90.1 min. Against 5ec1b3b (36 min 58 s) the fanout net costs
about 15 minutes on 2 cores. Most of it is the wire decks, which the check-ceff steps run because the
default load sets now include ``fanout``: each deck simulates the driver, the net and five buf_1, at
1.6 s a point on plain netlists and 3.2 s on extracted ones, over every sensitising state of every arc
at one input slew. The OpenSTA runs (three calculators with our Liberty and three with the kit's, per
cell) and the gate took 92 s and 117 s on b3b6224. The plain sign-off's faults took 160 s and 181 s
against 119 s on 5790692, because the new fault ``spef_wire_r_1000`` remakes inv_8's predictions and
OpenSTA runs in its copy. Running both gates in one make run spares the second pass of the pi-load files
and predictions, but 1098aca's two merged steps took 1,374 s against b3b6224's 1,351 s for the four,
which is inside the run-to-run spread. The test step grew by about 50 s with the tests of the fanout
net, the SPEF writer and OpenSTA (a Magic run, a hand deck of the wire and OpenSTA runs of a few
seconds each) and of the bad inputs.

On 5790692 (the bad-input work, before the fanout net) ``.ci/run`` passed in 43 min 33 s on 2 cores
while other work ran on the remaining six, which made its steps 10 to 25% slower than on 5ec1b3b; it
is not used as a budget figure.

dbf4e1a, the last plain-only commit, passed in 25 min 52 s and 47.0 min of CPU, against 44 min 5 s
and 78.5 min on fba7357. These changes made the plain work cheaper, in the order they were made:

- Every deck reads ``build/models/sky130hd.tt.spice``, the kit's tt section reduced to the devices
  of the hd cells, which ngspice reads in 0.4 s where the whole section took 13 s. That was most of
  a held-out pi-load deck's time and 12 s of every arc and driver deck. The results are the same
  (Measurement method, "Corner and netlists").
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

The loaded gate-net recordings on 2 cores
----------------------------------------

``.ci/run`` on a clean clone under ``taskset -c 0,1`` with an empty ``HOME``, on a381563 (the loaded
recordings as first committed, 2026-12-21) and 1175ccf (the driver solves batched by kind of load
and one job per cell again, and the tests in two pytest processes, 2026-12-21), beside 1098aca.
Both passed, exit 0. a381563 took 63 min 36 s, past the 60-minute limit, while for part of its run
other work used cores 4 to 7. 1175ccf, with nothing else running, took 58 min 31 s, 1 min 29 s
inside the limit.

.. list-table::
   :header-rows: 1

   * - Step
     - 1098aca wall
     - 1098aca CPU
     - a381563 wall
     - a381563 CPU
     - 1175ccf wall
     - 1175ccf CPU
   * - venv and pip install
     - 56
     - 54
     - 64
     - 62
     - 64
     - 61
   * - ``make test``
     - 240
     - 353
     - 380
     - 538
     - 480
     - 891
   * - plain sample and the Liberty
     - 533
     - 1,042
     - 609
     - 1,187
     - 619
     - 1,215
   * - plain ``make driver``
     - 233
     - 450
     - 417
     - 808
     - 329
     - 644
   * - plain ``make check-ceff check-wire``
     - 616
     - 1,167
     - 672
     - 1,267
     - 558
     - 1,033
   * - plain ``make playback``
     - 25
     - 26
     - 23
     - 28
     - 27
     - 30
   * - extracted sample and the Liberty
     - 58
     - 58
     - 71
     - 72
     - 65
     - 65
   * - extracted ``make driver``
     - 253
     - 492
     - 473
     - 922
     - 318
     - 617
   * - extracted ``make check-ceff check-wire``
     - 758
     - 1,421
     - 786
     - 1,484
     - 712
     - 1,356
   * - extracted ``make playback``
     - 38
     - 38
     - 30
     - 33
     - 26
     - 29
   * - ``signoff run signoff/plain.toml``
     - 204
     - 375
     - 189
     - 357
     - 195
     - 367
   * - ``signoff run signoff/extracted.toml``
     - 109
     - 145
     - 92
     - 125
     - 106
     - 143
   * - total of the steps
     - 3,136
     - 5,635
     - 3,817
     - 6,893
     - 3,512
     - 6,466

The driver stages cost the most of the increase: on a381563 they took 417 s and 473 s against 233 s
and 253 s, with three gate decks for every one and the solves of one job per arc. On 1175ccf they
took 329 s and 318 s, with ladder loads and pi loads solved in separate calls and one job per cell.
Its two pytest processes made the test step slower, not faster (480 s against 380 s on a381563,
because each spawns ngspice on both cores), which is the first item of the next budget work. Inside
the test step the hand decks of ``tests/test_inv8_extracted_point.py`` took 102 s in a serial run of
every test on cores 4 and 5 while a CI run used two others, where that file alone took 12 s; its two
ngspice processes run slow only after ``tests/test_inputs.py``, and the cause is not found yet. The plain sample took 609 s and 618 s on
these runs against 533 s on 1098aca with its decks unchanged, inside the run-to-run spread
described above.

The corner spread, the findings and the test step on 2 cores
------------------------------------------------------------

``.ci/run`` on a clean clone under ``taskset -c 0,1`` with an empty ``HOME`` and nothing else running,
on 4204060 (the corner spread as a step of its own, the tests in one pytest process, 2026-12-21) and
7e614f0 (the spread and the findings in one step after both kinds, the tests in two processes again,
2026-12-21). Both passed, exit 0. 4204060 took 59 min 27 s and 7e614f0 53 min 49 s.

.. list-table::
   :header-rows: 1

   * - Step
     - 4204060 wall
     - 4204060 CPU
     - 7e614f0 wall
     - 7e614f0 CPU
   * - venv and pip install
     - 67
     - 66
     - 60
     - 58
   * - ``make test``
     - 260
     - 283
     - 156
     - 304
   * - ``make spread``
     - 26
     - 47
     - (in ``make report``)
     -
   * - plain sample and the Liberty
     - 652
     - 1,270
     - 658
     - 1,270
   * - plain ``make driver``
     - 331
     - 649
     - 310
     - 611
   * - plain ``make check-ceff check-wire``
     - 691
     - 1,298
     - 707
     - 1,327
   * - plain ``make playback``
     - 30
     - 34
     - 27
     - 31
   * - extracted sample and the Liberty
     - 74
     - 75
     - 64
     - 65
   * - extracted ``make driver``
     - 430
     - 832
     - 261
     - 500
   * - extracted ``make check-ceff check-wire``
     - 702
     - 1,336
     - 613
     - 1,153
   * - extracted ``make playback``
     - 30
     - 34
     - 28
     - 32
   * - ``make report`` (spread and findings)
     - 
     - 
     - 47
     - 66
   * - ``signoff run signoff/plain.toml``
     - 177
     - 327
     - 196
     - 371
   * - ``signoff run signoff/extracted.toml``
     - 85
     - 114
     - 92
     - 126
   * - total of every step, the yosys and report steps with them
     - 3,567
     - 6,376
     - 3,229
     - 5,923

The test step fell from 480 s on 1175ccf to 260 s in one process and 156 s in two. The hand decks of
the tests ran on ngspice's default of two OpenMP threads, which ``OMP_NUM_THREADS=1`` does not
change, and two such decks on two cores took about 100 s where they take 2.4 s on one thread each
(the extracted inv_8 deck). Every hand deck now says ``set num_threads=1`` and the runner refuses a
deck that does not, and with that the two pytest processes that had slowed the step down now halve
it: the two halves took 158 s and 150 s side by side on cores 0 and 1, against 259 s for every file in
one process, split by the files' serial times. The extracted driver stage took 430 s on 4204060 and
261 s on 7e614f0 with the same code and decks, and the plain check-ceff step 558 s on 1175ccf and 691
s and 707 s since, which is the run-to-run spread of this machine. ``make report`` on the CI's load sets
reads 1,612 points of the eight cells and two kinds, and with the spread it took 47 s.

On 1c661d3 (the committed findings report and the clean run name, 2026-12-21) ``.ci/run`` passed in
50 min 56 s under the same conditions, exit 0. Its steps took 139 s for the tests, 652 s and 50 s for
the two samples, 293 s and 266 s for the driver stages, 502 s and 719 s for the two check-ceff and
check-wire steps, 50 s for the spread and the findings, and 171 s and 94 s for the two signoff runs.

On 1b8220b (the findings of other cells kept out of ``reports/``, which changes no step's work), the
same run took 61 min 29 s, exit 0, past the 60-minute limit. Every step was slower than on 1c661d3
with the same decks: the tests 177 s, the samples 693 s and 83 s, the driver stages 301 s and 437 s,
the check-ceff and check-wire steps 697 s and 744 s, and the signoff runs 228 s and 119 s. Three runs
whose steps do the same work (7e614f0, 1c661d3 and 1b8220b) thus spread over 50 min 56 s
to 61 min 29 s on this machine, so the budget has
no margin against its own run-to-run spread, and the next budget work must take about ten minutes
out of the run.

The checks between grid points on 2 cores
-----------------------------------------

The characteriser now simulates the middle of every grid cell and the named points after the grid,
and measures the points the grid gains in later rounds of decks (Measurement method, "Grid and
simulation control"). On the plain sample of 1c661d3 (inv_8, a2111oi_1, ebufn_4 and mux2i_2) these
rounds cost about half as much again as the grid: ``make sample KIND=plain`` alone took 16 min 54 s
on 2 cores (``taskset -c 0,1``, nothing else running) on the working tree between 5aa28fb and
37519af, against 652 s for the sample step on 1c661d3, with 1,313 s of grid decks and 617 s of decks
between grid points. By cell the grid and the later rounds took 534 s and 175 s (a2111oi_1), 424 s
and 171 s (mux2i_2), 302 s and 195 s (ebufn_4) and 53 s and 76 s (inv_8). The extracted sample, inv_8
alone, took 2 min 48 s against 50 s, because its later rounds ran one deck at a time. They now run
one deck per pin and output edge.

``.ci/run`` on 3d31f45 (the sample of four plain cells, the later rounds one deck per pin and output
edge) passed, exit 0, in 66 min 45 s, while ``make ceff-grid`` of both kinds ran on cores 2 to 7.
mux2i_2 was in the sample only for the sense fault, so that fault moved to inv_8's A arc and mux2i_2
left the sample. On 6ea0713 (three plain cells, 2026-12-21) ``.ci/run`` on a clean clone under
``taskset -c 0,1`` with an empty ``HOME``, ``CI=true`` and nothing else running passed, exit 0, in
53 min 24 s, with 94 min 46 s of user CPU. The run-to-run spread of the same work
measured before (50 min 56 s to 61 min 29 s) is larger than the 6 min 36 s left inside the limit.

.. list-table::
   :header-rows: 1

   * - Step
     - 3d31f45 wall
     - 3d31f45 CPU
     - 6ea0713 wall
     - 6ea0713 CPU
   * - venv and pip install
     - 61
     - 59
     - 46
     - 44
   * - ``make test``
     - 163
     - 302
     - 129
     - 249
   * - plain sample, ``make check-grid`` and the Liberty
     - 1,067
     - 2,079
     - 665
     - 1,286
   * - plain ``make driver``
     - 328
     - 631
     - 326
     - 641
   * - plain ``make check-ceff check-wire``
     - 683
     - 1,274
     - 581
     - 1,076
   * - plain ``make playback``
     - 28
     - 31
     - 25
     - 30
   * - extracted sample, ``make check-grid`` and the Liberty
     - 121
     - 161
     - 131
     - 171
   * - extracted ``make driver``
     - 340
     - 657
     - 318
     - 615
   * - extracted ``make check-ceff check-wire``
     - 723
     - 1,363
     - 580
     - 1,101
   * - extracted ``make playback``
     - 34
     - 36
     - 17
     - 21
   * - ``make report`` (spread and findings)
     - 48
     - 69
     - 33
     - 47
   * - ``signoff run signoff/plain.toml``
     - 243
     - 440
     - 181
     - 325
   * - ``signoff run signoff/extracted.toml``
     - 153
     - 226
     - 158
     - 248

Against 1c661d3 the plain sample costs about the same with one cell fewer, the extracted sample 81 s
more, and the two signoff runs 10 s and 64 s more. Their faults item, whose a2111oi and
no-capacitor builds now run the later rounds too, took 165 s and 134 s by signoff's own count.

The quarter points, the left-out arc and mux2i_2 on 2 cores
-----------------------------------------------------------

``.ci/run`` on a clean clone under ``taskset -c 0,1``, with an empty ``HOME``, ``CI=true`` and
nothing else running, on three commits of 2026-12-22: f957b1a (the quarter points between grid
points, and the fault ``grid_middles_only``), f6dd0c7 (extracted fa_1 without A-SUM~neg, the later
stages taking an arc that our Liberty leaves out, and mux2i_2 back in the plain sample with the fault
``mux2i_a0_sense``) and d55ad05 (the arcs of our tables named as the kit names them). All three
passed, exit 0: f957b1a in 29 min 22 s with 51.0 min of user CPU, f6dd0c7 in 36 min 6 s and
63.3 min, and d55ad05 in 34 min 35 s and 61.0 min.

Steps whose work did not change ran faster in these runs than on 6ea0713: the venv in 31 to 38 s
against 46 s, the extracted playback in 11 to 13 s against 17 s, and the extracted driver stage in
166 to 173 s against 318 s. The machine of these runs is thus faster than the one of the runs above,
so these three runs are compared with each other only, and 34 min 35 s says that the run fits the
60-minute limit on this machine, not on that one.

.. list-table::
   :header-rows: 1

   * - Step
     - f957b1a wall
     - f957b1a CPU
     - f6dd0c7 wall
     - f6dd0c7 CPU
     - d55ad05 wall
     - d55ad05 CPU
   * - venv and pip install
     - 31
     - 29
     - 33
     - 32
     - 38
     - 37
   * - ``make test``
     - 66
     - 124
     - 90
     - 162
     - 73
     - 137
   * - plain sample, ``make check-grid`` and the Liberty
     - 369
     - 709
     - 654
     - 1,248
     - 622
     - 1,203
   * - plain ``make driver``
     - 132
     - 258
     - 146
     - 286
     - 156
     - 306
   * - plain ``make check-ceff check-wire``
     - 312
     - 588
     - 320
     - 604
     - 341
     - 642
   * - plain ``make playback``
     - 11
     - 13
     - 12
     - 14
     - 11
     - 13
   * - extracted sample, ``make check-grid`` and the Liberty
     - 95
     - 120
     - 86
     - 111
     - 91
     - 116
   * - extracted ``make driver``
     - 173
     - 333
     - 166
     - 323
     - 166
     - 322
   * - extracted ``make check-ceff check-wire``
     - 338
     - 637
     - 370
     - 697
     - 335
     - 634
   * - extracted ``make playback``
     - 13
     - 15
     - 11
     - 13
     - 13
     - 15
   * - ``make report`` (spread and findings)
     - 23
     - 32
     - 22
     - 29
     - 22
     - 29
   * - ``signoff run signoff/plain.toml``
     - 106
     - 201
     - 141
     - 270
     - 114
     - 220
   * - ``signoff run signoff/extracted.toml``
     - 89
     - 126
     - 109
     - 159
     - 89
     - 127

Against f957b1a, mux2i_2 in the plain sample costs 253 s to 285 s of the sample step (its three
grid decks and their later rounds), and the plain sign-off 8 s to 35 s more with its ninth fault,
whose build remakes mux2i_2 from the sample's decks. The quarter points themselves ran as the
``quarters`` rounds of the sample; their decks were not timed apart from the step. The extracted
check-ceff and check-wire step, whose work fell by fa_1 A-SUM~neg's predictions with our tables,
took 370 s and 335 s against 338 s, inside the run-to-run spread.

The loaded gate-net recordings on fa_1
--------------------------------------

The recordings into three loads were measured on fa_1 before the rest, with the driver stage of
fa_1 alone on the plain kind and its CI load sets (review, held-out and fanout), on two cores
(``taskset -c 0,1``, two workers) while ``make ceff-grid`` ran on four others. The code was
403c823 for the held recording and the working tree between 403c823 and afbb7a8 for the others, so
these rows say what each change did and are not the committed figures of a run. Deck times are the
runner's own, summed; solve times are one process's CPU from cached decks.

.. list-table::
   :header-rows: 1

   * - Piece of fa_1's driver stage
     - held (403c823)
     - loaded, first build
     - loaded, as committed
   * - gate decks
     - 9 decks, 135
     - 27 decks, 490
     - 27 decks, 290
   * - table deck
     - 31
     - 34
     - 34
   * - cheaper form's solves, every state and load
     - 46.5
     - 162
     - 62

The whole stage took 119 s of wall time and 197 s of CPU with the held recording and 391 s and 622 s
in the first build. The first build recorded every slew on the fastest ramp's step and over the ramp twice and 1 ns; as
committed a deck takes a fortieth of its own ramp up to 2.5 ps, over the ramp once and 1 ns. The
solves fell with the ladder's 200 tail steps (121 s), the solver's arrays laid out by time step
(86 s) and the ladder and pi loads in separate calls (62 s, on the decks of a381563). One job per
arc instead of per cell took fa_1's solves to 134 s of CPU, so they stay one job per cell. The mixed form, the reference the cheaper form is held to, took 100.6 s of one process's CPU
on fa_1's 216 held-out points at both edges in the chosen state alone (``vane-load vd-forms --set
held_out --every-arc`` on 86695fe), where the cheaper form solves every state of every load of the
three sets in 86 s. Its largest difference from the cheaper form there was 0.073 of the bound
(B-SUM~neg, near slew), so the CI runs the cheaper form only.

CI on 8 cores
-------------

``.ci/run`` on a clean clone with an empty ``HOME`` and ``CI=true`` on all eight cores, nothing
else running (2026-12-20). ea5532f differs from 5ec1b3b only in a tidied report module, docstrings
and the committed report.

.. list-table::
   :header-rows: 1

   * - Step
     - dbf4e1a wall
     - dbf4e1a CPU
     - ea5532f wall
     - ea5532f CPU
   * - venv and pip install
     - 57
     - 55
     - 50
     - 49
   * - ``make test``
     - 85
     - 110
     - 111
     - 140
   * - plain sample and the Liberty
     - 189
     - 1,238
     - 186
     - 1,223
   * - plain ``make driver``
     - 90
     - 422
     - 93
     - 431
   * - plain ``make check-ceff``
     - 110
     - 710
     - 124
     - 791
   * - plain ``make playback``
     - 21
     - 27
     - 24
     - 30
   * - extracted sample and the Liberty
     -
     -
     - 55
     - 58
   * - extracted ``make driver``
     -
     -
     - 107
     - 459
   * - extracted ``make check-ceff``
     -
     -
     - 130
     - 839
   * - extracted ``make playback``
     -
     -
     - 20
     - 26
   * - Yosys mapping, both kinds
     - 1
     - 0
     - 1
     - 2
   * - ``signoff run signoff/plain.toml``
     - 72
     - 260
     - 65
     - 232
   * - ``signoff run signoff/extracted.toml``
     -
     -
     - 72
     - 114
   * - ``make report-extracted``
     -
     -
     - 5
     - 7
   * - total
     - 625
     - 2,822
     - 1,043
     - 4,401

ea5532f passed in 17 min 23 s on eight cores, with 73.4 min of CPU against 67.0 min on two cores.

The extracted kind
------------------

Magic's netlists cost little more to simulate than the kit's: all eight extracted cells took
6,083 s of deck time in ``make lib KIND=extracted`` (820 s on eight cores, 2026-12-20), against
5,867 s for the plain ones with the whole model section, and the extracted driver and pi-load
steps took 386 and 697 s of CPU on two cores against 400 and 647 s for plain. Extracting the eight
cells is one Magic run of about 5 s, most of it reading the kit's GDS. CI re-measures only inv_8 on
extracted netlists, the cell whose no-capacitor fault needs a fresh build, and signs off the other
seven from their committed files, as the plain sample does for its four.

.. list-table:: Extracted cells in ``make lib KIND=extracted`` on eight cores (2026-12-20)
   :header-rows: 1

   * - Cell
     - Decks
     - Points
     - Core time (s)
     - Longest deck (s)
   * - fa_1
     - 6
     - 3,612
     - 3,002
     - 705 (B to SUM)
   * - xnor3_1
     - 3
     - 2,406
     - 1,630
     - 571 (A to X)
   * - a2111oi_1
     - 5
     - 2,210
     - 646
     - 189 (B1 to Y)
   * - mux2i_2
     - 3
     - 1,206
     - 434
     - 151 (S to Y)
   * - ebufn_4
     - 3
     - 608
     - 255
     - 160 (TE_B to Z)
   * - inv_8
     - 1
     - 202
     - 54
     - 54
   * - nand2_1
     - 2
     - 404
     - 42
     - 22
   * - buf_1
     - 1
     - 202
     - 20
     - 20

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
only the cells of its sample and takes the other cells from their committed files. Every per-cell file of this run equals the committed one byte for byte.

The a2111oi fault builds with ``make lib KIND=plain CELLS=a2111oi_1 PINS='A1 A2'``, which
re-measures the 404 points of A1 and A2 of a2111oi_1 and keeps its other arcs from the copied
build.
