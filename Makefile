# bhima-buffer: build and check.
#   make check      the project's test command (what CI runs): the layout, the own tests, then signoff
#                   on every configuration in signoff/ and the pending list
#   make tt         the main job: the whole circuit into the SAR sampling network at the typical corner
#   make layout     draws bhima_core and bhima_divider into build/gds/
#   make cosim      builds the acquire testbench's d_cosim library (bhima_ctrl and the SAR sequencer)
#   make pictures   the layout PNGs in doc/ (layout/plot_layout.py)
#   make crossings  the corner-closing run (outside CI): each block's shortest benches at the crossings
#   make test       the project's own tests only
SHELL := /bin/bash
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ff_hot_1v7 fs_cold sf_hot sf_cold ss_cold_rclow ss_hot_rclow ff_hot_rchigh
CROSSING_BENCHES := gain loop settle startup supply

.PHONY: check signoff test tt layout cosim pictures crossings pending clean

check: test layout cosim signoff

signoff: layout cosim
	@bash tests/signoff_all.sh $(CONFIGS)

test:
	@bash tests/run.sh

tt: layout cosim
	signoff sim signoff/bhima.toml acquire --corner tt

layout:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/bhima_layout.py

cosim: build/cosim/acquire_sar.vvp

# The RTL has no timescale of its own and takes the testbench's (d_cosim needs one).
build/cosim/acquire_sar.vvp: benches/acquire_sar.sv rtl/bhima_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s acquire_sar -o $@ $^

pictures: layout
	$(PYTHON_EXE) layout/plot_layout.py

# Each run's log stays in build/crossings/; a bench that fails to run is reported and the rest go on.
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  signoff sim signoff/crossings/bhima_crossings.toml $$bench --corner $$corner > $$log 2>&1 \
	    || echo "FAIL: $$bench did not run at $$corner (see $$log)"; \
	  grep -E '^row' $$log; \
	done; done | tee build/crossings/rows.txt

pending:
	@cat signoff/pending

clean:
	rm -rf build
