# vane-load: measure, write and check the libraries.

PYTHON ?= $(firstword $(wildcard $(CURDIR)/.venv/bin/python) python3)
VANE = PYTHONPATH=$(CURDIR) $(PYTHON) -m vane_load.cli
KIND ?= plain
# the library's cells, as vane_load/writer.py, both signoff configurations and the Yosys check list them;
# any other combinational kit cell can be named in CELLS, and goes to a library of its own
LIBRARY_CELLS = inv_8 a2111oi_1 nand2_1 buf_1 mux2i_2 fa_1 xnor3_1 ebufn_4
# the cells CI measures again, per netlist kind; the others come from their committed per-cell Liberty
SAMPLE_CELLS_plain = inv_8 a2111oi_1 ebufn_4 mux2i_2
SAMPLE_CELLS_extracted = inv_8
CELLS ?= $(LIBRARY_CELLS)
# with PINS, `make measure` re-measures only the arcs related to those pins of one measured cell
PINS ?=
LIBRARY = build/liberty/vane_load_$(KIND)_tt_025C_1v80.lib
SETS ?= review held_out fanout
YOSYS_TMP ?= /tmp
TESTS ?=

.PHONY: all built check-grid fanout-net sta check-wire report-wire netlists measure cells lib sample commit-liberty yosys loads direct driver ceff check-ceff playback ceff-grid vd-forms report-vd-forms spread report driver-report report-extracted test signoff clean

all: lib yosys
	$(VANE) built --netlist $(KIND) --cells $(CELLS)

# the cells' netlists; every stage writes those it needs, and an extraction runs again when
# tcl/extract_cell.tcl, Magic or the kit's files change
netlists:
	$(VANE) netlists --netlist $(KIND) --cells $(CELLS)

measure:
	$(VANE) characterise --netlist $(KIND) --cells $(CELLS) $(if $(PINS),--pins $(PINS))

cells: measure
	$(VANE) write --netlist $(KIND) --cells $(CELLS)

# the library from its cells' files (built, else committed); cells named outside it go to the _named library
lib: cells
	$(VANE) merge --netlist $(KIND) --cells $(CELLS)

sample:
	$(MAKE) lib CELLS="$(SAMPLE_CELLS_$(KIND))"
	$(MAKE) check-grid CELLS="$(SAMPLE_CELLS_$(KIND))"

# the tables between their grid points, from the measurement files of the cells measured in this build
check-grid:
	$(VANE) check-grid --netlist $(KIND) --cells $(CELLS)

# copy the library's per-cell files just built over the committed ones; a named cell is never committed
commit-liberty:
	$(VANE) commit-liberty --netlist $(KIND)

yosys: $(LIBRARY)
	mkdir -p build/yosys
	TMPDIR=$(YOSYS_TMP) LIBERTY=$(LIBRARY) yosys -q -l build/yosys/$(KIND).log -c tests/cases/yosys/map.tcl

# pi loads of every arc, direct runs into them, the driver models, and each method's predictions
loads:
	$(VANE) loads --cells $(CELLS)

# Magic's drawing and extraction of the fanout net, copied into tests/cases/fanout_net
fanout-net:
	$(VANE) fanout-net

direct: loads
	$(VANE) direct --netlist $(KIND) --cells $(CELLS) --sets $(SETS)

driver: loads
	$(VANE) driver --netlist $(KIND) --cells $(CELLS) --sets $(SETS)

ceff: loads driver
	$(VANE) ceff --netlist $(KIND) --cells $(CELLS) --sets $(SETS)

check-ceff: direct ceff
	$(VANE) check-ceff --netlist $(KIND) --cells $(CELLS)

# OpenSTA's calculators on the held-out pi loads and the fanout net, with our Liberty and the kit's
sta: loads
	$(VANE) sta --netlist $(KIND) --cells $(CELLS)

check-wire: direct ceff sta
	$(VANE) check-wire --netlist $(KIND) --cells $(CELLS)

playback: direct driver
	$(VANE) playback --netlist $(KIND) --cells $(CELLS)

# the full grid, outside CI, and the committed report
ceff-grid:
	$(MAKE) direct driver ceff SETS="review held_out grid fanout"
	$(VANE) report-ceff --netlist $(KIND) --cells $(LIBRARY_CELLS)

# the loaded gate-net rule's cheaper form against the mixed-Vd solve, on the grid (after `make ceff-grid`)
vd-forms:
	$(VANE) vd-forms --netlist $(KIND) --cells fa_1 ebufn_4

report-vd-forms:
	$(VANE) report-vd-forms

driver-report: check-ceff
	$(VANE) report-driver --netlist $(KIND) --cells $(LIBRARY_CELLS)

# the fanout net and OpenSTA's calculators against direct runs, after `make check-wire` of both kinds
report-wire:
	$(VANE) report-wire --cells $(LIBRARY_CELLS)

# the kit's tables over its shipped corners: Df per arc and table, Df_c per corner against tt;
# reports/spread.md is written for the library's cells only
spread:
	$(VANE) spread --cells $(CELLS)

# the findings of the cells on both kinds: what a kind lacks is built first, then the spread of the
# cells and the report
REPORT_KINDS ?= plain extracted
# the run that made the stage files, named in the report when they come from another run than this one
STAGE_RUN ?=
report:
	@for kind in $(REPORT_KINDS); do \
		$(VANE) report-inputs --netlist $$kind --cells $(CELLS) --sets $(SETS) || \
		$(MAKE) --no-print-directory lib direct ceff KIND=$$kind CELLS="$(CELLS)" SETS="$(SETS)" || exit 1; \
	done
	$(MAKE) --no-print-directory spread CELLS="$(CELLS)"
	$(VANE) report --cells $(CELLS) --kinds $(REPORT_KINDS) --sets $(SETS) $(if $(STAGE_RUN),--stage-run "$(STAGE_RUN)")

# plain and extracted tables against the kit's, after `make signoff` of both kinds
report-extracted:
	$(VANE) report-extracted --cells $(LIBRARY_CELLS)

# TESTS names some test files. Without it every test runs, in two pytest processes side by side:
# TESTS_SECOND in one and the other files in the other, their two outputs printed one after the other.
# The split is by the files' serial times, about 130 s each on 2 cores.
TESTS_SECOND = tests/test_loaded_recording.py tests/test_vd_forms.py tests/test_ebufn4.py tests/test_solver.py \
	tests/test_extract.py tests/test_inv8_extracted_point.py tests/test_stage_nets.py
test:
ifeq ($(strip $(TESTS)),)
	@mkdir -p build
	@PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider $(TESTS_SECOND) > build/test-second.log 2>&1 & \
	second=$$!; \
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q -p no:cacheprovider \
		$(filter-out $(TESTS_SECOND),$(sort $(wildcard tests/test_*.py))) > build/test-first.log 2>&1; \
	first=$$?; wait $$second; second=$$?; \
	cat build/test-first.log build/test-second.log; \
	test $$first -eq 0 && test $$second -eq 0
else
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q $(TESTS)
endif

signoff:
	signoff run signoff/$(KIND).toml

clean:
	rm -rf build
