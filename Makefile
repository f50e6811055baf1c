CELLS := ldo_bias ldo_ea ldo_servo ldo_pump ldo_core ldo_mux
BENCHES := model function dropout undershoot mismatch ripple quiescent stability_light stability_heavy clamp startup psrr load_release fb_step fb_pin push rail_tap mux powerup reenable low_vin bias_hv weak_pump_never weak_pump_sag logic flow
CORNERS := tt ss_hot ss_cold ff_cold
CONFIG := signoff/alyservoldo.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECORDS := records/alyservoldo.toml
JOBS ?= $(shell nproc)
CROSSINGS := ss_cold_high ff_hot_low ff_cold_passives_high ss_hot_passives_low sf fs
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
TOOLS := ngspice xschem magic verilator iverilog vvp signoff yosys openroad klayout python3
comma := ,
space := $(subst ,, )

NETLISTS := $(CELLS:%=build/%.spice)
SEQUENCER := build/rtl/ldo_seq_cosim.so
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

# the packages of requirements.txt in a private environment, which signoff's
# post scripts reach through PATH
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: environment build schematics typ corners mc review release recovery test crossings clock_stop core core-rc curves plots model model-records seq seq-logic seq-flow clean

LAYOUTS := build/layout/ldo_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build: environment $(VENV)/ready $(NETLISTS) $(SEQUENCER) $(LAYOUTS) $(LAYOUTS:%.gds=%_merged.spice)

# one line naming whatever the flow cannot run without
environment:
	@for tool in $(TOOLS); do command -v $$tool > /dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@[ -n "$(PDK_ROOT)" ] && [ -f "$(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" ] || { echo "sky130A not found under PDK_ROOT ($(PDK_ROOT))"; exit 1; }
	@[ -n "$(FLOW_HOME)" ] && [ -f "$(FLOW_HOME)/Makefile" ] || { echo "OpenROAD-flow-scripts not found under FLOW_HOME ($(FLOW_HOME))"; exit 1; }
	@[ -f "$(VLNGGEN)" ] || { echo "ngspice's vlnggen script not found at $(VLNGGEN)"; exit 1; }

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# Every bench that a target starts must have printed its figures at each of
# its corners, because signoff sim goes on past a bench that could not run.
# The benches without corners print once, under the first corner.
NO_CORNERS := logic flow
check_runs = for bench in $(2); do \
	  corners="$(3)"; case " $(NO_CORNERS) " in *" $$bench "*) corners="$(firstword $(3))";; esac; \
	  for corner in $$corners; do grep -q -E "^$$bench $$corner[ :]" $(1) || { echo "$$bench printed no figures at $$corner, see $(1)"; exit 1; }; done; \
	done; \
	! grep -E 'not measured|SIGNOFF ERROR|exited with|Traceback' $(1)

# schematics from their device lists
schematics: $(VENV)/ready
	for cell in $(CELLS); do $(PYTHON) xschem/draw.py xschem/$$cell.devices xschem/$$cell.sch || exit 1; done

# xschem needs its own folder in HOME, and runs started together need the memory undo
build/%.spice: xschem/%.sch | environment
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# Magic writes every subcell beside the GDS, so each layout gets a clean folder
build/layout/%.gds: layout/%.tcl | environment
	rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > magic.log 2>&1 < /dev/null
	grep -E '^strap' build/layout/$*/magic.log
	test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds"; exit 1; }
	cp build/layout/$*/$*.gds $@

# identical parallel fingers merged into one line; mult keeps the kit's mismatch of m separate fingers
build/layout/%_merged.spice: build/layout/%.gds layout/%_merge.tcl | $(VENV)/ready
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/$*_merge.tcl) > merge.log 2>&1 < /dev/null
	test -s build/layout/$*/$*_merged.spice || { echo "magic wrote no $*_merged.spice"; exit 1; }
	sed -E 's/ M=([0-9]+)$$/ M=\1 mult=\1/' build/layout/$*/$*_merged.spice > $@
	$(PYTHON) layout/fingers.py $@ || { rm -f $@; exit 1; }

# vlnggen names its library after a .v source only, so the .sv build is renamed
$(SEQUENCER): rtl/ldo_seq_cosim.sv rtl/ldo_seq.sv | environment
	rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice -- $(VLNGGEN) $(abspath rtl/ldo_seq_cosim.sv) $(abspath rtl/ldo_seq.sv) --top-module ldo_seq_cosim
	test -f build/rtl/verilator/.so || { echo "vlnggen built no library"; exit 1; }
	mv build/rtl/verilator/.so $@

# every bench at tt, side by side on JOBS cores
typ: build
	@mkdir -p build/typ
	/usr/bin/time -f '%U %S' -o build/typ/typ.time signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner tt --samples 0 --out build/typ/runs > build/typ/typ.log 2>&1 || true
	@grep -h -E '^(row|[a-z_]+ tt)' build/typ/typ.log | cut -c1-240
	@$(call check_runs,build/typ/typ.log,$(BENCHES),tt)

corners: build
	@mkdir -p build/corners
	signoff sim $(CONFIG) $(BENCHES) -j $(JOBS) --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/corners/runs > build/corners/corners.log 2>&1 || true
	@grep -E '^row' build/corners/corners.log
	@$(call check_runs,build/corners/corners.log,$(BENCHES),$(CORNERS))

mc: build
	@mkdir -p build/mc
	signoff sim $(CONFIG) mismatch -j $(JOBS) --corner $(subst $(space),$(comma),$(CORNERS)) --samples 16 --out build/mc/runs > build/mc/mc.log 2>&1 || true
	@grep -E '^row' build/mc/mc.log
	@$(call check_runs,build/mc/mc.log,mismatch,$(CORNERS))

# runs too long for CI, recorded in doc/records.md
release: build
	@mkdir -p build/release
	signoff sim $(RECORDS) -j $(JOBS) load_release --corner ss_hot --at gap=10e-6,1e-3 --samples 0 --out build/release/gaps > build/release/gaps.log 2>&1 || true
	signoff sim $(RECORDS) -j $(JOBS) restart --corner ss_cold --samples 0 --out build/release/restart > build/release/restart.log 2>&1 || true
	@grep -h -E '^(row|load_release|restart) ' build/release/gaps.log build/release/restart.log | cut -c1-240
	@$(call check_runs,build/release/gaps.log,load_release,ss_hot)
	@$(call check_runs,build/release/restart.log,restart,ss_cold)

recovery: build
	@mkdir -p build/recovery
	signoff sim $(RECORDS) -j $(JOBS) recovery_step recovery_start --corner tt,ss_hot,ss_cold --samples 0 --out build/recovery/runs > build/recovery/recovery.log 2>&1 || true
	@grep -h -E '^recovery_' build/recovery/recovery.log | cut -c1-240
	@$(call check_runs,build/recovery/recovery.log,recovery_step recovery_start,tt ss_hot ss_cold)

# The configurations run side by side, each into its own log, and the logs are
# printed in turn once all have ended. Any failure fails the target.
test: build
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/test
	status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status

crossings: build
	@mkdir -p build/crossings
	signoff sim $(RECORDS) -j $(JOBS) function --at iload=0.0,0.05 --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 --out build/crossings/function > build/crossings/function.log 2>&1 || true
	signoff sim $(RECORDS) -j $(JOBS) undershoot startup --corner $(subst $(space),$(comma),$(CROSSINGS)) --samples 0 --out build/crossings/runs > build/crossings/runs.log 2>&1 || true
	@grep -h -E '^(row|[a-z_]+ [a-z_]+)' build/crossings/function.log build/crossings/runs.log | cut -c1-400
	@$(call check_runs,build/crossings/function.log,function,$(CROSSINGS))
	@$(call check_runs,build/crossings/runs.log,undershoot startup,$(CROSSINGS))

clock_stop: build
	@mkdir -p build/clock_stop
	signoff sim $(RECORDS) -j $(JOBS) clock_stop --corner tt,ss_cold --samples 0 --out build/clock_stop/runs > build/clock_stop/clock_stop.log 2>&1 || true
	@grep -h -E '^clock_stop' build/clock_stop/clock_stop.log | cut -c1-400
	@$(call check_runs,build/clock_stop/clock_stop.log,clock_stop,tt ss_cold)

# the test step, the push, the re-enable and VIN held low at every corner,
# beyond the corners where their rows run in CI (doc/records.md)
REVIEW_BENCHES := fb_pin push reenable low_vin
review: build
	@mkdir -p build/review
	signoff sim $(CONFIG) $(REVIEW_BENCHES) -j $(JOBS) --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/review/runs > build/review/review.log 2>&1 || true
	@grep -E '^row' build/review/review.log
	@$(call check_runs,build/review/review.log,$(REVIEW_BENCHES),$(CORNERS))

# the datasheet's sense curve and line step, outside CI
curves: build
	@mkdir -p build/curves
	signoff sim $(RECORDS) -j $(JOBS) sense_sweep --corner tt --samples 0 --out build/curves/runs > build/curves/sense_sweep.log 2>&1 || true
	signoff sim $(RECORDS) -j $(JOBS) line_step --corner tt,ss_hot --samples 0 --out build/curves/line > build/curves/line_step.log 2>&1 || true
	@grep -h -E '^(sense_sweep|line_step) ' build/curves/sense_sweep.log build/curves/line_step.log | cut -c1-600
	@$(call check_runs,build/curves/sense_sweep.log,sense_sweep,tt)
	@$(call check_runs,build/curves/line_step.log,line_step,tt ss_hot)

# the datasheet's plots, from the last make test and make curves
plots: $(VENV)/ready
	$(PYTHON) doc/plots.py --runs build/signoff/alyservoldo/spec --records build/curves/runs/spec

# the core drawn and signed off alone, then the specification's rows on its extraction at tt
core: build
	signoff run signoff/ldo_core.toml
	@mkdir -p build/core
	signoff sim $(CONFIG) dropout undershoot ripple -j $(JOBS) --corner tt --samples 0 --out build/core/runs > build/core/core.log 2>&1 || true
	signoff sim $(CONFIG) mismatch -j $(JOBS) --corner tt --samples 16 --out build/core/mc > build/core/mc.log 2>&1 || true
	@grep -h -E '^row' build/core/core.log build/core/mc.log
	@$(call check_runs,build/core/core.log,dropout undershoot ripple,tt)
	@$(call check_runs,build/core/mc.log,mismatch,tt)

# case C3: the core's decks on its resistance extraction beside the capacitance-only one,
# and the whole regulator's dropout and sense at their worst corners, each with its CPU time
CORE_RC := build/core_rc
CORE_TIME := /usr/bin/time -f '%U %S'

$(CORE_RC)/extracted/ldo_core.spice: build/layout/ldo_core.gds signoff/ldo_core.toml
	@mkdir -p $(CORE_RC)
	sed 's/^\[library\]/[[cell]]\nname = "ldo_core"\nparasitics = "rc"\n\n[library]/' signoff/ldo_core.toml > $(CORE_RC)/ldo_core_rc.toml
	$(CORE_TIME) -o $(CORE_RC)/extract.time signoff extract $(CORE_RC)/ldo_core_rc.toml ldo_core --out $(CORE_RC)/extract --to $(CORE_RC)/extracted > $(CORE_RC)/extract.log 2>&1
	test -s $@

core-rc: build $(CORE_RC)/extracted/ldo_core.spice
	{ cat signoff/ldo_core.toml; printf '\n[[corner]]\nname = "ss_cold"\nprocess = "ss"\nvdd = 2.7\ntemp = -40\nres = "high"\ncap = "high"\nparams = {vlogic = 1.62}\n'; \
	  printf '\n[[bench]]\nname = "core_sense"\ndeck = "benches/core_sense.sp"\n\n[[bench]]\nname = "core_dropout"\ndeck = "benches/core_dropout.sp"\n'; } > $(CORE_RC)/ldo_core_cx.toml
	{ cat $(CORE_RC)/ldo_core_cx.toml; printf '\n[[cell]]\nname = "ldo_core"\nextracted = "$(CORE_RC)/extracted/ldo_core.spice"\n'; } > $(CORE_RC)/ldo_core_rcx.toml
	rm -rf $(CORE_RC)/rc $(CORE_RC)/c && mkdir -p $(CORE_RC)/rc $(CORE_RC)/c
	for config in rc c; do \
	  $(CORE_TIME) -o $(CORE_RC)/$$config/core.time signoff sim $(CORE_RC)/ldo_core_$${config}x.toml core --corner tt,ss_hot --out $(CORE_RC)/$$config/core > $(CORE_RC)/$$config/core.log 2>&1; \
	  $(CORE_TIME) -o $(CORE_RC)/$$config/sense.time signoff sim $(CORE_RC)/ldo_core_$${config}x.toml core_sense --corner ss_cold --out $(CORE_RC)/$$config/sense > $(CORE_RC)/$$config/sense.log 2>&1; \
	  $(CORE_TIME) -o $(CORE_RC)/$$config/dropout.time signoff sim $(CORE_RC)/ldo_core_$${config}x.toml core_dropout --corner ss_hot --out $(CORE_RC)/$$config/dropout > $(CORE_RC)/$$config/dropout.log 2>&1; \
	done || true
	$(CORE_TIME) -o $(CORE_RC)/dropout.time signoff sim $(CONFIG) dropout --corner ss_hot --samples 0 --out $(CORE_RC)/dropout > $(CORE_RC)/dropout.log 2>&1 || true
	$(CORE_TIME) -o $(CORE_RC)/sense.time signoff sim $(CONFIG) mismatch --corner ss_cold --samples 0 --out $(CORE_RC)/sense > $(CORE_RC)/sense.log 2>&1 || true
	@grep -H -E '^core' $(CORE_RC)/rc/*.log $(CORE_RC)/c/*.log | cut -c1-240
	@grep -h -o -E '^(dropout|mismatch) [a-z_]+|(dropout_mv|sense_error_[0-9]+ma_pct)=[^,]+' $(CORE_RC)/dropout.log $(CORE_RC)/sense.log
	@grep -H . $(CORE_RC)/*.time $(CORE_RC)/rc/*.time $(CORE_RC)/c/*.time
	@for log in $(CORE_RC)/rc/*.log $(CORE_RC)/c/*.log; do grep -q -E '^core[a-z_]* [a-z_]+: [a-z0-9_]+=' $$log || { echo "no figures in $$log"; exit 1; }; done
	@! grep -l -E 'not measured|SIGNOFF ERROR|exited with|exit code' $(CORE_RC)/rc/*.log $(CORE_RC)/c/*.log $(CORE_RC)/dropout.log $(CORE_RC)/sense.log

doc/ldo_core.png: build/layout/ldo_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $@

seq: seq-logic seq-flow

seq-flow: environment $(VENV)/ready
	flow/run.sh build/flow

build/flow/results/sky130hd/ldo_seq/base/6_final.gds: rtl/ldo_seq.sv flow/config.mk flow/constraint.sdc
	flow/run.sh build/flow

doc/ldo_seq.png: build/flow/results/sky130hd/ldo_seq/base/6_final.gds flow/plot.py
	$(PYTHON_EXE) flow/plot.py $< $@

# the model against the transistors' undershoot and start-up at every corner, and
# each corner's parameters written to model/corners
model: build
	@mkdir -p build/model
	signoff sim $(CONFIG) -j $(JOBS) model startup --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/model/runs > build/model/model.log 2>&1 || true
	@grep -E '^row' build/model/model.log
	@$(call check_runs,build/model/model.log,model startup,$(CORNERS))
	$(PYTHON) -m measure.model_table build/model/runs/spec $(CORNERS)

# the model's start-up, servo convergence and load releases up to a 3 ms gap, beside the transistors'
# start-up and 100 us gap
model-records: build
	@mkdir -p build/model_records
	signoff sim $(RECORDS) -j $(JOBS) model_records --corner tt,ss_hot --samples 0 --out build/model_records/runs > build/model_records/model.log 2>&1 || true
	signoff sim $(CONFIG) -j $(JOBS) load_release --corner ss_hot --samples 0 --out build/model_records/transistors > build/model_records/transistors.log 2>&1 || true
	signoff sim $(CONFIG) -j $(JOBS) startup --corner tt,ss_hot --samples 0 --out build/model_records/startup > build/model_records/startup.log 2>&1 || true
	@grep -h -E '^(row|model_records|load_release) ' build/model_records/model.log build/model_records/transistors.log | cut -c1-400
	@grep -H 'settle_us' build/model_records/startup/spec/startup/*/post.log
	@$(call check_runs,build/model_records/model.log,model_records,tt ss_hot)
	@$(call check_runs,build/model_records/transistors.log,load_release,ss_hot)
	@$(call check_runs,build/model_records/startup.log,startup,tt ss_hot)
	$(PYTHON) doc/model_plots.py build/model_records

# the sequencer's bench around the model and its reset test, in Icarus
seq-logic: environment
	@mkdir -p build/seq/logic
	SIGNOFF_DIR=build/seq/logic sh tests/logic/run.sh > build/seq/logic/run.log 2>&1; status=$$?; grep -E '^(FAIL|[a-z_]+:|[a-z_]+ = )' build/seq/logic/run.log; exit $$status
	@! grep -E '^(bench|reset)_failures = [1-9]' build/seq/logic/run.log > /dev/null

clean:
	rm -rf build

