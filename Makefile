# NICOP: regulated 2.5 V charge pump on IHP SG13G2

SIGNOFF ?= signoff
# the machine's tools, as .ci/run sets them
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
export PDK_ROOT FLOW_HOME PYTHON_EXE
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all sim bench test unit signoff pending layout layout-png crossings clean seq flow datasheet datasheet-plots plot-tools

all: test

# main job: the whole macro regulating at one corner, and its start-up plot in build/sim/
sim: layout plot-tools
	$(SIGNOFF) sim signoff/nicop.toml reg --corner $(CORNER) --samples 0
	@mkdir -p build/sim
	gnuplot -c sweeps/datasheet/startup.gp build/signoff/nicop.sim.reg/spec/reg/$(CORNER)/reg.dat \
	  build/sim/startup_$(CORNER).png "reg at $(CORNER), 5 uA and 20 pF, core extracted (make sim)"
	@echo "start-up plot: build/sim/startup_$(CORNER).png"

# any bench at one corner, e.g. make bench BENCH=core CORNER=ss_cold
bench: layout
	$(SIGNOFF) sim signoff/nicop.toml $(BENCH) --corner $(CORNER) --samples 0

# CI: the own measures' tests, then every configuration, whole and side by side, so that the core's
# runs and its faults fill the cores while the macro's longest runs finish, all at one priority
# (signoff's time-outs are of wall time: at nice 5 the core bench's runs, starved by the macro's,
# passed their 30 minutes; CPU note). The first configuration
# prints as it runs; the others' logs are printed whole once they have ended, then every
# configuration's failed checks and verdict again, so that the end of CI's output names them, then
# the open rows. A failed test or a SIGNOFF FAIL or ERROR (non-zero exit) of any configuration
# fails the target.
JOBS ?= $(shell nproc)
LATER_CONFIGS := $(wordlist 2,$(words $(CONFIGS)),$(CONFIGS))

test:
	@status=0; $(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory layout rules || status=1; \
	mkdir -p build/ci; pids=; \
	for config in $(LATER_CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) > build/ci/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	first=build/ci/$$(basename $(firstword $(CONFIGS)) .toml); \
	echo "== signoff run $(firstword $(CONFIGS))"; \
	{ $(SIGNOFF) run $(firstword $(CONFIGS)) -j $(JOBS); echo $$? > $$first.rc; } 2>&1 | tee $$first.log; \
	[ "$$(cat $$first.rc)" = 0 ] || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(LATER_CONFIGS); do \
	  echo "== signoff run $$config"; cat build/ci/$$(basename $$config .toml).log; \
	done; \
	echo "== verdicts (each configuration's failed checks, with their items, then its last line)"; \
	for config in $(CONFIGS); do \
	  awk '/^(FAIL|ERROR) /{keep=1; print; next} /^[A-Z\/]+ /{keep=0} /^SIGNOFF /{print; next} keep && /^ +(error|fail)/{print}' \
	    build/ci/$$(basename $$config .toml).log; \
	done; \
	$(MAKE) --no-print-directory pending; exit $$status

# the own measures: ATEST's settled-ratio extrapolation, the model bench's figures, the layout-rules
# script, the flow's report reading and the datasheet's tables
unit:
	tclsh tests/atest_settled.tcl
	tclsh tests/model/measure.tcl
	$(PYTHON_EXE) tests/rules/run.py
	tclsh tests/flow_reports.tcl
	tclsh tests/datasheet/table.tcl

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
DRAWN_GDS := build/layout/nicop_core.gds
GDS ?= $(DRAWN_GDS)
TOP ?= nicop_core

.PHONY: rules rules-test

rules: $(if $(filter $(DRAWN_GDS),$(GDS)),layout)
	$(PYTHON_EXE) layout/rules.py $(GDS) $(TOP)

rules-test:
	$(PYTHON_EXE) tests/rules/run.py

# the crossings of the specification's ranges, once outside CI, e.g. make crossings BENCH=cmp
crossings: layout
	@for corner in ss_cold_hv ff_hot_lv ss_cold_passive_fast ff_cold_passive_slow; do \
	  $(SIGNOFF) sim sweeps/crossings.toml $(BENCH) --corner $$corner --samples 0; \
	done

# the self-test sequencer: its bench around the model with the reset test, and the stock flow (its run folder under build/signoff)
seq: layout
	$(SIGNOFF) sim signoff/nicop.toml seq --corner tt --samples 0

flow: layout
	$(SIGNOFF) sim signoff/nicop.toml flow --corner tt --samples 0

# gnuplot draws the plots; nothing is installed here
plot-tools:
	@command -v gnuplot >/dev/null || { echo "gnuplot is missing: install Debian's gnuplot-nox" >&2; exit 1; }

# The datasheet's runs and plots, outside CI: the core with its charge control present and shorted
# (the patch, on a copy of the project), extracted and on the schematic, with VOUT held at each of
# DATASHEET_HOLDS and the pump's nodes started below and above; reg with the macro's supply split
# by block (spikes) at ff_cold and tt; reg at tt for the start-up and regulation plots. Three runs
# at a time, each timed; every run's output lands in build/datasheet/figures.txt and the datasheet's
# tables in build/datasheet/tables.md.
DATASHEET := build/datasheet
DATASHEET_HOLDS := 3.78 3.83 3.88
DATASHEET_RUNS := $(foreach control,present shorted,$(foreach view,ext sch,$(foreach hold,$(DATASHEET_HOLDS), \
  cc_$(control)_$(view)_$(hold)_below cc_$(control)_$(view)_$(hold)_above))) spikes_ff_cold spikes_tt reg_tt
# the pump's nodes start this far below or above the core bench's line
OFFSET_below := -0.1
OFFSET_above := 0.1
RUN_TIMED := bash -c 'TIMEFORMAT="cpu_s = %U user, %S sys"; time "$$@"' timed

datasheet: layout plot-tools
	rm -rf $(DATASHEET)
	tclsh tests/datasheet/table.tcl
	$(MAKE) --no-print-directory $(DATASHEET)/copy
	$(MAKE) --no-print-directory -j3 $(DATASHEET_RUNS:%=$(DATASHEET)/%.txt)
	cat $(DATASHEET_RUNS:%=$(DATASHEET)/%.txt) > $(DATASHEET)/figures.txt
	tclsh sweeps/datasheet/table.tcl $(DATASHEET) > $(DATASHEET)/tables.md
	$(MAKE) --no-print-directory datasheet-plots
	@cat $(DATASHEET)/tables.md

# the plots of the last make datasheet, again
datasheet-plots: plot-tools
	gnuplot -c sweeps/datasheet/startup.gp $(DATASHEET)/reg_tt/spec/reg/tt_iload_5u/reg.dat \
	  doc/datasheet_startup.png "Start-up at tt, 5 uA and 20 pF, core extracted (reg)"
	gnuplot -c sweeps/datasheet/regulation.gp $(DATASHEET)/reg_tt/spec/reg/tt_iload_5u/reg.dat \
	  doc/datasheet_regulation.png "Regulation at tt, 5 uA and 20 pF, core extracted (reg)"
	gnuplot -c sweeps/datasheet/edge_current.gp \
	  $(DATASHEET)/cc_present_ext_3.83_below/spec/chargecontrol/tt_*/chargecontrol.dat \
	  $(DATASHEET)/cc_shorted_ext_3.83_below/spec/chargecontrol/tt_*/chargecontrol.dat \
	  doc/datasheet_edge_current.png "Core supply current, tt, VOUT held at 3.83 V, core extracted (chargecontrol)"

# the shorted version: a copy of the project with the patch applied and its own drawn core
$(DATASHEET)/copy:
	mkdir -p $@
	git ls-files -co --exclude-standard | tar -cf - -T - | tar -xf - -C $@
	cd $@ && patch -p1 < sweeps/datasheet/charge_control_shorted.patch
	$(MAKE) --no-print-directory -C $@ layout > $@.layout.log 2>&1 || { tail -20 $@.layout.log; exit 1; }

# one comparison run, cc_CONTROL_VIEW_VHOLD_START; the shorted ones run in the copy
cc_word = $(word $(1),$(subst _, ,$*))
$(DATASHEET)/cc_%.txt:
	cd $(if $(filter shorted,$(call cc_word,1)),$(DATASHEET)/copy,.) && $(RUN_TIMED) $(SIGNOFF) sim \
	  sweeps/datasheet.toml chargecontrol --corner tt --samples 0 $(if $(filter sch,$(call cc_word,2)),--schematic) \
	  --at vhold=$(call cc_word,3) --at offset=$(OFFSET_$(call cc_word,4)) \
	  --out $(abspath $(DATASHEET))/cc_$* > $(abspath $@).part 2>&1
	mv $@.part $@

$(DATASHEET)/spikes_%.txt:
	$(RUN_TIMED) $(SIGNOFF) sim sweeps/datasheet.toml spikes --corner $* --samples 0 \
	  --out $(abspath $(DATASHEET))/spikes_$* > $(abspath $@).part 2>&1
	mv $@.part $@

$(DATASHEET)/reg_tt.txt:
	$(RUN_TIMED) $(SIGNOFF) sim signoff/nicop.toml reg --corner tt --samples 0 --at iload=5u \
	  --out $(abspath $(DATASHEET))/reg_tt > $(abspath $@).part 2>&1
	mv $@.part $@
