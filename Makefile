SHELL := /bin/bash
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ff_hot_1v7 fs_cold sf_hot sf_cold ss_cold_rclow ss_hot_rclow ff_hot_rchigh
CROSSING_BENCHES := gain loop settle startup supply

.PHONY: check signoff test tt layout cosim pictures plots crossings model-linearity model-spectrum pending clean \
	ctrl_bench ctrl_reset ctrl_flow

check: test layout cosim signoff

signoff: layout cosim
	@bash tests/signoff_all.sh $(CONFIGS)

test:
	@bash tests/run.sh

tt: layout cosim
	signoff sim signoff/bhima.toml acquire --corner tt

DRAWN := bhima_core bhima_divider bhima_mode bhima_bias
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	@for block in $(DRAWN) bhima_buffer; do $(PYTHON_EXE) layout/$$block.py || exit 1; done
	@mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl bhima_buffer > build/lef/magic.log 2>&1 \
	  || { tail -n 20 build/lef/magic.log; exit 1; }
	@test -s build/lef/bhima_buffer.lef || { echo "FAIL: Magic wrote no LEF (see build/lef/magic.log)"; exit 1; }

cosim: build/cosim/acquire_sar.vvp

# The RTL has no timescale of its own and takes the testbench's (d_cosim needs one).
build/cosim/acquire_sar.vvp: benches/acquire_sar.sv rtl/bhima_ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -s acquire_sar -o $@ $^

pictures: layout
	$(PYTHON_EXE) layout/plot_layout.py $(DRAWN) bhima_buffer

# matplotlib goes into a virtual environment under build/, from PyPI.
PLOT_ENV = build/plot-env
plots:
	@test -f build/signoff/bhima/report.json || { echo "FAIL: run signoff run signoff/bhima.toml first"; exit 1; }
	test -x $(PLOT_ENV)/bin/python || { python3 -m venv $(PLOT_ENV) && $(PLOT_ENV)/bin/pip install --quiet matplotlib numpy; }
	$(PLOT_ENV)/bin/python doc/plot_curves.py build/signoff/bhima doc

# Each run's log stays in build/crossings/; a bench that fails to run is reported and the rest go on.
crossings: layout
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  log=build/crossings/$$bench.$$corner.log; \
	  signoff sim signoff/crossings/bhima_crossings.toml $$bench --corner $$corner > $$log 2>&1 \
	    || echo "FAIL: $$bench did not run at $$corner (see $$log)"; \
	  grep -E '^row' $$log; \
	done; done | tee build/crossings/rows.txt

# MODE CONTROLLER
MODEL = model/bhima_model.sv

ctrl_bench:
	@test -f $(MODEL) || { echo "FAIL: the model $(MODEL) is missing"; exit 1; }
	@mkdir -p build/ctrl_bench
	verilator --lint-only --quiet -Wall rtl/bhima_ctrl.sv
	verilator --binary --timing --no-sched-zero-delay --timescale 1ns/1ps -O2 -CFLAGS -O1 --Mdir build/ctrl_bench --top-module ctrl_bench \
	  rtl/bhima_ctrl.sv $(MODEL) benches/ctrl/ctrl_bench.sv > build/ctrl_bench/verilator.log 2>&1 \
	  || { tail -n 30 build/ctrl_bench/verilator.log; exit 1; }
	build/ctrl_bench/Vctrl_bench +verilator+quiet

# The reset test runs on the RTL, then on a netlist of kit cells with the kit's functional models.
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
ctrl_reset:
	@test -d "$(KIT_VERILOG)" || { echo "FAIL: no sky130_fd_sc_hd Verilog under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@mkdir -p build/ctrl_reset
	@echo "== RTL"
	iverilog -g2012 -o build/ctrl_reset/rtl.vvp rtl/bhima_ctrl.sv benches/ctrl/ctrl_reset.sv
	vvp -n build/ctrl_reset/rtl.vvp
	@echo "== gate level: yosys onto sky130_fd_sc_hd (build/ctrl_reset/bhima_ctrl_gates.v)"
	TMPDIR=/tmp yosys -q -l build/ctrl_reset/yosys.log -c benches/ctrl/ctrl_gates.tcl > /dev/null
	@grep -E "^ +[0-9]+ +[0-9.]+ cells$$" build/ctrl_reset/yosys.log | tail -n 1 | awk '{print "netlist: " $$1 " cells, " $$2 " um2"}'
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o build/ctrl_reset/gates.vvp $(KIT_VERILOG)/primitives.v \
	  $(KIT_VERILOG)/sky130_fd_sc_hd.v build/ctrl_reset/bhima_ctrl_gates.v benches/ctrl/ctrl_reset.sv
	vvp -n build/ctrl_reset/gates.vvp

ctrl_flow:
	bash flow/ctrl_flow.sh

# LONG MODEL RECORDS (OUTSIDE CI)
# PARAMS=FILE takes a model bench run's model_params.txt in place of the tt defaults.
model-linearity model-spectrum:
	python3 model/records.py $(@:model-%=%) $(if $(PARAMS),--params $(PARAMS))

pending:
	@cat signoff/pending

clean:
	rm -rf build
