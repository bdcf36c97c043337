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

all: netlists sequencer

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

convergence: all
	@mkdir -p build/convergence
	@for bench in $(CONVERGENCE_BENCHES); do \
		runs=build/signoff/bhanu.sim.$$bench/spec/$$bench; \
		rm -rf build/convergence/$$bench.normal build/convergence/$$bench.halved; \
		BHANU_CASE_JOBS=$(CASE_JOBS) signoff sim signoff/bhanu.toml $$bench --corner typical --samples 0; \
		cp -r $$runs build/convergence/$$bench.normal && \
		BHANU_CASE_JOBS=$(CASE_JOBS) BHANU_CONVERGENCE=1 \
			signoff sim signoff/bhanu.toml $$bench --corner typical --samples 0; \
		cp -r $$runs build/convergence/$$bench.halved && \
		$(PYTHON) -m benches.convergence build/convergence/$$bench.normal \
			build/convergence/$$bench.halved || exit 1; \
	done

test: all
	$(PYTHON) -m pytest -q

signoff: all
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

ci: test signoff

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

.PHONY: table review-op review-ac review-filter mim-area

# The table is committed. Run this after a change to the DAC, mirror or pair.
table: netlists
	$(PYTHON) benches/blocks/gm_table.py $(GM_TABLE)
	$(PYTHON) logic/gen_coefficients.py $(GM_TABLE) logic/bhanu_coefficients.svh

review-op: netlists
	$(BLOCK_SIM) review_op --corner typical $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_op.typical
	$(BLOCK_SIM) review_op --corner slow_cold --at vdd=1.05 $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_op.slow_cold
	$(BLOCK_SIM) review_op --corner fast_hot --at vdd=1.32,1.08 $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_op.fast_hot
	@$(call block_figures,$(BLOCK_OUT).review_op.typical)
	@$(call block_figures,$(BLOCK_OUT).review_op.slow_cold)
	@$(call block_figures,$(BLOCK_OUT).review_op.fast_hot)

review-ac: netlists
	$(BLOCK_SIM) review_ac --corner typical,fast_hot $(WINDOW_CODES) \
		--out $(BLOCK_OUT).review_ac
	@$(call block_figures,$(BLOCK_OUT).review_ac)

review-filter: netlists
	$(BLOCK_SIM) review_filter --corner typical,slow_cold,fast_hot \
		--out $(BLOCK_OUT).review_filter
	@$(call block_figures,$(BLOCK_OUT).review_filter)

mim-area: netlists
	$(PYTHON) benches/blocks/mim_area.py --top bhanu design/bhanu.spice design/core.spice $(NETLISTS)
