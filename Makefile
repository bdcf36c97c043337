# ----------------------------------------------------------------------------
# Makefile   build, simulate and sign off Bhanu
# ----------------------------------------------------------------------------

PYTHON   ?= python3
IVERILOG ?= iverilog
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCH    ?= band
CORNER   ?= typical
export PDK = ihp-sg13g2

LEAVES   := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: all netlists sequencer bench convergence test signoff ci clean

all: netlists sequencer layout

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
		-o $(abspath $(@D)) -N $(notdir $@) $<
	@test -s $@

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------

sequencer: build/logic/bhanu_sequencer.vvp

build/logic/bhanu_sequencer.vvp: logic/bhanu_sequencer_cosim.sv logic/bhanu_sequencer.sv logic/bhanu_coefficients.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -I logic -s bhanu_sequencer_cosim -o $@ \
		logic/bhanu_sequencer_cosim.sv logic/bhanu_sequencer.sv

# ----------------------------------------------------------------------------
# Simulation and checks
# ----------------------------------------------------------------------------

# A bench at one corner runs up to four of its cases side by side.
CASE_JOBS ?= 4

bench: all
	BHANU_CASE_JOBS=$(CASE_JOBS) signoff sim signoff/bhanu.toml $(BENCH) --corner $(CORNER) --samples 0

# The tone and band benches at typical, then again with the step and reltol
# halved. Each figure must agree within 1%. signoff sim exits non-zero while
# a row is not measured, so the comparison judges the figures instead.
CONVERGENCE_BENCHES ?= tone band

# The sampled zero bench runs at typical over its rows' 20 samples, each run
# with its cases one at a time, and is compared on the statistics that its
# rows judge (the offset's 3 sigma limits, the largest ripple figure).
CONVERGENCE_SAMPLED ?= zero

# One normal and one halved run of each bench in $(1): $(2) comes before
# signoff sim, $(3) after it, and $(4) is passed to the comparison.
define convergence_pair
@for bench in $(1); do \
	runs=build/signoff/bhanu.sim.$$bench/spec/$$bench; \
	rm -rf build/convergence/$$bench.normal build/convergence/$$bench.halved; \
	$(2) signoff sim signoff/bhanu.toml $$bench --corner typical $(3); \
	cp -r $$runs build/convergence/$$bench.normal && \
	$(2) BHANU_CONVERGENCE=1 signoff sim signoff/bhanu.toml $$bench --corner typical $(3); \
	cp -r $$runs build/convergence/$$bench.halved && \
	$(PYTHON) -m benches.convergence $(4) build/convergence/$$bench.normal \
		build/convergence/$$bench.halved || exit 1; \
done
endef

convergence: all
	@mkdir -p build/convergence
	$(call convergence_pair,$(CONVERGENCE_BENCHES),BHANU_CASE_JOBS=$(CASE_JOBS),--samples 0,)
	$(call convergence_pair,$(CONVERGENCE_SAMPLED),,,--samples)

test: all
	$(PYTHON) -m pytest -q

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# The open items close the run: the pending list holds every figure not yet
# met and every part not yet built, the project's own keys too.
ci: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Block runs: gm table, review runs and MIM area
# ----------------------------------------------------------------------------

BLOCKS    := benches/blocks/blocks.toml
BLOCK_SIM := signoff sim $(BLOCKS) --samples 0 -j 1
BLOCK_OUT := build/signoff/blocks.sim
GM_TABLE  := logic/gm_code_typical.csv

# table[0] and table[15] of the committed coefficient table
table_code = $(shell sed -n "s/^ *5'd$(1) *: coefficient = 5'd\([0-9]*\).*/\1/p" logic/bhanu_coefficients.svh)
WINDOW_CODES = --at edge_code=$(call table_code,0) --at peak_code=$(call table_code,15)

# every 'name = number' line of the runs under one output folder
block_figures = for log in $(1)/spec/*/*/run.log; do \
		echo "--- $$(basename $$(dirname $$log))"; \
		grep -E '^[a-z0-9_]+ = ' $$log; \
	done

# table[0] to table[15], as the window run's k0 to k15
TABLE_CODES = $(foreach index,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,--at k$(index)=$(call table_code,$(index)))

.PHONY: table review-op review-ac review-filter review-window offset-budget mim-area

# The table is committed. Run this after a change to the DAC, mirror or pair.
table: netlists
	$(PYTHON) benches/blocks/gm_table.py $(GM_TABLE)
	$(PYTHON) logic/gen_coefficients.py $(GM_TABLE) logic/bhanu_coefficients.svh

# The operating points probe devices by their schematic names, so the core
# is simulated from its schematic here.
review-op: netlists
	$(BLOCK_SIM) --schematic review_op --corner typical $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_op.typical
	$(BLOCK_SIM) --schematic review_op --corner slow_cold --at vdd=1.05 $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_op.slow_cold
	$(BLOCK_SIM) --schematic review_op --corner fast_hot --at vdd=1.32,1.08 $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_op.fast_hot
	@$(call block_figures,$(BLOCK_OUT).review_op.typical)
	@$(call block_figures,$(BLOCK_OUT).review_op.slow_cold)
	@$(call block_figures,$(BLOCK_OUT).review_op.fast_hot)

review-ac: netlists
	$(BLOCK_SIM) review_ac --corner typical,slow_cold,fast_hot $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_ac
	@$(call block_figures,$(BLOCK_OUT).review_ac)

# The filter run reads the mirror diode's gate capacitance by its schematic name.
review-filter: netlists
	$(BLOCK_SIM) --schematic review_filter --corner typical,slow_cold,fast_hot \
		--out $(BLOCK_OUT).review_filter
	@$(call block_figures,$(BLOCK_OUT).review_filter)

review-window: netlists
	$(BLOCK_SIM) review_window --corner typical,slow_cold,fast_hot $(TABLE_CODES) \
		--out $(BLOCK_OUT).review_window

# The zero bench's quiet case over the offset row's 20 seeds, with the
# mismatch of every block, of the quad alone and of the buffer alone.
OFFSET_OUT  ?= build/offset
OFFSET_JOBS ?= 4

offset-budget: all
	BHANU_CASE_JOBS=3 signoff sim signoff/bhanu.toml zero --corner typical --samples 0 -j 1 \
		--out $(OFFSET_OUT)/base
	$(PYTHON) benches/blocks/offset_budget.py $(OFFSET_OUT)/base/spec/zero/typical $(OFFSET_OUT)/runs \
		--seeds 20 --jobs $(OFFSET_JOBS) --variant all: --variant quad_only:only=quad \
		--variant buffer_only:only=buffer

mim-area: netlists
	$(PYTHON) benches/blocks/mim_area.py --top bhanu design/bhanu.spice design/core.spice $(NETLISTS)

# ----------------------------------------------------------------------------
# Bandwidth modes and crossing corners
# ----------------------------------------------------------------------------

MODES_OUT     ?= build/modes
CROSSINGS_OUT ?= build/crossings
CROSSING_JOBS ?= 3
MODES_JOBS    ?= 2

.PHONY: modes-ghz crossings

# sel 0 and sel 3 of the modes bench at a 2.4 GHz LO, typical corner
modes-ghz: all
	BHANU_SELS=0,3 BHANU_CASE_JOBS=$(MODES_JOBS) signoff sim signoff/bhanu.toml modes --corner typical \
		--samples 0 -j 1 --at flo=2.4e9 --out $(MODES_OUT)/ghz

# Each config:bench pair runs at typical and at the four crossing corners.
# The corners are appended to a copy of the configuration, so a pair may
# name any configuration, of any kind. A failed pair fails the target once
# every pair has run.
CROSSING_CORNERS = typical,slow_cold_high,fast_hot_low,slow_cold_bcs,fast_hot_wcs
CROSSINGS = benches/blocks/blocks.toml:gm_code \
            benches/blocks/blocks.toml:review_op \
            benches/blocks/blocks.toml:review_ac \
            benches/blocks/blocks.toml:review_filter \
            benches/crossings_circuit.toml:crossing

# arguments of one bench
crossing_args_review_op     = --schematic $(WINDOW_CODES)
crossing_args_review_filter = --schematic
crossing_args_review_ac     = $(WINDOW_CODES)

crossing_config = $(firstword $(subst :, ,$(1)))
crossing_bench  = $(lastword $(subst :, ,$(1)))
crossing_name   = $(basename $(notdir $(call crossing_config,$(1)))).$(call crossing_bench,$(1))
crossing_run    = echo "--- $(1)"; \
	{ echo '\# written by make crossings'; echo 'include = "$(call crossing_config,$(1))"'; sed '/^include/d' benches/crossings.toml; } \
		> $(CROSSINGS_OUT)/$(call crossing_name,$(1)).toml; \
	BHANU_CASE_JOBS=$(CROSSING_JOBS) signoff sim $(CROSSINGS_OUT)/$(call crossing_name,$(1)).toml \
		$(call crossing_bench,$(1)) --corner $(CROSSING_CORNERS) --samples 0 -j 1 \
		$(crossing_args_$(call crossing_bench,$(1))) --out $(CROSSINGS_OUT)/$(call crossing_name,$(1)) \
		|| failed="$$failed $(1)";

crossings: all
	@mkdir -p $(CROSSINGS_OUT)
	@failed=""; \
	$(foreach pair,$(CROSSINGS),$(call crossing_run,$(pair))) \
	if [ -n "$$failed" ]; then echo "crossings: failed:$$failed" >&2; exit 1; fi

# ----------------------------------------------------------------------------
# Transistor sweeps for the datasheet
# ----------------------------------------------------------------------------

SWEEP_JOBS ?= 2

.PHONY: ripple-sweep lo-sweep

# Output against supply ripple frequency and against LO frequency at typical,
# kept out of CI. BHANU_RIPPLES and BHANU_LOS narrow a run by hand.
ripple-sweep: all
	BHANU_CASE_JOBS=$(SWEEP_JOBS) $(PYTHON) -m benches.sweep_record ripple doc/records/ripple_sweep.csv

lo-sweep: all
	BHANU_CASE_JOBS=$(SWEEP_JOBS) $(PYTHON) -m benches.sweep_record lo doc/records/lo_sweep.csv

# ----------------------------------------------------------------------------
# Model sweeps, sequencer and datasheet
# ----------------------------------------------------------------------------

SPECTRA_OUT     ?= build/spectra
SPECTRA_CORNERS ?= typical,slow_cold,fast_hot
RECORDS         := doc/records

.PHONY: spectra flow logic-bench datasheet

# The model's response against RF offset and its output against LO
# frequency at every corner, recorded in doc/records.
spectra: all
	BHANU_CASE_JOBS=2 signoff sim model/spectra.toml spectra --corner $(SPECTRA_CORNERS) \
		--samples 0 -j 3 --out $(SPECTRA_OUT)
	$(PYTHON) -m model.spectra record $(SPECTRA_OUT) $(RECORDS) $(SPECTRA_CORNERS)

# The window sequencer through the OpenROAD flow into build/flow
flow:
	$(PYTHON) flow/run.py

logic-bench:
	mkdir -p build/logic_bench
	SIGNOFF_DIR=build/logic_bench $(PYTHON) -m benches.logic_bench

# Plots of the datasheet from the records in doc/records and the drawn core
datasheet: layout-plot
	$(PYTHON) -m benches.plots $(RECORDS) doc

# ----------------------------------------------------------------------------
# Layout of the core leaves
# ----------------------------------------------------------------------------

MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-plot

# Magic runs in the output folder, where it writes every cell it draws. The
# folder is emptied first, because Magic would load and draw over old cells.
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl </dev/null
	@for cell in tail_mirror gm fold quad reset; do test -s build/layout/$$cell.mag || exit 1; done

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout doc/core_layout.png
