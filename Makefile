PYTHON ?= python3
VENV := build/venv
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC)
CELLS := clkgen auxpump mainpump divider comparator
NETLISTS := $(CELLS:%=build/xschem/%.spice) build/logic/skip_ctrl.spice
LAYOUTS := build/layout/mainpump.gds build/layout/auxpump.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CONFIG := signoff/hueboostpump.toml
TOOLS := ngspice xschem yosys iverilog magic netgen klayout signoff

.DELETE_ON_ERROR:
.PHONY: all setup netlists layout layout-plots run check test signoff stage startup-regulation reenable reachable crossings clean

all: netlists layout

# SET-UP
setup: $(VENV)/.ready
$(VENV)/.ready: requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT does not hold sky130A"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

build/logic/skip_ctrl.spice: rtl/skip_ctrl.sv scripts/synth_skip_ctrl.ys scripts/verilog_to_spice.py
	@mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s scripts/synth_skip_ctrl.ys
	$(PYTHON) scripts/verilog_to_spice.py build/logic/skip_ctrl.v $@

# LAYOUT
# Magic runs in the cell's own folder, where the generators leave their files, and writes the
# GDS beside it. A Tcl error in batch mode does not stop Magic, so the log is read as well.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* $@ && mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) $(CURDIR)/$< </dev/null >../$*.log 2>&1
	@! grep -n -i -E '^error|error while|invalid command|can.t read|no such' build/layout/$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# LAYOUT PLOTS, committed in doc/plots and drawn outside CI
layout-plots: setup $(LAYOUTS)
	for cell in mainpump auxpump; do $(VENV)/bin/python scripts/plot_layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png || exit 1; done

# MAIN JOB: the whole circuit at typical
run: setup netlists layout
	signoff sim $(CONFIG) regulation --corner tt

# STAGE BENCHES: pumps driven by clkgen, every corner
stage: setup netlists layout
	for bench in stage stage_skip stage_startup; do for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $$bench --corner $$corner --out build/$$bench/$$corner || exit 1; done; done

# START-UP INTO REGULATION AT TT AND FF_HOT, outside CI, which runs ss_cold
STARTUP_RUNS := build/startup/tt build/startup/ff_hot
.PHONY: $(STARTUP_RUNS)

startup-regulation: | setup netlists layout
	@$(MAKE) --no-print-directory -k -j2 $(STARTUP_RUNS)

$(STARTUP_RUNS): | setup netlists layout
	@mkdir -p $(@D)
	@signoff sim $(CONFIG) startup --corner $(notdir $@) --out $@ >$@.log 2>&1; \
	status=$$?; echo "== startup $(notdir $@): exit $$status"; cat $@.log; exit $$status

# EN RISING AGAIN AT TT AND SS_COLD, outside CI, which runs ff_hot
REENABLE_RUNS := build/reenable/tt build/reenable/ss_cold
.PHONY: $(REENABLE_RUNS)

reenable: | setup netlists layout
	@$(MAKE) --no-print-directory -k -j2 $(REENABLE_RUNS)

$(REENABLE_RUNS): | setup netlists layout
	@mkdir -p $(@D)
	@signoff sim $(CONFIG) reenable --corner $(notdir $@) --out $@ >$@.log 2>&1; \
	status=$$?; echo "== reenable $(notdir $@): exit $$status"; cat $@.log; exit $$status

# STARTING STATES, outside CI: each steady-state bench at tt from its own start with every
# hold gate on its well, with every hold gate 2 V below its well, and at its EN-low level;
# a start-up at code 7, which the regulation bench's trim picked at tt
REACHABLE_BENCHES := stage stage_skip regulation enlow
REACHABLE_STARTS := own:float_drop=0 low:float_drop=2 enlow:float_drop=-1 code7:code=7
REACHABLE_RUNS := $(foreach bench,$(REACHABLE_BENCHES),$(foreach start,$(wordlist 1,3,$(REACHABLE_STARTS)),build/reachable/$(bench)/$(firstword $(subst :, ,$(start))))) build/reachable/startup/code7
reachable_bench = $(word 3,$(subst /, ,$@))
reachable_at = $(lastword $(subst :, ,$(filter $(notdir $@):%,$(REACHABLE_STARTS))))
.PHONY: $(REACHABLE_RUNS)

reachable: | setup netlists layout
	@$(MAKE) --no-print-directory -k -j4 $(REACHABLE_RUNS)

$(REACHABLE_RUNS): | setup netlists layout
	@mkdir -p $(@D)
	@signoff sim $(CONFIG) $(reachable_bench) --corner tt --at $(reachable_at) --out $@ >$@.log 2>&1; \
	status=$$?; echo "== $(reachable_bench) $(notdir $@): exit $$status"; cat $@.log; exit $$status

# CORNER CROSSINGS: each block's shortest bench, outside CI
# Each run is a phony folder so that a failed run keeps its log. The sub-make keeps going past
# a failed run, holds the machine to two simulations and still exits non-zero.
CROSSING_BENCHES := startup stage trip clkgen_timing
CROSSING_CASES := ff_hot_1v62 ff_hot_slow_passives ss_cold_fast_passives
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSING_CASES),build/crossings/$(bench)/$(case)))
CROSSING_CONFIG := benches/crossings.toml
CROSSING_ff_hot_1v62 := --corner ff_hot --at vdd=1.62
CROSSING_ff_hot_slow_passives := --corner ff_hot_slow_passives
CROSSING_ss_cold_fast_passives := --corner ss_cold_fast_passives
CROSSING_trip := --samples 30
crossing_bench = $(word 3,$(subst /, ,$@))
.PHONY: $(CROSSING_RUNS)

crossings: | setup netlists layout
	@$(MAKE) --no-print-directory -k -j2 $(CROSSING_RUNS)

$(CROSSING_RUNS): | setup netlists layout
	@mkdir -p $(@D)
	@signoff sim $(CROSSING_CONFIG) $(crossing_bench) $(CROSSING_$(notdir $@)) $(CROSSING_$(crossing_bench)) --out $@ >$@.log 2>&1; \
	status=$$?; echo "== $(crossing_bench) $(notdir $@): exit $$status"; cat $@.log; exit $$status

# TESTS AND SIGN-OFF
check: test signoff

test: setup netlists
	$(VENV)/bin/python -m pytest -q tests

signoff: setup netlists layout
	@echo "signoff/pending:"; cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
