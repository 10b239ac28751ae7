Design review findings
======================

The plan was reviewed before it was built and again as parts of it were built. The first review
worked each finding through a concrete case and the plan was changed before any code existed. The
second review read the plan and the specification only, the third read the revised driver model, the
fourth tried the project as a new user would, and the last read the loaded gate waveform. Each row
says which test or run covers the finding now, or which row of ``signoff/pending`` holds it until its
part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - What we do
     - Covered by
   * - 1
     - inv_8 on a pi of 310.7 fF, 1.6 kΩ, 724.9 fF: the delay at the converged Ceff is close, but
       a single ramp at Ceff misses the near-end slew by 45%, and a 400 Ω load misses the fall
       delay by 13%.
     - Several near-end predictions are computed and reported, and the gate judges the table at the
       driver model's effective capacitances. Arcs that miss leave the validated set by name, with
       the R where they start to miss.
     - The six loads are named cases in ``tests/cases/ceff/review_loads.json`` and lead
       ``reports/ceff_first_cells.md``; ``make check-ceff`` judges the held-out loads, and
       ``reports/driver_model_first_cells.md`` gives the gate's figures beside the NLDM methods.
   * - 2
     - The OpenSTA pi check compared our near capacitor with OpenSTA's C1, which is the far one
       plus the pin loads, and R = 0 comes back as one lumped capacitor.
     - Compare the three admittance moments with the same pin capacitances, treat R = 0 as lumped,
       and call ``report_dcalc -digits 6``.
     - ``make check-wire`` compares OpenSTA's pi of every net with our tree's three admittance
       moments, pin capacitances included (``tests/test_wire.py``, just inside and just past the
       bound, R = 0 as one capacitance; ``tests/test_sta_loads.py``), and the fault
       ``spef_wire_r_1000`` is caught by it.
   * - 3
     - Receivers of a cell that our library lacks are black-boxed by OpenSTA and lose their pin
       capacitance.
     - The fanout net is loaded by buf_1, which our library holds.
     - ``decks/wire.sp`` loads the fanout net with five buf_1, and OpenSTA's runs fail on any
       warning, so a black box would stop them (``tests/test_sta.py``).
   * - 4
     - The kit indexes ebufn_4's tables by total net capacitance, Z's own 5.20 fF included.
     - Our three-state tables use the same index, and the simulated load is the index less our
       measured Z capacitance.
     - ``tests/test_ebufn4.py`` holds one A to Z point against a hand deck at the index less Z's
       capacitance and shows the 22.3 ps shift at the whole index. ``signoff`` arcs loads with the
       whole index, so its ebufn_4 misses stand in ``signoff/pending`` as a ``tool:`` row.
   * - 5
     - The mux2i fault could not fail because mux2i_2 was not in the CI sample, and inverting the
       binate S arc contradicts nothing.
     - The sense fault inverts mux2i_2's negative_unate A0 arc, the arc the brief names, and CI
       measures mux2i_2 again; a second sense fault inverts inv_8's negative_unate A arc.
     - The ``mux2i_a0_sense`` and ``inv8_a_sense`` entries in ``signoff/plain.toml``, caught by the
       liberty check's ``sky130_fd_sc_hd__mux2i_2/tt/senses`` and ``sky130_fd_sc_hd__inv_8/tt/senses``
       items.
   * - 6
     - Df of inv_8 cell_fall is -381% or 4,695% at slow slews into light loads, where the kit's
       delays are negative or near zero.
     - A point enters Df only where every corner is at least the floor, and each corner gets its
       own Df_c against tt.
     - ``tests/test_spread.py``: a point with a negative value and one just under the 10 ps floor
       are left out and counted, one at the floor enters; a corner whose Df_c is just past 372% is
       named while one just inside and a third pass, with the corner past the limit first and last;
       ``make spread`` writes ``reports/spread.md``.
   * - 7
     - A disable arc measured through a pull resistor is not what the kit's flat disable table
       means, and ``signoff`` does not simulate disable arcs.
     - The definition goes into this documentation, and our disable table is checked at one point
       by a second simulation.
     - ``doc/method.rst`` (three-state outputs) and ``tests/test_ebufn4.py``, which simulates both
       disable delays at one interior grid point in a hand deck and holds them to the table bound
       in ``spec/limits.toml``.
   * - 8
     - A cache keyed by the model file's path and size misses a change in a file it includes.
     - The key hashes every file of the model section's include tree.
     - ``tests/test_runner.py``: a change to a file two includes deep changes the key.
   * - 9
     - The first budget ignored per-point windows and fault builds, and came to 48 to 100 minutes
       on 2 cores.
     - A fixed 10 by 10 grid with a stop time and step per point, and a fault build that re-measures
       one cell of one kind. Step times are measured in CI.
     - ``doc/budget.rst``; the a2111oi fault builds with ``make lib KIND=plain CELLS=a2111oi_1``.
   * - 10
     - "Ceff beats total C" started above the smallest non-zero R, but the grid's smallest R is 0.
     - The comparison covers every R above 0.
     - ``reports/ceff_first_cells.md`` gives it for each grid R above 0, and ``reports/findings.md``
       per kind and arc class for each R bin above 0, the first bin starting just above 0
       (``tests/test_findings.py``, the single Ceff against total C by R bin).
   * - 11
     - ebufn_4's enable arc has every transistor on Z gated by the inverse of A, which does not move,
       and mux2i_2 S leaves A0 and A1 still, so "the gate net of the output transistors" would give
       a flat waveform.
     - Vd is the gate net of the output's channel-connected component that moves from rail to rail
       in that arc, state and edge, found by switch-level evaluation before and after the input
       switches; the other gates are held. Disable arcs are not modelled by the driver.
     - ``tests/test_stage_nets.py`` checks every arc, state and edge of the cells, ebufn_4's enable
       arc (TE_B for a rising Z, a_214_47# for a falling one) and mux2i_2 S in both senses, and
       fails a made-up stage with two moving gates on the conducting path and one with none.
       ``make check-ceff`` validates ebufn_4's enable arc and both mux2i_2 S arcs.
   * - 12
     - Ck searches of about three solves each on 2,592 held-out points would add about 22 minutes
       to CI on 2 cores.
     - Each arc, state, edge and slew has one fixed 40-load ladder, the held-out loads use three
       fixed slews, the solver is vectorised over every load of an arc and state, and the stage is
       cached ahead of the table lookups.
     - The driver and check-ceff steps of ``.ci/run``, measured in ``doc/budget.rst``.
   * - 13
     - fa_1 extracted is left out of the library for a missed bend, and ``signoff`` then prints
       OPEN; a CI that took OPEN only with 'tool:' rows would push toward a false reason.
     - CI accepts SIGNOFF PASS and SIGNOFF OPEN, because ``signoff`` refuses a missed delay, slew or
       median as pending for Liberty models.
     - ``.ci/run`` accepts both. The extracted library is not built yet
       (``vane-load:netlist:extracted``).
   * - 14
     - On an NLDM-only library prima and ccs_ceff print dmp_ceff_elmore's figures to six digits
       without a warning.
     - CCS calculators run only on a library with output_current tables and are otherwise
       reported as not run.
     - ``tests/test_sta.py``: prima and ccs_ceff are not run without output_current tables, and a
       CCS figure set equal to dmp_ceff_elmore's on every figure is reported as not a result.
   * - 15
     - A third signoff configuration for hdll needs a locked limits file, and the full hdll
       comparison is about 30,000 transients.
     - The hdll limits file joins the lock when that work starts, CI re-measures hdll inv_8 at tt
       and signs off the rest from committed Liberty, and the full comparison runs outside CI.
     - Not built yet (``vane-load:signoff:hdll``, ``vane-load:next:hdll-twins``).
   * - 16
     - inv_8 at 10 ps into 0.5 fF overshoots to 2.22 V and -0.34 V, outside a 0 to 1.8 V table.
     - Every driver table spans -0.5 V to 2.3 V, and a solve that leaves it gives no value.
     - ``tests/test_driver_ngspice.py``: our inv_8 model reaches 2.22 V and -0.34 V inside the table,
       and the same solve on a table narrowed to 0 to 1.8 V stops.

The review also timed ``alterparam`` with ``reset`` against ``alter`` and found that ``reset`` does
not reload the models. Our decks use ``alterparam`` and ``reset`` at every point.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - What we found
     - Status
   * - 1
     - The direct pi-load runs use one side state per arc while the tables hold the slowest of
       several, so a faster reference can hide an optimistic Ceff delay.
     - The case holds. In the sample characterisation of a2111oi_1 (``make measure``, field
       ``rise_state_spread`` of arc B1), the rising delay at 10 ps and 31.1 fF is 953.6 ps with
       A1 A2 = 00 against 1140.4 ps in the slowest state 10, so the all-zero state is 16% fast.
       The direct decks must simulate every sensitising state and keep the slowest, as the
       tables do, and record the state with each result.
     - ``decks/pi_load.sp`` runs every sensitising state and keeps the slowest near-end delay
       with its state (``tests/test_direct.py``, both orders), and so does ``decks/wire.sp``
       (``tests/test_wire.py``, both orders, and a hand deck of inv_8).
   * - 2
     - Arcs that miss the pi-load gate leave the validated set, and the rise and fall swap fault
       aims at inv_8, which the plan expects to miss, so the fault could pass unseen.
     - Listed arcs stay simulated, and check-ceff fails when a listed arc's error grows past its
       recorded value. The swap fault aims at an arc that stays validated.
     - ``tests/test_check.py`` holds the margin cases. The swap fault's entry in
       ``signoff/plain.toml`` must fail a2111oi_1 D1, which the driver-model gate validates and
       whose rise and fall tables differ by 14 to 180 times the bound at its held-out loads.
   * - 3
     - No gate covers the far end of the pi loads, where R·C2 can dominate the path.
     - Far-end path delay and slew are gated on the held-out pi loads at 10%. The pi deck
       measures both ends already.
     - ``make check-ceff`` holds the far end at 10%, predicted from the table's near end
       (``tests/test_check.py``, far-end cases; the third review below).
   * - 4
     - CI runs the Ceff and wire gates on the sample only, so a cell outside it can degrade unseen.
     - The gates run on every cell of the written libraries, from the committed Liberty where a cell
       is not re-measured.
     - check-ceff and the driver models run on all eight cells of the plain library. CI
       re-measures inv_8, a2111oi_1, ebufn_4 and mux2i_2 and reads the other four from their
       committed Liberty. ``make check-wire`` runs on all eight cells of both kinds.
   * - 5
     - The plan expects strong drivers to miss the near-end slew bound whatever NLDM method is used,
       so their rows could never leave the pending list.
     - A driver model from measured output current is needed for those arcs. The next release's
       wire_load audit and hdll comparison stay on the list, as the plan says.
     - ``make check-ceff`` judges the driver-model Ceff on all eight cells. With the far end from
       the table 28 arcs pass at both ends on the held-out loads and the named cases. a2111oi_1 A1
       and A2 hold both ends wherever they have a value, and stay listed for three rising-output
       points where the single-port model's Miller charge leaves the driver table, until the
       two-port model exists (``vane-load:method:two-port``).

Third review
------------

The first build of the driver model held the near end on every arc, but took the far end from the
model's own waveform. The third review read the revised plan and checked its first finding on a
stand-in circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - What we do
     - Covered by
   * - 17
     - A ramp behind 300 Ω into a pi of 30 fF, 1.6 kΩ and 270 fF, with table and model exact: the
       lumped response at C50, re-timed through the table's crossings, misses the far delay by 14%
       and the far slew by 16%, because with R above the driver's resistance the real near end
       creeps to the rail on the (R + Rd) C2 time scale.
     - The model's own response into the pi is re-timed through the table's three crossings,
       stretched between them and shifted before and after, and driven through R into C2 exactly.
     - ``tests/test_waveform.py`` (re-timing onto three target crossings, swapped thresholds
       refused, the far end of a saturated ramp against the closed form) and
       ``tests/test_ceff.py`` (``driver_ceff``'s far end against the modal solution of the same
       waveform, with C1 and C2 in both orders). ``make check-ceff`` judges the far end of every
       arc.
   * - 18
     - The 2-core budget undercounted every measured step, and plain alone took 52 minutes on 2
       cores (cddb727), so a second netlist kind did not fit in 60.
     - Decks read the kit's model section reduced to the devices of the hd cells (13 s to 0.4 s a
       load, the same results), the a2111oi fault re-measures only A1 and A2, driver solves and
       predictions run one cell per core and the solver takes several arc states at once, gate
       decks run per slew, and the runner starts the decks with the most time steps first. Plain CI
       took 25 min 52 s and 47.0 min of CPU on 2 cores (dbf4e1a).
     - ``doc/budget.rst`` (clean-clone CI on 2 and 8 cores with CPU per step),
       ``tests/test_models.py``, ``tests/test_characterise_pins.py``, ``tests/test_runner.py``.
   * - 19
     - A fresh draw's miss became a named case, but the gate judged only the held-out file, so a
       case that still missed would leave its arc validated.
     - Every named case is judged by name with the held-out bounds, and an arc is validated only
       when all its named cases pass. A case that misses stands in ``signoff/pending`` under its
       own name with its errors.
     - ``tests/test_check.py`` (a named case that misses fails unlisted and stands listed, a listed
       case that passes fails, a missing review file fails). The six fresh cases pass in
       ``make check-ceff``.
   * - 20
     - On a2111oi_1 A1 and A2 rising at the fastest slew the lightest rung already leaves the driver
       table, and one rung that leaves it voided every load of that state, edge and slew.
     - The ladder starts at the cell with no external load. A rung that leaves the table is dropped
       with its reason, and a load loses its value only when its own bracket needs that rung; the
       bracket is the first on the heavy side of the earliest crossing.
     - ``tests/test_driver.py`` (a ladder that dips and rises in both orders, no bracket, a dropped
       rung inside and outside a load's bracket). Held-out points without a value on A1 and A2 went
       from eight to three.
   * - 21
     - ngspice 45 ended one fa_1 run with ``timestep too small`` at exactly its stop time, after every
       measurement had printed, and no rule for the stop time avoids it.
     - Each transient prints its end time and the deck gives each point's stop and step. The message
       is accepted within one step of a point's stop time when no point ended early and every value
       printed, and is recorded with the point's result; anywhere else it fails the deck.
     - ``tests/test_runner.py`` (at, just inside and just past one step before the stop time, a
       measurement missing, an early end, the exit status of a last aborted transient, and a real
       abort of the fa_1 point) and the named case ``fresh_fa1_cin_cout_stop``, which runs.

Found while building the extracted library
------------------------------------------

These rows come from the build, not from a review of the plan, so they carry their own labels
rather than the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - What we do
     - Covered by
   * - E1
     - On Magic's netlist ebufn_4's Z has 8.74 fF of its own, above the kit's first load index of
       5.70 fF, so the first column of a table indexed by total net capacitance asked for a negative
       capacitor and the extracted characterisation stopped.
     - A three-state output's grid keeps the kit's last index and starts at our Z capacitance plus
       the kit's smallest outside load (its first index less its Z capacitance), on both kinds, so
       the plain ebufn_4 was measured again from 6.08 fF.
     - ``tests/test_ebufn4.py`` (a Z just lighter and just heavier than the kit's, the extracted Z, a
       kit pin without capacitance or at its first index), and the hand decks of both kinds at the
       new grid points.
   * - E2
     - Magic writes an extracted cell's capacitors in another order on every run, so the netlist
       text, every deck's cache key and possibly the last digits of the results changed from run to
       run of the same layout.
     - ``tcl/extract_cell.tcl`` writes each capacitor with its nets sorted and numbers them in sorted
       order.
     - Two extractions of inv_8 and fa_1 gave the same text; ``tests/test_inv8_extracted_point.py``
       holds its committed deck's subcircuit equal to a fresh extraction.
   * - E3
     - With a second netlist kind, a listed Ceff or playback miss did not say which kind it was
       measured on, so a plain row would stand for an extracted miss too.
     - Rows are keyed ``vane-load:ceff:KIND:`` and ``vane-load:playback:KIND:``, each gate reads only
       its own kind's rows, and a row of the stem that names no kind fails both.
     - ``tests/test_check.py`` (rows of both kinds in one file, a row without a kind and one with an
       unknown kind).

Fourth review
-------------

The fourth review tried the project as a new user would and fed each stage bad input. Its rows
below are the ones built so far; the others arrive with the parts they cover.

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - What we do
     - Covered by
   * - 22
     - ``make lib CELLS=dlygate4sd3_1`` merged the named cell into the library that both signoff
       configurations read, whose cell lists name exactly eight cells, and ``make commit-liberty``
       copied it beside the library's own files, where nothing reads it again.
     - The library's cells are one list (``vane_load/writer.py``), which the Makefile, both signoff
       configurations and the Yosys check name too. ``vane-load merge`` writes the library from
       those cells and a cell named outside it into
       ``build/liberty/vane_load_KIND_tt_025C_1v80_named.lib``, which none of them reads, and says
       which file it wrote. ``vane-load commit-liberty`` copies the library's cells only. The merge
       reads every per-cell file in full first and replaces the library only when the new one is
       complete and reads back.
     - ``tests/test_inputs.py``: the signed library stays byte-identical to the merge of 825df77
       with a named cell beside it, commit-liberty leaves exactly the library's cells, every list
       names the same cells, and a garbled number, value count, attribute or a truncated cell file
       fails with its file and group and leaves the library byte for byte.
   * - 26
     - Of the 359 tt cells with no sequential group and no clock pin, 23 have a supply pin other than
       VPWR, VGND, VPB and VNB and 14 have no timing group; ``make lib
       CELLS=lpflow_clkinvkapwr_1`` left KAPWR undriven and failed on missing points instead of
       naming the cell.
     - Every stage reads the named cells from the kit first (``stage.open_cells``) and refuses a
       sequential cell, a cell with no timing group and a cell with another supply by name with its
       reason, before it writes a file or runs Magic. The 327 cells left all plan their arcs, the
       four einvp cells among them once postfix negation (``TE'``) is read.
     - ``tests/test_inputs.py``: lpflow_clkinvkapwr_1, conb_1 and decap_3 refused with their reasons,
       dfxtp_1 refused by every stage on both kinds with nothing written; ``tests/test_logic.py``
       for postfix negation.

Review of the loaded gate waveform
----------------------------------

One reviewer read the plan's recording of an internal gate net into three lumped loads before it was
built, with the planning run that led to it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 30 26

   * - #
     - Case
     - What we do
     - Covered by
   * - 27
     - ebufn_4 A to Z on the extracted kind: the kit's second index less our Z capacitance is
       6.58 - 8.74 = -2.16 fF, a negative capacitor in the recording and the log of a negative load
       in the interpolation, and on plain it gives other loads than the planning run used.
     - The recordings sit at the kit table's second, fourth and sixth index less the kit's own Z
       capacitance (1.38, 10.48 and 79.7 fF on both kinds), a load at or below zero stops the stage
       with the arc named, and the interpolation is in the log of the external load.
     - ``tests/test_driver.py`` (ebufn_4's recording loads, fa_1's gate decks),
       ``tests/test_recordings.py`` (the interpolation against a hand calculation, in both orders,
       at each end and just outside), the extracted ebufn_4 driver stage in CI.
   * - 28
     - Loaded recordings with windows that follow the output, one window per deck, and a mixed-Vd
       solve of a 41-circuit ladder per load would raise the driver stages several times over and
       take CI past 55 minutes on 2 cores.
     - One gate deck per related pin, slew and recording load, with a window of the ramp and 1 ns
       that follows Vd, not the output, and a step of a fortieth of its own ramp up to 2.5 ps. A gate
       net that its window cuts is recorded again with the time after the ramp half as long again,
       in at most four runs. The stage uses the cheaper form (a solve per
       recording, effective capacitances interpolated); the mixed form is its reference in ``make
       vd-forms``. The solver reads each step's column contiguously, gives a ladder load 200 tail
       steps and solves ladder loads and pi loads in separate calls of up to 4,000 circuits, and
       ``make test`` shares the test files between two pytest processes.
     - ``doc/budget.rst`` (the driver stage on fa_1 and the CI run on 2 cores),
       ``reports/vd_forms.md``.
   * - 29
     - ebufn_4 TE_B to Z falling (Vd a_214_47#): with the holding source replaced by a capacitor and
       no initial condition, Z sits where leakage puts it before TE_B falls, the recording has no
       output edge, and a check on Vd alone passes it.
     - A loaded output starts at its level through an initial condition, and a three-state output
       also through the arc decks' 1e12 ohm pull. Every recording records the output too and fails
       when the output does not start at its rail or does not pass the first slew threshold of its
       edge.
     - ``tests/test_loaded_recording.py`` (the recording against a second simulation of the kit's
       ebufn_4 with Z starting at 1.8 V), ``tests/test_driver.py`` (an output that starts mid rail or
       stops short of its threshold fails, one just past it passes).


Found between grid points
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 36 24

   * - #
     - Case
     - What we do
     - Covered by
   * - G1
     - The 10 by 10 grid missed between its largest slews: inv_8 A-Y cell_fall -10.3% at 1.136 ns, 22.75 fF.
     - Every grid cell's middle is simulated; a cell that misses is split in both axes.
     - ``make check-grid``, ``tests/cases/grid/named_points.json``
   * - G2
     - Plain ebufn_4's disable cell_fall missed at 1.02 ns, 194 fF (-3.27 ps, 1.60 of the bound) in a cell whose middle held.
     - A cell whose middle is past half the bound is also checked at its quarter points.
     - ``make check-grid``, named point ``fall_1020ps_194fF``, ``tests/test_between.py``
