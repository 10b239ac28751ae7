Measurement method
==================

We measure every table of our library ourselves in ngspice, on the kit's transistor netlists and
device models, and take nothing from the kit's tables but the index range of each arc and a rough
delay and slew that sets each simulation's length. This page gives the conventions as they are
built. They are the conventions that ``signoff`` assumes when it simulates our tables again, so a
change here must keep the two in step.

Cells
-----

The library holds eight cells (``writer.LIBRARY_CELLS``), and any other combinational cell of the
kit can be measured by name into a library of its own. Before a stage writes anything it reads the
named cells from the kit's tt Liberty, which is first checked whole (balanced braces, the library
group closing at the end), and refuses a cell the kit lacks, a sequential cell (an ``ff``, ``latch``
or ``statetable`` group, or a pin with ``clock : true``), a cell with no timing group, and a cell
with a supply pin other than VPWR, VGND, VPB and VNB, whose extra rail the decks do not drive. Of the
kit's 428 hd cells at tt this leaves 327, and every one of them plans its arcs (a sweep of
``characterise.plan_arcs`` over the kit, run while this rule was built).

Corner and netlists
-------------------

The corner comes from the locked signoff limits of the netlist kind (tt, 1.8 V, 25 C for
``plain``). The reader checks it against the operating conditions of the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` and stops when they differ. Devices come from
``libs.tech/combined/sky130.lib.spice`` at the corner's process section.

ngspice takes about 13 s to read that section, because it holds every device of the PDK (its
``models_fet.spice`` alone is 2 MB), and a held-out pi-load deck simulates for about 6 s after it.
Every deck therefore reads a reduced copy of the section, ``build/models/sky130hd.tt.spice``, which
``vane_load/models.py`` writes at the start of each stage. It keeps every top-level directive of the
section's files (all the ``.param`` lines) in the order ngspice reads them, and of the
``.subckt`` and ``.model`` blocks only those of the six devices that the kit's hd cells instantiate
(``nfet_01v8``, ``pfet_01v8_hvt``, ``special_nfet_01v8``, ``special_pfet_01v8_hvt``,
``diode_pw2nd_05v5`` and ``res_generic_po``) and the blocks that those reach, each copied verbatim.
ngspice reads it in 0.4 s. The circuit it simulates is the same: ``tests/test_models.py`` runs one
inv_8 transient on both and compares the printed values as text. The committed hand decks of the
tests name the kit's whole section, so that they run by hand as they are, and the tests run them on
the reduced one. On all eight cells, ``make lib`` on the reduced section
(commit 0eb8415, fresh clone, empty ``build/``) wrote every per-cell Liberty file equal byte for
byte to the committed one, and ``make driver check-ceff playback`` wrote the same direct runs,
driver tables and solves, predictions and gate output as the whole section gave on 723295c.

Plain netlists are the kit's subcircuits, copied from ``libs.ref/sky130_fd_sc_hd/spice`` into
``build/netlists/plain/CELL.sp`` at run time. The subcircuit's own port order is used when the cell
is placed in a deck. VPWR and VPB are tied to vdd, VGND and VNB to ground.

Extracted netlists are Magic's C-only extractions of the kit's layout, written by
``tcl/extract_cell.tcl`` into ``build/netlists/extracted/CELL.sp``. Magic 8.3 with the kit's
``sky130A.magicrc`` reads the kit's GDS (``libs.ref/sky130_fd_sc_hd/gds``) once per run and, for each
cell, runs ``load``, ``extract all``, ``ext2spice lvs``, ``ext2spice cthresh 0`` and ``ext2spice``,
which gives the kit's devices with their drawn diffusion areas and perimeters and every parasitic
capacitor (inv_8: 16 devices and 15 capacitors; fa_1: 28 and 112). The script rewrites the
subcircuit header from Magic's port order, which follows label positions (inv_8: VNB VPB VGND VPWR Y
A), into the kit's, and ``vane_load/netlists.py`` then checks every header against the kit's
subcircuit and stops with the cell named when they differ. Magic writes the capacitors in an order
that changes from one run to the next, so the script writes each with its two nets sorted and numbers
them in sorted order, and one layout always gives the same text. A cell missing from the GDS, a Magic
error or a netlist that Magic did not write stops the stage with the cell named. The first line of
each netlist holds a key of Magic's version, the script and the kit's GDS, SPICE and magicrc files;
every stage extracts again, in one Magic run for all the cells it needs, when the key differs.
Internal nets keep Magic's names, which are the kit's netlists' names too (both come from the same
layout), and the switch-level reader of ``vane_load/stage_nets.py`` skips the capacitors, so the
output stages and the gate nets that drive the driver models are the same on both kinds
(``tests/test_extract.py``). ``signoff/extracted.toml`` names these files with ``netlist``, so
``signoff`` simulates the very circuits that we measured.

A first run of the extraction reproduced all sixteen points of the planning note's first look at
Magic-extracted cells, and its plain column, to 0.1 ps (inv_8, xnor3_1, a2111oi_1 and mux2i_2; one
ngspice transient per point at 100 ps and 10 or 50 fF, by an exploratory script that is not part of the
project, on 2026-12-20).

Stimulus and thresholds
-----------------------

The switching input is a straight ramp from rail to rail that starts at 20 ps. Its full-swing time
is the table slew times ``slew_derate_from_library``, divided by the span between the slew
thresholds of the input's edge. With the kit's 20/80 thresholds and derate 1.0 a table slew of
0.1 ns becomes a ramp of 0.1667 ns. We write no driver waveform into our Liberty, so OpenSTA and
``signoff`` assume the same ramp. Every other input is held at a rail.

Delay runs from the input's crossing of ``input_threshold_pct`` of its edge to the output's crossing
of ``output_threshold_pct`` of its edge. Slew is the time between the output's crossings of the
lower and upper slew thresholds, divided by the derate. All thresholds and the derate are read from
the kit header, never assumed.

Side states
-----------

For an arc from pin P to output O with a given ``timing_sense``, every assignment of the other
inputs under which O follows P with that sense is simulated. The states come from the pin's
``function``. At each grid point the table takes the delay of the slowest state (largest delay),
and the slew of that same state. For example ``a2111oi_1`` B1 to Y is sensitised by A1 A2 = 00, 01
and 10 with C1 = D1 = 0, and the slowest state there is 10 for the rising output.

The spread between states is kept in the measurement file as ``rise_state_spread`` and
``fall_state_spread`` of each arc. It says how much a single state would misrepresent the table,
which matters to every stage that simulates one state only.

Split arcs
----------

The kit splits every arc that is not unate into a positive and a negative timing group without
``when`` (mux2i_2 S, fa_1 SUM from each input, every input of xnor3_1), and so do we. Each group
is sensitised by its own states: mux2i_2 S is positive unate with A0 A1 = 10 and negative unate
with 01, and fa_1 SUM follows A where B and CIN agree and inverts it where they differ.

Three-state outputs
-------------------

ebufn_4's Z floats while TE_B is high (``three_state : "(TE_B)"``). Its data arc A to Z is
simulated only in states that enable Z. The input edge of the other two arcs comes from the
three-state condition, not from the sense: TE_B falls for both edges of the enable arc and rises for
both edges of the disable arc. The reader stops when the ``timing_sense`` of a three-state arc
contradicts the condition.

For the enable arc Z starts at the rail opposite to where A will drive it, held there by an
initial condition on the floating net (``.ic``), and delay and slew are measured as for any arc.
For the disable arc A first drives Z (low for ``cell_rise``, which Liberty reads as 0 to Z, and high
for ``cell_fall``), and a 10 kΩ resistor pulls Z towards the other rail. Z starts where the cell
holds it against the resistor, found by an operating point before each transient. The delay runs
from TE_B's delay-threshold crossing to the point where Z has moved 10% of the supply away from
that level. A point whose output starts nearer the resistor's rail than its own stops the stage.
ebufn_4 holds Z at 0.125 V against the pull-up and at 1.417 V against the pull-down, because its
pull-up path (hvt PMOS in series with the TE_B header) is the weaker one. The output only drifts afterwards, so the disable arc has no transition
tables. The delay grows with R C, by about 0.105 R C, so it depends on load, while the kit's
disable tables are nearly flat near 42 ps and follow a definition of their own. We therefore do not
rank the kit's disable tables against ours, and ``signoff`` does not simulate disable arcs, so
``tests/test_ebufn4.py`` checks our table at one point with a hand-written deck.

Z's own capacitance is measured with TE_B high, as charge over swing like an input pin's: a source
ramps Z from rail to rail in each state that disables it (A = 0 and A = 1), and ``capacitance`` is
the mean over states and edges. OpenSTA adds every pin's capacitance on a net to the load, the
driver's own Z included, and the kit indexes ebufn_4's tables the same way (its first load index,
5.70 fF, is Z's 5.20 fF plus 0.50 fF). Our ebufn_4 tables are therefore indexed by total net
capacitance: the simulated capacitor is the index less our measured Z capacitance, and every table
lookup on an external load (``vane_load/ceff.py``) adds the pin's capacitance of that library
first. The capacitance decks run before the arc decks, because every load of the arc decks
depends on them. Our Z capacitance is 5.58 fF on the plain netlist: 5.13 fF with A low and 6.03 fF
with A high, where the internal node between the output PMOS and the header follows Z. On Magic's
netlist it is 8.74 fF, with the drawn drain areas of the four output devices and the wiring on Z.
An ``ac`` analysis of the same netlist at 100 MHz, averaged over the swing, gives the same figure
within 5% on both kinds (``tests/test_ebufn4.py``).

The load grid of a three-state output keeps the kit's last index and starts at our measured
capacitance plus the smallest load that the kit placed outside the cell, its first index less its
own capacitance of the pin (0.50 fF), unless the kit's first index is larger
(``characterise.floored_loads``). The first column then stands for the same load on the net on both
kinds: 6.08 fF on plain and 9.24 fF on extracted netlists, where the kit's 5.70 fF would lie below
the extracted Z's own capacitance.

``signoff`` arcs places a capacitor equal to the index on Z, where OpenSTA's
``total_output_net_capacitance`` already holds Z's own capacitance (``report_dcalc`` on ebufn_4
with ``set_load 0`` reports 0.005580 pF). Every ebufn_4 point it simulates is therefore 5.58 fF
heavier than our table, and the items that fall outside its bound stand in ``signoff/pending`` as a
``tool:`` row. The hand deck in ``tests/test_ebufn4.py`` holds one A to Z point both ways: at
53.1 ps and 45.2 fF the rise delay is 242.2 ps at the index less Z's capacitance, as in our table,
and 264.5 ps at the whole index. On the extracted netlist, whose Z has 8.74 fF, the same holds at
53.1 ps and 54.4 fF: 289.0 ps at the index less Z's capacitance, as in our table, and 323.8 ps at the
whole index, and ``signoff``'s extracted arcs miss the same ebufn_4 items for the same reason.

Grid and simulation control
---------------------------

Each arc starts from a 10 by 10 grid: ten input slews and ten loads, spaced geometrically between
the ends of the kit's own index for that arc and rounded to six significant digits. The grid then
gains points where the 5% or 2 ps bound between points needs them, and the template's axes
(``input_net_transition`` by ``total_output_net_capacitance``) and the kit's index ends stay as they
are.

The characteriser simulates the middle of every cell of the grid, the geometric midpoint of a slew
interval and a load interval, in the side states that are slowest at the cell's four corners. The
slowest of them is compared with the bilinear value of each table there, as OpenSTA looks it up.
Where a table's error at the middle is past half the bound, the cell's quarter points are simulated
and compared the same way, in the same states: the points a quarter and three quarters of the way
across the slew interval and the load interval, with the middles of both, eight points besides the
middle. A grid cell with a miss at its middle or at a quarter point is split in both axes at its
middle, because a few points cannot tell which axis bends, and the new slew and the new load are
measured across the whole grid in every state. The new cells are checked the same way, and a cell
is split at most twice over (``vane_load/between.py``). The named points of
``tests/cases/grid/named_points.json`` are simulated in every state of their edge whenever their arc
is measured, and a named point that misses splits its cell like a middle. They are points at which
a grid was found to miss, and they stay in the check so that a later grid cannot drop them unseen. A
state that is slowest inside a cell but at none of its four corners would escape the middles and
the quarter points; the named points run every state.

The middle is not always a cell's worst point. Half the bound, the share past which the quarter
points run, comes from a run with quarter points in every cell of every arc of both kinds (the
characteriser of f957b1a with that share set to 0, on its working tree before it was committed):

* plain: on the first grid 10 of its 5,022 cells missed at a quarter point, each in a cell whose
  middle stood at 0.89 of the bound or more, and over every round no cell whose middle was at most
  half the bound had a quarter point past 0.84 (fa_1 B-SUM~neg fall_transition at 1.340 ns and
  20.3 fF, middle 0.30);
* extracted: on the first grid 7 cells missed at a quarter point. Three of them lie in fa_1
  A-SUM~neg, whose rise_transition jumps (below), with middles from 0.56; the other four stood at
  0.96 or more. Outside that arc no cell whose middle was at most half the bound had a quarter point
  past 0.60 (fa_1 CIN-COUT rise_transition at 36.1 ps and 3.0 fF, middle 0.36).

Past half the bound, 201 of the 10,360 plain cells and 201 of the 15,630 extracted cells of that
run's rounds had their quarter points simulated.

The measurement file records every point the grid gained with the miss that asked for it, and each
table's worst error between points after the last split. ``make check-grid`` holds those errors to
the arc bound of the signoff limits, or for a disable arc, which ``signoff`` does not simulate, to
the table bound of ``spec/limits.toml`` (both 5% or 2 ps). An arc or named point that still misses
is left out of the written library and must stand in ``signoff/pending`` under
``vane-load:grid:KIND:CELL/ARC`` or ``CELL/ARC@NAME`` with its worst errors, judged as in
``check-ceff``. ``make sample`` runs the check on the cells that CI measures again.

Eight arcs of the two kinds have gained points, each for a falling delay that the first grid gave
too early between its two largest input slews, or for a rising slew of fa_1 (``make lib check-grid``
of both kinds on the working tree of f957b1a before it was committed). The table
gives, for each such arc, the worst middle and named point of the first grid as ``make check-grid``
gave them on 5aa28fb, the worst quarter point of the first grid in the run with quarter points in
every cell (error and share of the bound, in the arc's delay tables unless a slew table is named),
the points gained, and the arc's worst share of the bound now among every point checked, the
middles, the quarter points and the named points. At the worst middle, inv_8 A-Y's plain table gave
40.8 ps at 1.136 ns and 22.75 fF where ngspice gives 45.5 ps.

.. list-table::
   :header-rows: 1

   * - Kind
     - Arc
     - Worst middle, first grid
     - Worst named point, first grid
     - Worst quarter point, first grid
     - Slews added (ns)
     - Loads added (fF)
     - Grid
     - Worst now
   * - plain
     - inv_8 A-Y
     - -10.3% (-4.68 ps), 2.06
     - -11.6% (-4.68 ps), 2.31
     - -12.1% (-4.42 ps), 2.21
     - 0.651, 1.136
     - 9.74, 22.75, 53.15
     - 12 by 13
     - 0.77
   * - plain
     - nand2_1 A-Y
     - -7.2% (-2.29 ps), 1.15
     - the same point
     - -7.9% (-2.07 ps), 1.03
     - 1.136
     - 1.32
     - 11 by 11
     - 0.65
   * - plain
     - nand2_1 B-Y
     - -5.2% (-2.35 ps), 1.04
     - the same point
     - -5.3% (-2.14 ps), 1.07
     - 1.136
     - 1.32
     - 11 by 11
     - 0.66
   * - plain
     - a2111oi_1 D1-Y
     - -7.3% (-2.27 ps), 1.13
     - the same point
     - -5.8% (-2.18 ps), 1.09
     - 1.136
     - 1.58, 2.49
     - 11 by 12
     - 0.71
   * - plain
     - ebufn_4 TE_B-Z disable
     - -9.7% (-2.00 ps), 1.00
     - -8.0% (-3.27 ps), 1.60, at 1.02 ns and 194 fF
     - -11.6% (-2.74 ps), 1.37
     - 0.651, 1.136
     - 123.2, 184.1
     - 12 by 12
     - 0.64
   * - extracted
     - inv_8 A-Y
     - -7.4% (-4.29 ps), 1.48
     - -18.2% (-2.44 ps), 1.22
     - -8.4% (-3.41 ps), 1.69
     - 1.136
     - 9.74, 22.75, 53.15
     - 11 by 13
     - 0.80
   * - extracted
     - ebufn_4 TE_B-Z disable
     - -4.8% (-4.02 ps), 0.96
     - -5.0% (-3.98 ps), 1.002
     - -7.2% (-3.27 ps), 1.44
     - 1.136
     - 188.4
     - 11 by 11
     - 0.94
   * - extracted
     - fa_1 A-SUM~neg
     - rise_transition +5.3% (+1.94 ps), 0.97
     - none
     - rise_transition +9.0% (+3.43 ps), 1.72
     - 0.373, 0.429, 0.566, 0.651, 0.748, 0.988, 1.136
     - 0.586, 0.688, 0.807, 1.302
     - 17 by 14
     - 1.83, left out

fa_1 A-SUM~neg on Magic's netlist is the one arc that no grid holds. Its two side states (B CIN = 01
and 10) have nearly the same delay at input slews between 0.41 and 1.10 ns and loads under 1.2 fF,
and which one is the slower swaps there, while their rising slews differ by about 5 ps. The table
takes the slew of the slower state, so rise_transition jumps along that line, and after two splits
30 points (4 middles and 26 quarter points) still miss, worst +3.65 ps (+10.1%, 1.83 of the bound)
at 1.099 ns and 0.52 fF. The extracted fa_1 is written without the arc, which its file names in its
opening comment, and the arc stands in ``signoff/pending`` with its figures. The later stages read
that comment: the Ceff predictions and OpenSTA take the arc with the kit's tables alone,
``make check-ceff`` and ``make check-wire`` list it by its row between grid points and fail without
that row, and the reports mark it as left out.

Each point has its own stop time and maximum step. From the kit's delay d and output slew s at the
point, with s turned into a full-swing time S and the input ramp time T:

* stop time: 20 ps + T + 2 max(d, 0) + 3 S + 20 ps;
* maximum step: min(T, S) / 50, at least 0.05 ps.

Integration is Gear. The control block is written out point by point (``alterparam``, ``reset``,
``tran``, four ``meas`` and one ``echo``), so no loop counter has to survive ``reset``.

Pin capacitance
---------------

Input capacitance is charge over swing. The pin is ramped through a full swing in the first
sensitising state of its first arc, at the fifth slew of the grid and the smallest load, and the
source current is integrated over the whole transient. ``rise_capacitance`` comes from the rising
input and ``fall_capacitance`` from the falling one, and ``capacitance`` is their mean. The charge
between two settled states does not depend on the input waveform, which is what
``tests/test_capacitance.py`` uses: it drives inv_8 through a 10 kΩ resistor and compares the charge
with our committed figure.

Runs and failures
-----------------

One deck is written per cell, related pin and output. It loads the models once and holds every
state, both output edges and all points of the first grid of that arc, plus the two capacitance
points. The middles, the quarter points, the named points and the points the grid gains run in later
rounds, one deck per cell, related pin, output and output edge, so that a cell of one pin keeps two cores busy. Decks
run in parallel, one ngspice process with one thread each, in a folder of their own under
``build/runs``. ngspice built with OpenMP runs two threads unless a deck says ``set num_threads=1``
in a ``.control`` section, whatever ``OMP_NUM_THREADS`` says; two such runs on two cores took 100 s
where one thread each took 2.4 s (the extracted inv_8 hand deck of the tests, 2026-12-21), so the
runner refuses a deck without that line before it runs, and every hand deck of the tests carries it. The runner starts the decks with the most work first, counting a deck's work as the
least number of time steps its transients take (each stop time over its maximum step), because a
point of the arc decks takes from about 1,200 such steps on average (inv_8) to 2,100 (fa_1 SUM).

Because every deck holds one related pin, the arcs of some pins of a cell can be measured again
alone (``make lib CELLS=a2111oi_1 PINS='A1 A2'``). The cell's measurement file must exist, its other
arcs and pin capacitances are kept as they are, and the file lists the pins measured again
(``measured_pins``). The a2111oi fault builds this way, because its patched NMOS lies on the pull-down
path of A1 and A2 only.

A result is cached under ``build/cache`` by the SHA-256 of the deck text, the included netlist,
every file that the model section reads (the include tree is followed, because the kit's files all
carry the same date) and the ngspice version. A deck names the netlist and the reduced models by
paths relative to its run folder, so its text and key do not depend on where the project lies, and
a copy of the project with its build reuses the cache. A run is accepted only when ngspice exits with status
0, no log line holds an error, a failed ``meas`` or ``timestep too small``, and every point printed
a number for every value. Anything else stops the stage with the deck's path and the failing line,
and no value is filled in.

There is one exception. ngspice 45 ended the falling-output run of the named case
``fresh_fa1_cin_cout_stop`` (fa_1 CIN to COUT, stop 1.6173 ns at a 0.62358 ps step) with
``Timestep too small; time = 1.6173e-09`` at exactly its stop time, after every measurement of the
point had been taken, and the same deck ran clean at every other stop time tried, so no rule for
the stop time avoids it. Every transient of the arc, capacitance and pi-load decks therefore prints
its own end time (the last sample of ``time``) after its values, and the deck tells the runner each
point's stop time and step. The message is accepted when its time lies within one step of a point's
stop time (plus half a unit in the sixth digit, which ngspice's ``%g`` rounds), every point printed
all its values, and no point ended one step or more before its stop. ngspice writes the message to
stderr and buffers stdout, so the log's line order cannot tie a message to a point; the end times
do. When the aborted transient is the deck's last, ngspice also exits with status 1 and prints
``no simulations run!``, which is accepted in that case only. The points whose stop time matched
are recorded with the result (``stopped_at_stop_time`` in the direct runs' file).

Written library
---------------

``vane_load/writer.py`` writes one complete Liberty file per cell. The header takes the kit header's
units, thresholds, derate, operating conditions and voltage map. Each cell has the kit's pins,
functions and power pins, its area from the kit LEF's ``SIZE``, our measured pin capacitances, and
one timing group per kit arc with our four tables on our own indices (template
``vane_load_10x10``, or ``vane_load_12x13`` and the like where the grid gained points). Input ``max_transition`` is the largest grid slew and output
``max_capacitance`` the largest grid load. We write no power or leakage groups.

Pi loads
--------

A pi load is a near capacitor C1 on the output, a resistor R and a far capacitor C2, driven at one
input slew. Loads are written per arc to ``build/loads/CELL.json`` by ``vane-load loads``, in the
kit's units (ns, pF and kΩ, so R times C is in ns).

The grid of an arc has three input slews, at a quarter, a half and three quarters of the
logarithmic span of the kit's slew index, and four total capacitances at a quarter, a half, three
quarters and all of the span of its load index. Each total is split with a C1 share of 0.1, 0.3
and 0.6 behind R of 100 Ω, 400 Ω, 1.6 kΩ and 6.4 kΩ, plus one load with R = 0, where the split does
not matter. That gives 156 grid loads per arc.

The held-out loads are 12 per arc, drawn with the seed in ``spec/limits.toml``. Each arc has its own
stream, seeded by the seed and the CRC-32 of the cell and arc names, so adding an arc changes no
other arc's loads. Total capacitance is drawn log-uniformly between the grid's smallest and largest
totals, R log-uniformly from 100 Ω to 6.4 kΩ, and the C1 share uniformly from 0.1 to 0.6. The input
slews take turns among three that the grid does not use: the geometric midpoints between the grid's
slews, and one as far below the smallest. No held-out load can therefore sit on a grid point.

Named cases are kept in ``tests/cases/ceff/review_loads.json``, each with the run that found it:
the design review's six inv_8 loads at 0.1 ns input slew, and six loads of a held-out draw with
another seed (20261220, run on cddb727) on which the first build missed or gave no value (fa_1
A, B and CIN to COUT and B to SUM, ebufn_4's enable arc, and the fa_1 load whose run ended at its
stop time). A case may name a ``timing_sense``, so that it serves only one group of a split arc.
Named cases are review loads: every method is tried on them first and they may steer a method
choice, so they never count in the held-out figures. ``make check-ceff`` still judges each one by
name at both edges.

Direct runs
-----------

``decks/pi_load.sp`` places the cell with C1 on its output, R to a far node and C2 there. One deck is
written per cell, related pin, output, load set and output edge, so that the grid's a2111oi_1 decks
do not set the critical path alone. Each point measures the input's delay-threshold crossing and
the delay and slew thresholds at both ends. Every sensitising side state is simulated, and at each
load and edge the state with the largest near-end delay is kept with its far-end figures, as in the
tables. The state and every state's four figures are kept in ``build/direct/KIND/CELL.SET.json``, with the
near end's lowest and highest voltage over the run (``near_min`` and ``near_max``), which show how
far a fast input pushes the output past its rails.

The window runs to 20 ps + T + 2 max(d, 0) + 3 S + 5 R C2 + 20 ps, where d and S are the kit's delay
and full-swing slew at total C, and the maximum step is min(T, S1) / 50, with S1 the kit's slew at
C1 alone, because the near end can be as fast as the driver into C1. ngspice refuses a zero
resistor, so R = 0 is simulated as 1 mΩ, which moves the far node by R C2, under 0.001 ps at 1 pF.

Effective capacitance and the predictions
-----------------------------------------

``vane_load/ceff.py`` predicts the near-end delay and slew of each arc, edge and pi load from a pair
of delay and slew tables, ours or the kit's. Each method is one function registered by name, and
each also gives the far end as the response of R and C2 to its near-end waveform.

* ``single_ceff``: the table at the Ceff whose ramp charge up to the delay threshold matches the pi,
  Ceff = C1 + C2 (1 - (τ/t)(1 - exp(-t/τ))), τ = R C2, t = p Tr. Tr is the full-swing time of the
  table's slew at the current Ceff and p the delay threshold's share of the swing. The iteration
  starts at C1 + C2 and stops when the relative change is below the tolerance in
  ``spec/limits.toml``, or fails after its iteration count. The near-end waveform is that ramp.
* ``per_threshold``: the same iteration once for each of the lower slew, delay and upper slew
  thresholds, each with t at its own share of the ramp. The delay is the table at C50, and each slew
  threshold is crossed where the ramp of the table at its own Ceff crosses it. The waveform runs
  straight through the three crossings.
* ``thevenin``: a saturated ramp (start t0, duration dt) behind a resistor Rd, fitted so that into
  the lumped single Ceff it gives the table's delay and slew, and then solved exactly into the real
  pi.
* ``total_c``: the table at C1 + C2, as a ramp.

The Thevenin fit takes Rd from the table's slew slope, Rd = (dS/dC) / ln((1 - a)/(1 - b)) for slew
thresholds a and b, which is the resistor whose exponential into C grows the slew at the table's
rate. dS/dC is the secant of the bilinear table's load interval at Ceff. With τ = Rd Ceff fixed,
the slew gives one monotonic equation in τ/dt, which has a root whenever the table's slew is larger
than Ceff dS/dC, and t0 then follows from the delay. We tried Rd from the delay slope first, as in a
lumped exponential, and it had no solution on any of the twelve inv_8 review points, because a CMOS
driver's delay grows faster with load relative to its slew than any ramp behind a resistor can. A
fit that has no solution gives no value for that load and says why, and no source is clipped.

RC responses are solved exactly. The source is a sum of ramps, and the pi's two modes give each
node's ramp response in closed form, so the threshold crossings are found by root-finding on the
exact waveform. Far ends of ramp and piecewise-linear near-end waveforms are solved the same way.

Driver model
------------

The NLDM methods above cannot hold the near-end slew of a strong driver behind a shielding resistor,
so the gate judges a prediction made with a driver model: each arc's output stage in one side state
is a static current source I(Vd, Vo) with a Miller capacitance Cm(Vd, Vo) between its gate net and
the output and an output capacitance Co(Vd, Vo). Into a pi load it obeys

    (C1 + Co) dVo/dt = I(Vd, Vo) + Cm dVd/dt - (Vo - Vf) / R,    C2 dVf/dt = (Vo - Vf) / R

The output stage is the channel-connected component of the output in the kit's subcircuit: every
transistor reached from the output through drains and sources, stopping at the rails. Vd is the
gate net of that component whose switch-level value changes when the related pin switches in that
side state and output edge, and which gates the path that then conducts to the rail the output
moves to (``vane_load/stage_nets.py``). The other gates of the component keep their levels after
the edge. A stage with no such net, or with more than one, stops the stage with the arc named. For
inv_8, nand2_1, a2111oi_1 and mux2i_2 A0 and A1 Vd is the related pin. It is an internal net for
buf_1 (a_27_47#), fa_1 (a_76_199# for COUT, a_995_47# for SUM), xnor3_1 (a_78_199#) and ebufn_4's
data arc (a_27_47#). Two gates can flip at once: when TE_B falls, the header's TE_B and the footer's
a_214_47# both change, so ebufn_4's enable arc takes TE_B for a rising Z and a_214_47# for a
falling Z. mux2i_2 S takes S for the negative arc and its inverse a_27_47# for the positive one.
Disable arcs have no driver model.

An internal Vd is brought out as the last port of a copy of the subcircuit, and its waveform is
recorded per input slew and edge with the output driving a lumped capacitor, once into each of the
kit table's second, fourth and sixth load index for that arc (fa_1 SUM 1.30, 8.82 and 59.8 fF). A
three-state output's index holds the pin's own capacitance, so its recordings sit at the index less
the kit's Z capacitance of 5.20 fF (ebufn_4 1.38, 10.48 and 79.7 fF external). The kit's figure and
not our own is taken off, so that both netlist kinds record into the same loads: our extracted Z of
8.74 fF is more than the kit's second index less nothing but its own 5.20 fF. Every output starts
at its level through an initial condition, and a three-state output also has the arc decks' 1e12 Ω
pull to that level, so that ebufn_4's Z starts at 1.8 V before TE_B falls and not where leakage
would put it. The first build recorded Vd with the output held at its starting rail by a source.
That acts like an infinitely heavy load: the model's own near-end slew came out 5 to 20% fast on
fa_1 SUM, xnor3_1 X and ebufn_4 Z, the playback of fa_1 A-SUM missed by -11.2% and behind 6.4 kΩ
the gate missed the falling near-end slew of fa_1 SUM and ebufn_4 A to Z on 14 grid loads (worst
-6.4%, ``make ceff-grid`` on 403c823).

One gate deck runs per related pin, input slew and recording load. Its window is 20 ps, its ramp
and 1 ns, and its step a fortieth of its ramp, rounded to two digits and at most 2.5 ps. The window
follows Vd, not the output, because the model reads only Vd: into the sixth index fa_1's SUM takes
1.4 ns longer to settle than into the second, where a_995_47# settles 110 ps later. Each recording
is checked after its run. Vd must start within 2% of the supply of its first rail and stay within
2% of the other over the last tenth of the window, and the output must start within 2% of its rail
and pass the first slew threshold of its edge inside the window. The output need not go further:
into 59.8 fF at the fastest held-out slew the extracted fa_1's rising SUM stood at 0.887 V when the
window ended, after a_995_47# had settled. A gate net that the window cuts is recorded again, alone
with the others its deck cut, with the time after the ramp 1.5 times as long, in at most four runs
in all; a recording that still fails stops the stage with its deck named. On plain netlists no
recording of the eight cells needs a second run. On extracted ones 25 of fa_1's 27 gate decks cut
one to three of their twelve gate nets, whose Vd settles up to 1.15 ns after the ramp, and the second
runs took 25 s of the 259 s of fa_1's gate decks. The step of 2.5 ps changed buf_1's recordings by
under 10 mV and their mid-swing crossing by under 0.3 ps against the fastest ramp's step, which
``tests/test_driver_ngspice.py`` holds.

A load's model uses Vd interpolated in the log of the external load between the two recordings that
bracket its own C_delay, and the nearest recording outside their range (``vane_load/recordings.py``).
Because C_delay comes from the model, it is found as a fixed point, starting from the middle
recording and iterating until C_delay moves by less than 1%, within 20 iterations; a load that does
not settle gets no value with its last iterates, and so does one whose recordings needed by the mix
failed. The driver stage uses the cheaper of two forms of this rule. It solves the ladder and every
pi load once per recording, finds each recording's effective capacitances and near-end figures as
before, and interpolates them, the shapes and the near-end waveform at the fixed point, so a load
costs three solves. The mixed form interpolates the Vd waveform itself at C_delay and solves the
ladder and the pi again with it until C_delay settles. ``make vd-forms`` runs the mixed form as
the reference on every grid load at a falling output of fa_1's SUM arcs and ebufn_4 A to Z, in the
state the stage chose, and sets the gate's prediction at each form's effective capacitances side by
side (``reports/vd_forms.md``). The loads behind 6.4 kΩ are the planning run's points. The playback
plays back the mixed waveform at the stage's own mix of that load and state.

The cheaper form is to stand where it matches the mixed form within 0.1 of the bound. On the plain
grid (``make vd-forms`` on 47f16c1, ``reports/vd_forms.md``) it does so on every load below 6.4 kΩ,
within 0.007 of the bound on fa_1 and 0.077 on ebufn_4, and not behind 6.4 kΩ, where the two
differ by up to 0.145 of the bound on fa_1 SUM and 0.157 on ebufn_4 A to Z, always in the falling
near-end slew. On the extracted grid the largest differences are 0.059 below 6.4 kΩ and 0.101
behind it (fa_1 A-SUM~neg). Behind 6.4 kΩ the mixed form is the closer one: fa_1 CIN-SUM~neg's worst
plain point is -3.3% with it and -4.0% with the cheaper form, and the planning run, which solved
the mixed form, found -3.4%. We still use the cheaper form
everywhere, because both hold every one of those points inside the bound and the mixed form does
not fit the budget: on fa_1's held-out loads it took 100.6 s of one process's CPU for the chosen
state alone, where the cheaper form solves every state of the three CI sets in 86 s, and the CI run
is within a few minutes of its limit (``doc/budget.rst``).

``decks/driver.sp`` builds every table of a cell in one ngspice session. Each distinct output-stage
table has two instances on shared sources. Models whose output, stage transistors, Vd and held gate
levels match share one table, because the rest of the cell reaches the output only through those
gates: fa_1 needs 2 tables for its 36 arc, state and edge models and xnor3_1 needs 1. The first gives the current, with a nested ``dc`` sweep of Vd and Vo
from -0.5 V to 2.3 V on a 73 by 73 grid, and, with the small-signal source on Vd, Cm = Im(I)/ω. The
second has the small-signal source on Vo and gives Co = -Im(I)/ω. The capacitances come from one
``ac`` run at 100 MHz per operating point of a 25 by 25 grid over the same span, set with ``alter``.
I is the current from the cell into the load. The span covers the overshoot of a fast input into a
light load: our inv_8 model at 10 ps into 0.5 fF reaches 2.22 V and -0.34 V.

``vane_load/solver.py`` solves the equation for many loads at once, as a vector of independent
circuits, by the trapezoidal rule in charge form, so the Miller term enters as Cm times the step's
change in Vd. Every circuit has 1,500 uniform steps up to t_near = t_Vd + 8 Rd Ctot, and then
growing ones to t_near + 12 (Rd Ctot + R C2), where t_Vd is the time Vd settles, Ctot = C1 + C2 + Co
and Rd = (Vdd/2) / I at the final Vd and Vo = Vdd/2. A pi load has 1,500 growing steps, for its far
end. A ladder load has 200, because only its near-end crossings, which fall in the uniform steps,
and its last step, for the settled check, are read. Each step takes at most 12 Newton
iterations to 0.1 µV. A circuit that leaves the table, whose iteration does not settle, or whose
ends have not settled within 2% of the rail at the end stops, and its load gets no value with the
reason; the other circuits go on. Nothing is extrapolated. The circuits of several arc states go
into one solve, up to 4,000 circuits, and each Newton iteration works only on the circuits that have
not settled. Both leave every circuit's arithmetic as it was, and the eight cells' driver files came
out equal to the last bit, while the solves took 127 s of CPU instead of 302 s (six cells at a time
on the same six cores, from cached decks). Two later changes also leave the results equal to the
last bit: the ladder's shorter tail, and arrays laid out by time step so that each step reads one
contiguous column of every circuit. On fa_1's CI loads with the loaded recordings they took one
process's solves from 162 s to 121 s and then to 86 s of CPU, and fa_1's driver files came out the
same. A cell's ladder loads and pi loads now go into separate calls of up to 4,000 circuits each,
where each call held both before, which took the same solves to 62 s, because a call's cost is
mostly per step and the pi loads need few calls. That batching leaves every figure as it was is
what ``tests/test_driver_ngspice.py`` holds for nand2_1. One worker job per arc instead of per cell
took 134 s for fa_1, so the jobs stay one per cell.

Each arc, state, edge and input slew has a ladder of 40 lumped loads: the cell with no external
load, then 39 loads spaced geometrically from 0.1 fF, the 38th of which is the kit's largest load
index and the last one step past it. The last step gives a bracket to a lumped load at the largest
index, which crosses a rounding error after a rung placed exactly there. Without that step, 93 of
the 97 grid points without a value were the R = 0 loads at the largest total. The ladder and every
pi load at that slew are solved in one call. For each of the first slew threshold, the delay
threshold and the second slew threshold, Ck is the ladder load whose crossing time equals the pi's,
by linear interpolation within one bracket of neighbouring rungs. The crossing time need not grow
along the ladder: on a light load the Miller charge of a fast input first pushes the output past its
rail, so the lightest rungs can cross later than heavier ones (ebufn_4's rising enable arc drops up
to 19 rungs below -0.5 V). The bracket is therefore the first pair of rungs on the heavy side of the
earliest crossing whose times hold the pi's, and a crossing that no bracket holds gives no value
with the reason. A rung whose solve fails is dropped and named, and a load loses its value only when
its own bracket needs that rung. The state is the one whose model is slowest into the pi (the first
wins a tie), which is decided from the models alone. With D(C) and S(C) the table's delay and slew, S' = S
times the slew derate, and f(C) = (t50 - t_first) / (t_second - t_first) the shape of the model's
lumped response, interpolated on the ladder,

    delay = D(C50)
    t_first = D(C_first) - f(C_first) S'(C_first),    t_second = D(C_second) + (1 - f(C_second)) S'(C_second)

and the slew is (t_second - t_first) / derate. This is ``driver_ceff``, with our tables or the
kit's.

Its far end reads the table too. The near-end waveform is the model's own response into the pi in
the chosen state, re-timed so that it crosses the first, delay and second thresholds at t_first,
D(C50) and t_second. Time is stretched linearly between those crossings, and the part before the
first and the tail after the second are shifted without stretching, so the tail keeps its own time
scale. That waveform drives R into C2, solved exactly on each linear segment. The model's response
into the pi, not its lumped response at C50, is the one to re-time: with R above the driver's own
resistance the real near end passes the upper threshold early and then creeps to the rail on the
(R + Rd) C2 time scale, and that tail carries most of C2's charge. The model's own near and far end
are reported beside it as ``driver_waveform``. The first build took the far end from that waveform,
and it missed by up to 58% in delay on the stacked a2111oi_1 arcs and by 10.7% to 14.3% in slew on
five fa_1 SUM arcs, whose Vd is an internal net recorded with SUM held, so the output's Miller
charge on it is lost; re-timed, every one of them holds (see Results). The choice rests on the grid
and the named cases: on the grid of the eight cells the re-timed far end holds all 9,358 points
that have a value, where the model's own far end misses 722 (``make ceff-grid`` on 1b3d8c8,
``reports/ceff_first_cells.md``).

The tables, the gate waveforms, every load's Ck and the chosen state's near-end waveform (as
progress against time from the input's crossing) are in ``build/driver/KIND/CELL.npz`` and
``CELL.json``, keyed by the hash of the deck, the loads and the solver's code, so a change to the
table lookups does not repeat the solves.

``decks/driver_playback.sp`` plays a model back in ngspice: table2d code models give I, Cm and Co
by bilinear interpolation of the same tables, a B source adds Cm dVd/dt - Co dVo/dt, and the deck
fails when the gate net or the output leaves the table, because table2d holds its last value there.
In pytest the playback and our solver agree within 1% on a made-up stage, and a doubled Cm or the
other edge misses. ``make playback`` plays one arc and state per cell back into the held-out loads
h0, h1 and h2 at both edges and holds the result to the gate's bounds against the transistor runs
of the same state.

A series stack breaks the static model, because its internal charge does not follow the output at
once. On a2111oi_1 the PMOS chain nodes a_217_297#, a_316_297# and a_420_297# all stay on Y while it
falls in the A1 and A2 states, a_217_297# and a_316_297# in the B1 states and a_217_297# in the C1
states, and the model's own far end misses by 58%, 53%, 35% and 12% of the far-end delay. The
re-timed far end takes the table's crossings instead, so those arcs hold. In the A1 and A2 states the
stack also raises Cm to 5.4 fF and 5.8 fF, against 1.4 to 2.9 fF in the other states, and on a
rising Y at the fastest held-out slew the model's Miller charge drives Y past -0.5 V. The transistor
runs of the same loads dip to -0.19 V at most (held-out h0 of A1), and where both have values the
model dips about four times deeper (A1 h6: -0.22 V against -0.06 V). So the Miller charge of the
static model is too large in those states, not the table too narrow, and the span stays -0.5 V to
2.3 V. Two held-out points of A1 and one of A2 have no value. The two-port model, which carries a
stack node as a second state, is not built yet. D1, whose PMOS X4 cuts the chain off Y, holds the
gate.

The gate
--------

``make check-ceff`` judges ``driver_ceff`` with our tables on every arc's held-out loads: the worst
near-end delay and slew within 5% or 2 ps, and the worst far-end delay and slew within 10%, from
``spec/limits.toml``. Each named case is judged on its own with the same bounds, under
``CELL/PIN-OUTPUT@CASE``, and an arc counts as validated only when its held-out loads and all its
named cases pass. An arc that misses stands in ``signoff/pending`` as
``vane-load:ceff:KIND:CELL/PIN-OUTPUT``, KIND being the netlist kind it was measured on (with
``~pos`` or ``~neg`` after a split arc, as in ``fa_1/A-SUM~neg``), with its four worst errors, the count of held-out points without
a value and the smallest held-out R at which it misses. A named case that misses stands under its
own name with its own errors until it passes. It is still simulated and judged in every
run, and fails the gate when a worst error grows past the recorded one by more than the listed
margin in both percent and picoseconds, or when more points lose their value. A row whose arc passes
fails the gate too, so it cannot stay on the list unseen.

On the grid and the named cases of the eight cells, ``driver_ceff`` holds both near-end figures on
9,372 of 9,386 points (99.9%) on plain netlists and 9,378 of 9,386 on extracted ones, against 81.8%
and 86.0% for ``thevenin``, the best NLDM method (``make ceff-grid`` on afbb7a8,
``reports/ceff_first_cells.md`` and ``reports/ceff_first_cells_extracted.md``). The points it misses
are falling near-end slews behind 6.4 kΩ on the stacked a2111oi_1 A1, A2 and B1 (12 plain points, by
up to -9.5%, and 6 extracted ones, by up to -6.2%), which stand in ``signoff/pending`` under the
two-port model, one rising near-end slew of ebufn_4's enable arc on the extracted grid (+5.01%, g62,
a model whose Vd is TE_B itself), and the loads without a value. With the gate net recorded into a
held output (``make ceff-grid`` on 403c823) it had held 9,356 and 9,370 points, and missed the
falling near-end slew behind 6.4 kΩ on fa_1 SUM and ebufn_4 A to Z as well, on 14 plain and 6
extracted points by up to -6.4%. On the planning run's 252 grid loads of those arcs (every load
behind 6.4 kΩ at a falling output) the worst near-end slew went from -6.4% to -4.0% on plain
netlists (fa_1 CIN-SUM~neg, g127, 0.81 of the bound) and from -6.3% to -2.1% on extracted ones, and
the model's own waveform now holds both near-end figures on 91.6% and 91.7% of the grid and review
points, where it held 78.4% and 74.7% with the held recording.

Before the driver model the gate judged the NLDM method with the largest share of grid and review
points inside the near-end bound: ``thevenin`` had 87.0% of 2,820 points, against 85.5% for
``per_threshold``, 75.5% for ``total_c`` and 69.9% for ``single_ceff`` (``make ceff-grid`` on
388b232, ``reports/ceff_first_cells.md``).

The fanout net
--------------

``tcl/fanout_net.tcl`` draws one net in Magic: a trunk of minimum-width met1 from the driver pin
through two junctions, and five branches of 25 to 180 um on met1 and met2 with vias, each ending in
a receiver pin. The farthest receiver (r3) sits behind 500 ohm of wire. extresist needs a device
terminal at the end of every branch, because Magic 8.3.629 ends with a segmentation fault on a net
whose only terminals are ports, so each receiver pin ends in a minimum nfet gate behind a met1 pad,
an mcon, li1 and a poly contact, the path a cell's input pin has; that path adds about 280 ohm. The
script writes Magic's C-only extraction, extresist's network and each receiver's gate box, and
``vane-load fanout-net`` copies them into ``tests/cases/fanout_net/``.

extresist gives one resistor per branch and a capacitance weight per node, but ``ext2spice``
leaves the whole net's capacitance on the port node. ``vane_load/rctree.py`` therefore keeps the
net's C-only capacitance (65.37 fF) and splits it over the nodes in extresist's proportions. The
tree is reduced to a pi by its first three driving-point admittance moments (O'Brien and
Savarino), and each receiver's transfer from the driver pin keeps its first two moments. With the
kit's buf_1 pin capacitance on every receiver the pi is C1 11.05 fF, R 259.4 ohm and C2 64.83 fF.

``decks/wire.sp`` drives the net with the cell and loads every receiver pin with a buf_1 of the same
netlist kind, so the receivers' Miller charge is in the reference. Every sensitising state is run
and the slowest near-end delay is kept, as in the pi decks, at the arc's fastest held-out input
slew (one slew keeps the decks, with five buf_1 each, inside the CI budget). Each receiver's far
end is predicted from a method's near-end waveform, re-timed through the table as for a pi, and
driven through the two poles of that receiver's moments (one pole where the second moment gives
no second). A hand deck of inv_8 (``tests/cases/fanout_inv8.sp``) gives the same near-end and
receiver figures as the wire deck to 0.1 ps, and the two-pole receiver r3 driven by a ramp is
within 10% of ngspice on the whole tree in delay and 5% in slew.

OpenSTA
-------

``vane_load/sta_loads.py`` places one driver instance per arc and load in a flat netlist, the related
pin on an input port of its own and the other inputs tied to the arc's first sensitising state. A
held-out pi load's far node is an output port, which adds no capacitance, and the fanout net carries
a buf_1 on every receiver. ``vane_load/spef.py`` writes the nets as SPEF with explicit units. Each
delay calculator runs in its own ``sta`` process (``tcl/dcalc.tcl``), with our Liberty and with the
kit's, and every edge into the driver's output other than the timed arc is disabled, the other
timing sense included, because OpenSTA merges a disabled arc's slew into the output pin's. A load
with R = 0 is written behind a 1 mohm resistor, because OpenSTA drops a load pin's capacitance on
the driver's own node and dmp_ceff_two_pole gives an infinite wire delay to a load of zero Elmore
delay. prima and ccs_ceff are reported as not run, because no library here has output_current
tables. Any warning or error from ``sta`` fails the stage.

``make check-wire`` holds the gate's prediction on the fanout net, the table at the driver-model
Ceffs with the far end through each receiver's moments, to the path bound at every receiver, and
OpenSTA's pi under dmp_ceff_two_pole to our own tree's first three admittance moments within the
moment bound, with the pin capacitances OpenSTA adds (every receiver's and a three-state driver's
own). A net with R = 0 is compared as one capacitance.

Corner spread
-------------

``make spread`` (``vane_load/spread.py``) reads every Liberty file that the kit ships for
sky130_fd_sc_hd, eighteen named in ``spread.KIT_CORNERS``; a file missing from the kit, or one the
list does not hold, stops the step with the file named, and so does any error of the Liberty reader,
which first checks each file whole and then parses only the library's eight cells. Each corner's
process, voltage and temperature are those of the ``operating_conditions`` group that its header
names as the default, and the file's name is only compared with them in the report. Two files that
name the same corner (each ``_ccsnoise`` file and its plain twin) are compared table by table over
the eight cells, indices, values and header conditions; equal ones count as one corner, and unequal
ones as two, the second named by its file.

For every arc and each of its four tables the points are those of the tt table's grid. At each
point every corner's table is looked up bilinearly on its own indices, in its own header's time
and capacitance units, and Df = (max - min) / min x 100% (the reference thesis, Energy Reduction
Techniques to Increase Battery Life for Electronic Sensor Nodes, section 1.3.1.2) enters only where
every corner's value is at least the floor of ``spec/limits.toml`` (10 ps) and the point lies inside
every corner's index range. The arc's Df per table is the largest over the points that enter, with
the point and the corners that gave the largest and smallest value; of equal values the corner read
first is named, and of equal Dfs the first point in the grid. The points left out are kept with
their reason in ``build/spread.json`` for the findings. Df_c of a corner is the same formula over
the pair (tt, that corner), at the points where both have a value of at least the floor, the
largest over the arc's four tables, and is judged against the limit of ``spec/limits.toml`` (372%);
that is a property of the kit that the report states, not a gate on the project. A corner whose
temperature lies outside -40 to 125 C is flagged as extrapolated. A table of the three-state
disable arc with one value (its transitions) is one point with no indices.

The step reads about 330 MB of Liberty text in one process per core. It took 16 s on eight cores,
and 26 s (47 s of CPU) on two in the CI run of 4204060.

On 42c80a5 (``reports/spread.md``) both ``_ccsnoise`` files hold exactly the tables of their twins
(ff_n40C_1v95 and ss_n40C_1v60), so there are sixteen corners, none of them outside -40 to 125 C.
Every header gives process 1.0, so only the corner's name tells ss from ff. The largest Df of every
cell lies at a point where the fastest corner's delay is just above the 10 ps floor, mostly at the
1.5 ns input slew, and comes to 1,412% (inv_8) to 13,042% (ebufn_4 TE_B to Z enable); the median Df
over the points that enter runs from 343% (inv_8) to 834% (a2111oi_1), against 372% in the
reference thesis for a whole multiplier over three process corners. Against tt, ss_n40C_1v28
passes the 372% limit on all 31 arcs, ss_n40C_1v35 on 30 and ss_n40C_1v40 on 27, every other corner
but tt_100C_1v80 on 2 to 17, and tt_100C_1v80 on none (its largest Df_c is 161%).

Findings
--------

``make report`` (``vane_load/findings.py``, ``vane_load/findings_report.py``) reads the direct runs and
the predictions of every cell, netlist kind and load set (``SETS``, by default review, held_out and
fanout; the committed report adds grid) and turns each arc, output edge and load into a point. A
point's figures are the kit's table at the driver-model Ceffs, at the single Ceff and at total C
against the direct run, at the near end and the far end (on the fanout net, at the receiver whose
error is the largest share of the bound). Its error is taken as the gate takes it, a share of the
bound (5% or 2 ps at the near end, 10% at the far end), and the points are ranked by the
driver-model error of their worst figure. Ties go by kind, cell, arc, edge, load set and load id.

Each arc and output edge of each kind gets one action, in this order:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - action
     - when
   * - re-characterise
     - the signed median of (kit - ours) / ours over the arc's delay and slew entries of that edge
       in our written table lies past the kit median bound of the kind (25% plain, 10% extracted)
   * - none
     - no point of the arc and edge misses the bound
   * - derate
     - every figure that misses keeps one sign over the arc's loads and stays within twice the
       bound; the factor f on the kit's value is the one that makes the worst error least, with
       r = direct / kit over the loads, f = 2 / (1 / r_min + 1 / r_max)
   * - avoid for high-R nets
     - the smallest R at which the arc misses is above 0, loads below it exist (they all hold), and
       the median share of the bound above it exceeds the median below; the finding names that R
   * - re-characterise
     - no rule above fits; the reason says which condition failed

A point takes the action of its arc on the extracted kind where that kind was measured, because
the plain kind's distance from the kit is mostly layout capacitance that plain netlists lack. Loads
where the single Ceff did not converge are listed with their last iterates, and our own listed
misses in ``signoff/pending`` are named. ``vane_load/audit.py`` adds the table findings of the
kit's tt tables and ours: entries that fall as load grows, transition entries that fall as input
slew grows, rise and fall tables whose trends along an axis disagree in sign, negative delays and
delays under the spread step's 10 ps floor, and the points that the spread step left out. The audit
skips the two one-value transition tables of ebufn_4's disable arc, which have no axis to step
along, and the report counts them as ``tables_skipped``. The report
also gives histograms of the near-end delay error of the kit's table per kind and arc class
(negative unate, positive unate, split non-unate, three-state enable) at the three Ceffs, drawn into
``build/reports/`` with their counts in the text, and for every R bin above 0 whether the median
error at the single Ceff is below the median at total C. That comparison is reported and is not a
pass mark.

The committed ``reports/findings.md`` comes from ``make report SETS="review held_out grid fanout"`` on
b05b840, reading the stage files that ``make driver-report`` with the grid wrote for both kinds on
a381563. The stage code changed after that only in the driver solves' batching (1175ccf), whose files
came out bit-equal. Of its 20,332 points the kit's table misses the bound worst on the plain netlists
at mux2i_2 S to Y (negative sense) rising, near slew +88.7% at 35 ps and R = 0, and on the extracted
ones at ebufn_4 TE_B to Z rising, near slew +27.4% behind 6.4 kohm. On the extracted kind 54 of the
60 arc edges get re-characterise (15 of them because the kit's table is past the 10% kit median bound
at lumped loads), 2 derate (a2111oi_1 A1 rising and nand2_1 B falling) and 4 none (the other rising
a2111oi_1 arcs). On the extracted kind the kit's near delay at the single Ceff beats its value at total C behind
6.4 kohm for every class but positive unate. Below that only the three-state enable arc gains in
every bin (split non-unate at 100 ohm by under 0.1 point), because at low R the kit's own distance
from our runs outweighs what the effective capacitance changes.

``make report CELLS=...`` takes any combinational cell of the kit. For each kind it first asks
``vane-load report-inputs`` which direct-run, prediction and Liberty files are missing, builds them
with ``make lib direct ceff`` when any are, and runs ``make spread`` for the same cells. Both reports
go to ``reports/`` only for the library's own cells; the findings of other cells go to
``build/reports/findings.md`` and their spread to ``build/spread.json`` alone.

Results
-------

The plain library of inv_8, a2111oi_1, nand2_1 and buf_1 was signed off by
``signoff run signoff/plain.toml`` on the sample that ``.ci/run`` builds from an empty ``build/``
(2026-12-19): SIGNOFF PASS, with 81 of 81 arcs items inside 5% or 2 ps and
``kit_median_error_tt_plain_pct`` at 12.85 against the 25% bound. The committed inv_8 Liberty gives
A a capacitance of 16.45 fF, against 17.65 fF in the kit's tt Liberty.

The eight-cell library adds mux2i_2, fa_1, xnor3_1 and ebufn_4. In the clean-clone run of
``.ci/run`` on 97c8b37 (2026-12-20) ``signoff run signoff/plain.toml`` ended SIGNOFF OPEN: lock,
rebuilt, liberty (28 of 28), logic (9 of 9), reference and the four faults passed, and 252 of 260
arcs items passed, the other eight being ebufn_4 points that stand under the ``tool:`` row of
three-state outputs above. ``kit_median_error_tt_plain_pct`` rose to 18.89 against the 25% bound,
and is 18.55 with the points the grid has gained since (the clean-clone run of ``.ci/run`` on
d55ad05, 2026-12-22).
In the same run ``make check-ceff`` validated 21 arcs and listed 9: the four
stacked a2111oi_1 arcs below, and five of fa_1's six SUM arcs, whose near ends hold but whose far
slews miss by 10.7% to 14.3% against the 10% bound. Every mux2i_2, xnor3_1 and ebufn_4 arc passes
at both ends, ebufn_4's enable arc included. ``make playback`` lists fa_1 A to SUM (near slew
-11.2%) and xnor3_1 A to X (near slew -5.0%, 1.00003 of the bound) and holds the other six samples.

With the far end from the table, ``make check-ceff`` validates 28 of the 30 arcs at both ends on the
held-out loads and the twelve named cases, and lists a2111oi_1 A1 and A2 only for three
rising-output held-out points without a value (A1 h0 and h3, A2 h3), where the single-port model
leaves its table as described above. Over every arc the gate's worst held-out errors with our
tables are -3.2% in near delay (inv_8 fall), -4.3% in near slew (ebufn_4 A to Z fall), -2.9% in far
delay and -3.4% in far slew (a2111oi_1 A2 fall), and 717 of 720 held-out points hold both ends. The
model's own waveform holds the far end on 679 of them. With the kit's tables at the same effective
capacitances, 22 points hold the near end and 174 the far end, and the worst errors reach +78% in
delay (xnor3_1 B to X) and +87% in near slew (mux2i_2 S to Y) (``make driver-report`` on 9e916be,
``reports/driver_model_first_cells.md``). Every named case holds both ends; the fresh fa_1 cases,
whose far slew the first build missed by 10.4% to 14.0%, now miss by 1.9% at most.

The held-out draw of seed 20261220, whose misses became the fresh named cases, was run again on this
method in a scratch copy of the project with that seed (the committed seed stays 1481): 0 of its 718
points with a value miss the far end, against 38 with the model's own waveform on the same eight
cells. Of the eleven worst re-timed errors that the planning run gives by arc and edge for these
cells, ten come out within 0.1 of a point. The eleventh, a2111oi_1 A1 rising, is -2.4% against
-0.6%, and its worst point (h9) gets its value only through the bracket rule, as the planning run's
points of up to -2.5% did.

The extracted library holds all eight cells, measured on Magic's netlists with the same decks
(``make lib KIND=extracted``, 820 s on eight cores, every per-cell file equal byte for byte to a first
run whose netlists held the capacitors in Magic's own order). In the clean-clone run of ``.ci/run``
on 5ec1b3b on two cores (2026-12-20), ``signoff run signoff/extracted.toml`` ended SIGNOFF OPEN:
lock, rebuilt, liberty (28 of 28), logic (9 of 9), reference and both extraction faults passed, and
250 of 260 arcs items passed, the other ten being ebufn_4 points under the extracted ``tool:`` row
of three-state outputs. ``kit_median_error_tt_extracted_pct`` was 6.80 against the 10% bound, where
the plain library gave 18.89, and with the points the grid has gained since and fa_1 A-SUM~neg left
out of the extracted library they are 6.74 and 18.55, with 242 of 252 extracted arcs items passed
(``.ci/run`` on d55ad05). On Magic's netlists the kit's tables come within 6% of our runs for
inv_8, a2111oi_1 and xnor3_1 and within 10% for nand2_1 and fa_1 (median of |kit - ours| / |kit| per
cell). buf_1 (10.3%), mux2i_2 (11.1%) and ebufn_4 (17.7%) stay further off: the kit reads slower
than our runs on mux2i_2 (+12.4% median of (kit - ours) / |ours|) and ebufn_4 (+21.5%), and faster on
nand2_1, buf_1 and fa_1 (-8.1% to -9.4%) (``reports/extracted.md``). In the same run ``make check-ceff
KIND=extracted`` validated 29 of the 30 arcs at both ends and listed a2111oi_1 A1 for two
rising-output held-out points without a value, for the same reason as on plain, and
``make playback KIND=extracted`` lists the same two samples as on plain (fa_1 A to SUM near slew
-13.3%, xnor3_1 A to X near slew -5.8%). The gate's worst held-out errors on extracted netlists are
-3.0% in near delay (inv_8 fall), -4.1% in near slew (ebufn_4 A to Z fall), -2.7% in far delay and
-3.1% in far slew (a2111oi_1 A2 fall).

On the fanout net, in the clean-clone run of ``.ci/run`` on d55ad05 on two cores (2026-12-22),
``make check-wire`` held 25 of the 30 arcs on plain netlists and 24 on extracted ones within the path
bound at every receiver. It listed the five arcs of a2111oi_1 on each kind: the net with its
receivers' pins (75.9 fF) lies past that cell's largest load index (31.1 fF), where the driver
model's ladder stops, so the gate has no value there. On extracted netlists it also listed fa_1
A-SUM~neg, which the extracted library leaves out (Grid and simulation control); ``make check-ceff``
validated 28 arcs on each kind and listed a2111oi_1 A1 and A2 on plain netlists, and A1 and that fa_1
arc on extracted ones.
The gate's worst path-delay error is +5.2% on plain netlists and +2.4% on extracted ones (both
nand2_1), and its worst receiver slew +4.1% and -3.7% (both inv_8). OpenSTA's pi
of every net (13 to 117 a cell) gave back our own tree's three admittance moments within 0.152%, where
the bound is 1%, and the planted fault ``spef_wire_r_1000`` was caught by that comparison. With our tables,
dmp_ceff_elmore's worst receiver error is +10.4% (inv_8's slew) and within 4.7% on the other cells,
dmp_ceff_two_pole's -14.2% (inv_8's slew, which it takes from the driver pin), and arnoldi's +23.9%
(``reports/wire_and_sta.md``). With the kit's tables the gate's prediction misses on every cell
with a value on plain netlists and on all but inv_8 on extracted ones, by -19.3% (nand2_1, extracted)
to +44.5% (xnor3_1, plain), with the signs the kit's tables show at lumped loads
(``reports/extracted.md``); the driver model's own waveform, which reads no table, holds every cell.
