# bhima-buffer: build and check.
#   make check      the project's test command (what CI runs): the layout, the own tests, then signoff
#                   on every configuration in signoff/ and the pending list
#   make tt         the main job: the whole circuit into the SAR sampling network at the typical corner
#   make layout     draws bhima_core and bhima_divider into build/gds/
#   make pictures   the layout PNGs in doc/ (layout/plot_layout.py)
#   make crossings  the corner-closing run (outside CI): each block's shortest benches at the crossings
#   make test       the project's own tests only
#   make model-linearity, make model-spectrum
#                   long records from the real-number model (outside CI): the gain over the input
#                   range in 0.1 mV steps, and the spectrum of a full-scale sine; PARAMS=FILE takes
#                   the figures of a model bench run (its model_params.txt) in place of the tt defaults
SHELL := /bin/bash
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := ff_hot_1v7 fs_cold sf_hot sf_cold ss_cold_rclow ss_hot_rclow ff_hot_rchigh
CROSSING_BENCHES := gain loop settle startup supply

.PHONY: check signoff test tt layout pictures crossings model-linearity model-spectrum pending clean

check: test layout signoff

signoff: layout
	@bash tests/signoff_all.sh $(CONFIGS)

test:
	@bash tests/run.sh

tt: layout
	signoff sim signoff/bhima.toml acquire --corner tt

layout:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/bhima_layout.py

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

model-linearity model-spectrum:
	python3 model/records.py $(@:model-%=%) $(if $(PARAMS),--params $(PARAMS))

pending:
	@cat signoff/pending

clean:
	rm -rf build
