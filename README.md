# vane-load

vane-load checks how well the sky130_fd_sc_hd NLDM tables predict a cell that drives an RC net
rather than a lumped capacitor. It re-measures the cells in ngspice with its own decks, writes its
own small Liberty library from those measurements, and compares the kit's tables, our tables and
OpenSTA's delay calculation against direct transistor-level runs.

Built so far: the kit's Liberty reader, and the lumped-load characterisation of the eight cells
`inv_8`, `a2111oi_1`, `nand2_1`, `buf_1`, `mux2i_2`, `fa_1`, `xnor3_1` and `ebufn_4` (with its
three-state enable and disable arcs) at tt_025C_1v80 on two netlist kinds: the kit's plain SPICE
netlists, and Magic's C-only extractions of the kit's layout (`tcl/extract_cell.tcl`), which carry
the layout capacitance that the kit's tables hold. Each kind has its own Liberty library, signed off
by its own configuration, and a Yosys mapping check that uses every cell. On top of these come the
pi loads of every arc, direct ngspice runs into them at both ends, four NLDM predictions from
effective capacitance (ours and the kit's tables), a driver model of every arc from its measured
output current with its ngspice playback, and the `check-ceff` gate on held-out loads and named
review cases, which judges our tables at the driver model's effective capacitances at both ends (the
far end from the model's near end re-timed through the table), all on both kinds. A fanout net drawn
and extracted by Magic (`tcl/fanout_net.tcl`) carries five buf_1 receivers; every arc is run into it
in ngspice, predicted at every receiver from the tree's moments, and timed by OpenSTA's delay
calculators from our own SPEF, with our Liberty and the kit's (`make check-wire`,
`reports/wire_and_sta.md`). What the plan holds beyond that is listed, row by row, in
`signoff/pending`, together with the arcs that miss a gate and their measured errors.

## Set-up and use

On a fresh machine with the tools below, from the project's root:

    python3.11 -m venv .venv && .venv/bin/pip install -e '.[test]' && make

measures the default cells, writes one Liberty file per cell under `build/liberty/plain/`, merges them into
`build/liberty/vane_load_plain_tt_025C_1v80.lib` and maps a small design onto it with Yosys. Its last
line says which library it built, with its cells, and that Yosys mapped the design with every one of
them. The tests run with

    python3.11 -m venv .venv && .venv/bin/pip install -e '.[test]' && make test

`make test` runs the test files in two pytest processes side by side and prints their two outputs one
after the other (`build/test-first.log`, `build/test-second.log`); `make test
TESTS=tests/test_recordings.py` runs only the files named, in one process.

Every target takes `KIND=plain` (the default) or `KIND=extracted`. `make netlists KIND=extracted`
writes Magic's extractions into `build/netlists/extracted/`, and every stage of that kind extracts
again by itself when `tcl/extract_cell.tcl`, Magic or the kit's files change.
`make commit-liberty` copies the library's per-cell files just built over the committed ones in
`liberty/KIND/`. `make lib CELLS=inv_8` re-measures one cell and merges the library again from the
other cells' files, and `make lib CELLS=a2111oi_1 PINS='A1 A2'` re-measures only the arcs of those
pins of a cell measured before, which is what the a2111oi fault's build does. Decks read the kit's
model section reduced to the devices of its cells (`build/models/`), which ngspice reads in 0.4 s
instead of 13 s. CI is `.ci/run`, which builds and checks both kinds. Its `make sample` re-measures inv_8, a2111oi_1,
ebufn_4 and mux2i_2 on plain netlists and inv_8 on extracted ones (the cells that the planted faults
need, and the three-state cell), holds them between their grid points with `make check-grid`, and takes the other cells from
their committed files.

Every measurement also simulates the middle of each cell of an arc's grid, the quarter points of each
cell whose middle is past half the bound, and the named points of `tests/cases/grid/named_points.json`,
and the grid gains a slew and a load wherever one of them misses the 5% or 2 ps bound (Measurement
method, "Grid and simulation control"). `make check-grid`
holds the tables there to the bound, from the measurement files of the cells named; its last line is
`check-grid: PASS` or `check-grid: FAIL`. An arc that still misses is left out of the written library
and listed in `signoff/pending` under its check-grid row; the later stages predict and time it with the
kit's tables alone, and `make check-ceff` and `make check-wire` list it by that row.

`make check-ceff` writes the pi loads, runs the review and held-out loads in ngspice, builds the
driver models (`make driver`), predicts the loads from the tables and holds both ends to the bounds
in `spec/limits.toml`, on the held-out loads of each arc and on each named case of
`tests/cases/ceff/review_loads.json` by name. Its last line is `check-ceff: PASS` or `check-ceff: FAIL`. `make playback`
plays one driver model per cell back in ngspice against the transistor runs. `make driver-report`
writes `reports/driver_model_first_cells.md`, and `make ceff-grid` adds the full grid (about 16,500
pi-load transients for the eight cells, 45 minutes on four cores for the plain kind on 403c823) and writes
`reports/ceff_first_cells.md`; on the extracted kind both reports end in `_extracted.md`. After the
grid, `make vd-forms` solves the planning run's grid points again with the gate net's waveform itself
interpolated, against the driver stage's cheaper form, and `make report-vd-forms` writes
`reports/vd_forms.md` from both kinds.
The same stages also run every arc into the fanout net (load set `fanout`). `make check-wire` adds
OpenSTA's runs (`make sta`) and holds the driver-plus-wire path delay and slew at every receiver to
the path bound, and OpenSTA's pi of our SPEF to our own moments. `make report-wire`, after it on both
kinds, writes `reports/wire_and_sta.md`. `make fanout-net` draws the net again with Magic.

`make spread` reads the kit's eighteen sky130_fd_sc_hd Liberty files (sixteen corners; the two
`_ccsnoise` files hold the same tables as their twins) and writes the spread of every arc's tables
over the corners, Df = (max - min) / min at each point of the tt grid, and each corner's Df_c against
tt and the limit of `spec/limits.toml`, to `build/spread.json` and `reports/spread.md`. A corner file
that is missing or cannot be parsed fails it.

`make report` is the report to read first. It ranks every arc, edge and load of both netlist kinds by
the error of the kit's table at the driver-model Ceffs against the direct runs, gives each arc one
action (derate, re-characterise, avoid the cell for high-R nets, or none), audits the kit's tables and
ours, and writes `reports/findings.md` and `build/reports/findings.json` with error histograms in
`build/reports/`. It runs `make spread` first, and CI runs it on the load sets it builds. `make report
CELLS=dlygate4sd3_1` takes any combinational cell of the kit, building what it lacks, and writes
`build/reports/findings.md` for any set of cells other than the library's. The committed report comes
from `make report SETS="review held_out grid fanout"` after `make ceff-grid` of
both kinds.

## The `vane-load` command

Every make target calls one stage of `vane-load` (`.venv/bin/vane-load` after the install above, which
the Makefile runs as `python -m vane_load.cli`), and each stage can be run alone. Each takes `--cells` (short names
such as `inv_8` or full ones), `--netlist plain|extracted` and `--build DIR` (default `build/`):

| stage | writes |
|---|---|
| `netlists` | the cells' netlists of a kind; extracted ones by Magic |
| `characterise` | lumped-load measurements, `build/measure/KIND/CELL.json` |
| `write` | one Liberty file per measured cell, `build/liberty/KIND/CELL.lib` |
| `merge` | the library from its eight cells, and cells named outside it into a library of their own |
| `check-grid` | the measured tables between their grid points and at the named points; last line PASS or FAIL |
| `fanout-net` | Magic's drawing and extraction of the fanout net, `tests/cases/fanout_net/` |
| `loads` | the pi loads of every arc and the fanout net's pi, `build/loads/CELL.json` |
| `direct` | transistor runs into the pi loads and the fanout net, `build/direct/KIND/` |
| `driver` | the driver models and their solves, `build/driver/KIND/` |
| `ceff` | every method's predictions, `build/ceff/KIND/` |
| `check-ceff` | the gate on held-out loads and named cases; last line PASS or FAIL |
| `sta` | OpenSTA's calculators on the held-out pi loads and the fanout net, `build/sta/KIND/` |
| `check-wire` | the fanout net's receivers and OpenSTA's pi moments; last line PASS or FAIL |
| `playback` | the driver models played back in ngspice; last line PASS or FAIL |
| `commit-liberty` | copies the library's per-cell files over `liberty/KIND/` |
| `built` | the line that ends `make` |
| `vd-forms` | the mixed-Vd solve of the grid's points beside the driver stage's, `build/vd_forms/` |
| `report-ceff`, `report-driver`, `report-extracted`, `report-wire`, `report-vd-forms` | the reports under `reports/` |

A cell the kit lacks, or one the tool does not measure (a sequential cell, a cell with no timing
group, or one with a supply pin other than VPWR, VGND, VPB and VNB), stops every stage with one
message that names the cell and its reason, before the stage writes anything.

## Checking one kit cell by name

Any combinational cell of the kit can be checked by name on every target. A cell outside the
library has not been judged, so it never enters the library that signoff and the Yosys check read:
its file is `build/liberty/KIND/CELL.lib`, it is merged into
`build/liberty/vane_load_KIND_tt_025C_1v80_named.lib`, and `make commit-liberty` leaves it out.
Playback plays such a cell's first arc in the kit's order in its first side state. For
`sky130_fd_sc_hd__dlygate4sd3_1` on both netlist kinds:

    make lib check-ceff playback CELLS=dlygate4sd3_1
    make lib check-ceff playback CELLS=dlygate4sd3_1 KIND=extracted

On e29d0fd each kind's write and merge said which files they wrote
(`build/liberty/KIND/sky130_fd_sc_hd__dlygate4sd3_1.lib`, the library again from its 8 cells, and
`build/liberty/vane_load_KIND_tt_025C_1v80_named.lib` with the one named cell). On afbb7a8
`make check-ceff playback CELLS=dlygate4sd3_1` printed, for each kind:

| kind | check-ceff, A-X, worst of the held-out loads | playback, A-X state 0 |
|---|---|---|
| plain | PASS: near delay -0.2%, near slew -1.2%, far delay -0.3%, far slew -0.8% | PASS: near slew +2.0% (0.40 of the bound) at h1, falling |
| extracted | PASS: near delay -0.2%, near slew -1.9%, far delay -0.2%, far slew -1.3% | PASS: near slew +1.7% (0.33 of the bound) at h1, falling |

The cell's output stage is driven from an internal net (`a_391_47#`), which the driver model
records with the output loaded. Recorded with the output held, as on e29d0fd, the playback missed by
-13.3% (plain) and -14.5% (extracted) at h2. On the extracted netlist a_391_47# settles up to 1.06 ns
after the fastest ramp, so four of its gate decks cut it and ran again with the time after the ramp
half as long again.
With an empty cache the characterisation took 49 s (plain) and 58 s (extracted) on one core on
e29d0fd.

## Tools

| tool | used for |
|---|---|
| ngspice 45 | every measurement |
| Yosys | mapping a design with each written library |
| OpenSTA (`sta`) | delay calculation on our SPEF, with our Liberty and the kit's |
| Magic 8.3 | extracted netlists and the fanout net |
| `signoff` | sign-off of every written library |

The Python packages are pinned in `pyproject.toml` (numpy, scipy, matplotlib, liberty-parser and
pytest). The process kit is sky130A under `$PDK_ROOT`.

`signoff` is the project's sign-off. `signoff run signoff/plain.toml` and
`signoff run signoff/extracted.toml` (or `make signoff KIND=...`) re-simulate our tables on the
netlists we measured and compare them with the kit's, and the last line of each is its verdict. Only
SIGNOFF PASS is signed off. `make report-extracted`, after both, writes `reports/extracted.md`, our
tables of both kinds against the kit's per cell and arc.
