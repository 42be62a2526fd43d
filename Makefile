# NICOP: regulated 2.5 V charge pump on IHP SG13G2

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim bench test unit signoff pending layout layout-png crossings clean

all: test

# main job: the whole macro regulating at one corner
sim:
	$(SIGNOFF) sim signoff/nicop.toml reg --corner $(CORNER) --samples 0

# any bench at one corner, e.g. make bench BENCH=core CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/nicop.toml $(BENCH) --corner $(CORNER) --samples 0

# CI: the own measures' tests, then every configuration, whole; the open rows are printed
# whatever the verdict, and a failed test or a SIGNOFF FAIL or ERROR (non-zero exit) fails the target
test:
	@status=0; $(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory layout rules || status=1; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# the own measures: ATEST's settled-ratio extrapolation, the model bench's figures and the layout-rules script
unit:
	tclsh tests/atest_settled.tcl
	tclsh tests/model/measure.tcl
	$(PYTHON_EXE) tests/rules/run.py

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending (rows and parts not met or not built yet)"
	@cat signoff/pending

# drawn pump core, build/layout/nicop_core.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/nicop_core.tcl </dev/null
	$(PYTHON_EXE) layout/rhigh_layers.py build/layout/nicop_core.gds

layout-png: layout
	klayout -zz -r doc/nicop_core_png.py

clean:
	rm -rf build spec

# own LU.b and wide-line space measure, on the drawn core unless GDS and TOP say otherwise
PYTHON_EXE ?= python3
GDS ?= build/layout/nicop_core.gds
TOP ?= nicop_core

.PHONY: rules rules-test

rules:
	$(PYTHON_EXE) layout/rules.py $(GDS) $(TOP)

rules-test:
	$(PYTHON_EXE) tests/rules/run.py

# the crossings of the specification's ranges, once outside CI, e.g. make crossings BENCH=cmp
crossings:
	@for corner in ss_cold_hv ff_hot_lv ss_cold_passive_fast ff_cold_passive_slow; do \
	  $(SIGNOFF) sim sweeps/crossings.toml $(BENCH) --corner $$corner --samples 0; \
	done
