Measurement method
==================

We measure every table of our library ourselves in ngspice, on the kit's transistor netlists and
device models, and take nothing from the kit's tables but the index range of each arc and a rough
delay and slew that sets each simulation's length. This page gives the conventions as they are
built. They are the conventions that ``signoff`` assumes when it simulates our tables again, so a
change here must keep the two in step.

Corner and netlists
-------------------

The corner comes from the locked signoff limits of the netlist kind (tt, 1.8 V, 25 C for
``plain``). The reader checks it against the operating conditions of the kit's
``sky130_fd_sc_hd__tt_025C_1v80.lib`` and stops when they differ. Devices come from
``libs.tech/combined/sky130.lib.spice`` at the corner's process section.

Plain netlists are the kit's subcircuits, copied from ``libs.ref/sky130_fd_sc_hd/spice`` into
``build/netlists/plain/CELL.sp`` at run time. The subcircuit's own port order is used when the cell
is placed in a deck. VPWR and VPB are tied to vdd, VGND and VNB to ground.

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

Grid and simulation control
---------------------------

Each arc has a 10 by 10 grid: ten input slews and ten loads, spaced geometrically between the ends
of the kit's own index for that arc and rounded to six significant digits. The kit's seven-point
grids are too coarse to hold the 5% bound between points on every arc, and ten points per axis
have held it on every arc measured so far.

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
state, both output edges and all grid points of that arc, plus the two capacitance points. Decks
run in parallel, one ngspice process with one thread each, in a folder of their own under
``build/runs``.

A result is cached under ``build/cache`` by the SHA-256 of the deck text, the included netlist,
every file that the model section reads (the include tree is followed, because the kit's files all
carry the same date) and the ngspice version. A run is accepted only when ngspice exits with status
0, no log line holds an error, a failed ``meas`` or ``timestep too small``, and every point printed
a number for every value. Anything else stops the stage with the deck's path and the failing line,
and no value is filled in.

Written library
---------------

``vane_load/writer.py`` writes one complete Liberty file per cell. The header takes the kit header's
units, thresholds, derate, operating conditions and voltage map. Each cell has the kit's pins,
functions and power pins, its area from the kit LEF's ``SIZE``, our measured pin capacitances, and
one timing group per kit arc with our four tables on our own indices (template
``vane_load_10x10``). Input ``max_transition`` is the largest grid slew and output
``max_capacitance`` the largest grid load. We write no power or leakage groups.

Results
-------

The plain library of inv_8, a2111oi_1, nand2_1 and buf_1 was signed off by
``signoff run signoff/plain.toml`` on the sample that ``.ci/run`` builds from an empty ``build/``
(2026-12-19): SIGNOFF PASS, with 81 of 81 arcs items inside 5% or 2 ps and
``kit_median_error_tt_plain_pct`` at 12.85 against the 25% bound. The committed inv_8 Liberty gives
A a capacitance of 16.45 fF, against 17.65 fF in the kit's tt Liberty.
