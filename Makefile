# restick: build the library (cells, views, block) and run the tests
CELLS := re_oai21_1 re_aoi221_1 re_aoi211_1 re_mux2i_1 re_aoi21_1 re_aoi22_1 re_oai22_1 re_inv_1 re_aoi21_2 re_oai21_2
export CELLS

export CARGO_TARGET_DIR := build/target
VENV := build/venv
RESTICK := $(CARGO_TARGET_DIR)/debug/restick
export RESTICK_PYTHON := $(VENV)/bin/python

SOURCES := Cargo.toml Cargo.lock $(wildcard src/*.rs)

.PHONY: all library cells views verilog liberty liberty-check peer-benches peer-check peer-report widths least-width breaks test test-checker bench-engine bench-layout check-views licons antenna peer-orders size check-sizing check-sizing-all signoff clean
.DELETE_ON_ERROR:

all: library

library: cells liberty verilog peer-benches peer-orders block

# The venv's python is a symlink to the machine's interpreter, which touch would follow, and any other
# venv made on the machine would then make our layouts look stale. A stamp of our own stands in for it.
PYTHON_READY := $(VENV)/installed
$(PYTHON_READY): python/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r python/requirements.txt
	touch $@

$(RESTICK): $(SOURCES)
	cargo build --locked --quiet

# layout
cells: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds build/lef/%.lef: cells/%.cdl cells/cells.toml cells/peer_orders.toml python/restick_smt.py $(RESTICK) $(PYTHON_READY)
	$(RESTICK) build $*

# characterisation: one job for each cell and corner, each in its own run folder with one ngspice thread,
# on the netlist that signoff extract writes
LIBERTY_tt := build/lib/restick__tt_025C_1v80.lib
LIBERTY_ss := build/lib/restick__ss_n40C_1v60.lib
KIT_LIBERTY_tt := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_LIBERTY_ss := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
CHARACTERISER := bench/liberty.py bench/liberty_sim.py bench/liberty_tables.py bench/peer.py bench/least_width.py

liberty: $(LIBERTY_tt) $(LIBERTY_ss)

build/extract/%.spice: build/gds/%.gds build/lef/%.lef
	rm -rf build/extract/$*.signoff $@
	signoff extract signoff/restick.toml $* --out build/extract/$*.signoff --to build/extract

define characterise
build/liberty/$(1)/%.json: build/extract/%.spice bench/peer_%.sp build/lef/%.lef cells/cells.toml \
		signoff/restick.limits.toml signoff/restick.toml $(CHARACTERISER)
	rm -rf build/liberty/$(1)/$$*
	python3 bench/liberty.py cell $$* --corner $(1) --netlist $$< --bench bench/peer_$$*.sp \
		--lef build/lef/$$*.lef --kit-liberty $(KIT_LIBERTY_$(1)) --run build/liberty/$(1)/$$* --out $$@

$(LIBERTY_$(1)): $(CELLS:%=build/liberty/$(1)/%.json) bench/liberty_text.py
	python3 bench/liberty.py library --corner $(1) --out $$@ $(CELLS:%=build/liberty/$(1)/%.json)
endef
$(foreach corner,tt ss,$(eval $(call characterise,$(corner))))

# A1 to Y of re_oai21_1 at tt, in a deck written apart from the characteriser, against the tt Liberty
liberty-check: $(LIBERTY_tt) build/extract/re_oai21_1.spice
	python3 bench/liberty_check.py --liberty $(LIBERTY_tt) --netlist build/extract/re_oai21_1.spice --run build/liberty-check

# views
verilog: $(CELLS:%=build/verilog/%.v)

build/verilog/%.v: cells/%.cdl cells/cells.toml $(RESTICK) $(LIBERTY_tt)
	$(RESTICK) verilog $* --liberty $(LIBERTY_tt)

# each cell beside its kit peer, for signoff's delay and energy rows
peer-benches: $(CELLS:%=build/bench/peer_%.sp)

build/bench/peer_%.sp: cells/%.cdl cells/cells.toml $(RESTICK)
	$(RESTICK) peer-bench $*

# copies of the built views that are committed and compared by signoff's rebuilt check
# A copy whose content is unchanged keeps its time, so that the jobs that read bench/peer_CELL.sp
# are not run again.
VIEW_COPIES := $(foreach c,$(CELLS),build/lef/$(c).lef:lef/$(c).lef build/verilog/$(c).v:verilog/$(c).v \
	build/bench/peer_$(c).sp:bench/peer_$(c).sp) $(LIBERTY_tt):lib/$(notdir $(LIBERTY_tt)) $(LIBERTY_ss):lib/$(notdir $(LIBERTY_ss)) \
	build/peer_orders.toml:cells/peer_orders.toml
views: cells liberty verilog peer-benches peer-orders
	mkdir -p lef verilog lib
	@for pair in $(VIEW_COPIES); do \
		from=$${pair%%:*}; to=$${pair#*:}; cmp -s $$from $$to || { cp $$from $$to && echo "updated $$to"; }; \
	done

# one arc of peer_re_oai21_1 again, in a deck written by hand, timed and integrated from the raw waveforms
PEER_CHECK_RUN := build/signoff/peer-check/spec/peer_re_oai21_1/tt_cload_5f_tin_50p
peer-check: bench/peer_re_oai21_1.sp
	rm -rf build/signoff/peer-check
	signoff sim signoff/restick.toml peer_re_oai21_1 --corner tt --at cload=5f --at tin=50p --out build/signoff/peer-check -j 1
	python3 bench/hand_check.py $(PEER_CHECK_RUN) --run build/peer-check

# the peer benches of the last whole signoff run, per cell and corner
RUN_NAME ?= signoff run signoff/restick.toml
peer-report:
	python3 bench/peer_report.py build/signoff/restick --out build/reports/peer.md --run-name "$(RUN_NAME)" --cells $(CELLS)

# sizing loop, run while designing: it rewrites cells/$(CELL).cdl, the cell's tables in cells/cells.toml and
# reports/sizing/$(CELL).md, which are then committed
SIZED_CELLS := $(shell sed -n 's/^\[\(.*\)\.sized\]$$/\1/p' cells/cells.toml)
CORNER ?= tt
size: $(RESTICK) $(PYTHON_READY)
	@test -n "$(CELL)" || { echo "usage: make size CELL=NAME" >&2; exit 1; }
	rm -rf build/size/$(CELL)
	python3 bench/size.py size $(CELL) --restick $(RESTICK)

# one evaluation of the committed design by the loop's code, against the peer bench on the built layout
check-sizing: $(PYTHON_READY)
	@test -n "$(CELL)" || { echo "usage: make check-sizing CELL=NAME CORNER=tt" >&2; exit 1; }
	$(MAKE) build/gds/$(CELL).gds
	rm -rf build/check-sizing/$(CELL)
	python3 bench/size.py check $(CELL) --corner $(CORNER) --restick $(RESTICK)

# every sized cell at tt, as CI runs them
CHECK_SIZING := $(SIZED_CELLS:%=check-sizing-%)
.PHONY: $(CHECK_SIZING)
check-sizing-all: $(CHECK_SIZING)
	@test -n "$(SIZED_CELLS)" || { echo "cells/cells.toml has no sized cell" >&2; exit 1; }

$(CHECK_SIZING): check-sizing-%: build/gds/%.gds $(PYTHON_READY)
	rm -rf build/check-sizing/$*
	python3 bench/size.py check $* --corner tt --restick $(RESTICK)

# width sweep: each cell at its least widths (NAME_wmin) and at mixed widths (NAME_wmix), drawn
# checks only; a variant that restick refuses leaves no GDS, and signoff fails it
WIDTH_CELLS := $(foreach c,$(CELLS),$(c)_wmin $(c)_wmix)
WIDTH_SOURCES := build/widths/cells/cells.toml $(WIDTH_CELLS:%=build/widths/cells/%.cdl)

widths: $(WIDTH_CELLS:%=build/widths/gds/%.gds)

$(WIDTH_SOURCES) &: $(CELLS:%=cells/%.cdl) cells/cells.toml $(RESTICK)
	$(RESTICK) variants $(CELLS)

build/widths/gds/%.gds build/widths/lef/%.lef: build/widths/cells/%.cdl build/widths/cells/cells.toml cells/peer_orders.toml python/restick_smt.py $(RESTICK) $(PYTHON_READY)
	$(RESTICK) --cells build/widths/cells --build build/widths build $*

# re_oai21_1_wmin, whose nfets are all 0.36 um special_nfet_01v8, through every input state with the
# combined models at each corner of the limits file, from its schematic and from its extraction;
# the kit's older ngspice models simulate the extraction a second time at tt
LEAST_WIDTH_CELL := re_oai21_1_wmin
LEAST_WIDTH_NETLIST := build/least-width/extracted/$(LEAST_WIDTH_CELL).spice
LEAST_WIDTH_SCHEMATIC := build/widths/cells/$(LEAST_WIDTH_CELL).cdl
COMBINED_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
OLDER_MODELS := $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice
LEAST_WIDTH_RUNS := extracted-tt extracted-ss schematic-tt schematic-ss older-tt
LEAST_WIDTH = python3 bench/least_width.py $(LEAST_WIDTH_CELL) $(1) build/widths/cells/cells.toml $(2) \
	--limits signoff/restick.limits.toml --corner $(3) --run build/least-width/$@ $(4)

.PHONY: $(LEAST_WIDTH_RUNS:%=least-width-%)
least-width: $(LEAST_WIDTH_RUNS:%=least-width-%)

$(LEAST_WIDTH_NETLIST): build/widths/gds/$(LEAST_WIDTH_CELL).gds build/widths/cells/cells.toml
	rm -f $@
	signoff extract signoff/widths.toml $(LEAST_WIDTH_CELL) --out build/signoff/least-width --to $(dir $@)

least-width-extracted-tt least-width-extracted-ss: least-width-extracted-%: $(LEAST_WIDTH_NETLIST)
	$(call LEAST_WIDTH,$<,$(COMBINED_MODELS),$*)

least-width-schematic-tt least-width-schematic-ss: least-width-schematic-%: $(LEAST_WIDTH_SCHEMATIC) build/widths/cells/cells.toml
	$(call LEAST_WIDTH,$<,$(COMBINED_MODELS),$*,--schematic)

least-width-older-tt: $(LEAST_WIDTH_NETLIST)
	$(call LEAST_WIDTH,$<,$(OLDER_MODELS),tt)

# a drawn diffusion break: case_oai222 needs one in every form, drawn checks only (signoff/breaks.toml)
breaks: build/breaks/gds/case_oai222.gds

build/breaks/gds/%.gds build/breaks/lef/%.lef: tests/cases/%.cdl tests/cases/cells.toml cells/peer_orders.toml python/restick_smt.py $(RESTICK) $(PYTHON_READY)
	$(RESTICK) --cells tests/cases --build build/breaks build $*

include block/block.mk

# the .mag view against the GDS on the drawn layers, and that comparison's own tests
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
check-views: cells
	$(KLAYOUT_PYTHON) tests/views/mag_matches_gds.py $(foreach c,$(CELLS),build/$(c)/$(c).mag build/gds/$(c).gds)
	$(KLAYOUT_PYTHON) tests/views/mag_matches_gds_test.py

# diffusion licons counted in each cell's GDS, against the count in its summary and the kit peer's
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
licons: cells
	$(KLAYOUT_PYTHON) bench/licons.py report --build build --kit $(KIT_GDS) --out build/reports/licons.md $(CELLS)

# each committed LEF pin's antenna areas: gate area against the schematic's W·L, diffusion against the
# diffusion on the pin's net in the built GDS
antenna: cells
	$(KLAYOUT_PYTHON) bench/antenna.py --lef lef --cells cells --gds build/gds $(CELLS)

# each kit peer's gate order in our net names, as the kit lays it out, with its stack signature;
# the output is committed as cells/peer_orders.toml
KIT_NETLIST := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
peer-orders: build/peer_orders.toml

build/peer_orders.toml: cells/cells.toml $(CELLS:%=cells/%.cdl) bench/peer_orders.py
	$(KLAYOUT_PYTHON) bench/peer_orders.py --cells cells/cells.toml --gds $(KIT_GDS) --netlist $(KIT_NETLIST) \
		--out $@

test: $(PYTHON_READY)
	cargo test --locked
	python3 tests/bench/case_c1_rise_test.py
	python3 tests/bench/case_mux2i_pulse_test.py
	python3 tests/bench/least_width_test.py
	python3 tests/bench/peer_test.py
	python3 tests/bench/hand_check_test.py
	python3 tests/bench/peer_report_test.py
	python3 tests/bench/layout_time_test.py
	python3 tests/bench/size_test.py
	python3 tests/bench/nets_test.py
	python3 tests/bench/liberty_test.py
	python3 tests/bench/liberty_check_test.py
	$(KLAYOUT_PYTHON) tests/bench/licons_test.py
	$(KLAYOUT_PYTHON) tests/bench/peer_orders_test.py
	$(KLAYOUT_PYTHON) tests/bench/antenna_test.py

# the Euler checker's tests alone, which the planted checker fault must make fail
test-checker:
	cargo test --locked checker::

# the engine on every form of every cell and case, with brute force beside it; a benchmark, not a test
BENCH_CASES := case_f_5_6 case_slide54 case_a_bc_d case_mux2i_dual case_mux2i_kit case_four_odd case_aoi21_2 case_oai222 case_two_inverters case_aoi221_c1_folded
bench-engine: $(RESTICK) $(PYTHON_READY)
	cargo build --locked --quiet --release
	$(CARGO_TARGET_DIR)/release/restick --time forms $(CELLS)
	$(CARGO_TARGET_DIR)/release/restick --cells tests/cases --build build/cases --time forms $(BENCH_CASES)

# each cell's layout timed BENCH_RUNS times on core BENCH_CORE (none runs unpinned); a benchmark, not a test
BENCH_RUNS ?= 3
BENCH_CORE ?= 0
bench-layout: $(PYTHON_READY)
	cargo build --locked --quiet --release
	python3 bench/layout_time.py --restick $(CARGO_TARGET_DIR)/release/restick --runs $(BENCH_RUNS) --core $(BENCH_CORE) \
		--build build/layout-time --out build/reports/layout-time.md $(CELLS)

signoff: library
	signoff run signoff/restick.toml

clean:
	rm -rf build
