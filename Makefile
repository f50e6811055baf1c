CELLS := ldo_bias ldo_ea ldo_servo ldo_pump ldo_core ldo_mux
BENCHES := function dropout undershoot mismatch ripple quiescent stability_light stability_heavy clamp startup psrr load_release
CORNERS := tt ss_hot ss_cold ff_cold
CONFIG := signoff/alyservoldo.toml
RECORDS := records/alyservoldo.toml
JOBS ?= 2
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
comma := ,
space := $(subst ,, )

NETLISTS := $(CELLS:%=build/%.spice)
SEQUENCER := build/rtl/ldo_seq_cosim.so
VLNGGEN ?= /usr/local/share/ngspice/scripts/vlnggen

.PHONY: build schematics typ corners mc release recovery test core model seq clean FORCE

build: $(NETLISTS) $(SEQUENCER)

# schematics from their device lists
schematics:
	for cell in $(CELLS); do $(PYTHON) xschem/draw.py xschem/$$cell.devices xschem/$$cell.sch || exit 1; done

# xschem needs its own folder in HOME, and runs started together need the memory undo
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build -N $*.spice $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# vlnggen names its library after a .v source only, so the .sv build is renamed
$(SEQUENCER): rtl/ldo_seq_cosim.sv rtl/ldo_seq.sv
	rm -rf build/rtl/verilator && mkdir -p build/rtl/verilator
	cd build/rtl/verilator && ngspice -- $(VLNGGEN) $(abspath rtl/ldo_seq_cosim.sv) $(abspath rtl/ldo_seq.sv) --top-module ldo_seq_cosim
	test -f build/rtl/verilator/.so || { echo "vlnggen built no library"; exit 1; }
	mv build/rtl/verilator/.so $@

# one folder, log and cpu time a bench, so make -j runs benches side by side
typ: $(BENCHES:%=build/typ/%.log)
	@grep -h -E '^(row|[a-z_]+ tt)' $^ | cut -c1-240
	@! grep -l -E 'not measured|SIGNOFF ERROR' $^

build/typ/%.log: build FORCE
	@mkdir -p build/typ
	/usr/bin/time -f '%U %S' -o build/typ/$*.time signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/typ/$* > $@ 2>&1 || true

corners: build
	@mkdir -p build/corners
	signoff sim $(CONFIG) $(BENCHES) --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/corners/runs > build/corners/corners.log 2>&1 || true
	@grep -E '^row' build/corners/corners.log
	@! grep -l -E 'not measured|SIGNOFF ERROR' build/corners/corners.log

mc: build
	@mkdir -p build/mc
	signoff sim $(CONFIG) mismatch --corner $(subst $(space),$(comma),$(CORNERS)) --samples 16 --out build/mc/runs > build/mc/mc.log 2>&1 || true
	@grep -E '^row' build/mc/mc.log
	@! grep -l -E 'not measured|SIGNOFF ERROR' build/mc/mc.log

# runs too long for CI, recorded in doc/records.md
release: build
	@mkdir -p build/release
	signoff sim $(RECORDS) -j $(JOBS) load_release --corner ss_hot --at gap=10e-6,1e-3 --samples 0 --out build/release/gaps > build/release/gaps.log 2>&1 || true
	signoff sim $(RECORDS) -j $(JOBS) restart --corner ss_cold --samples 0 --out build/release/restart > build/release/restart.log 2>&1 || true
	@grep -h -E '^(row|load_release|restart) ' build/release/gaps.log build/release/restart.log | cut -c1-240
	@! grep -l -E 'not measured|SIGNOFF ERROR' build/release/gaps.log build/release/restart.log

recovery: build
	@mkdir -p build/recovery
	signoff sim $(RECORDS) -j $(JOBS) recovery_step recovery_start --corner tt --samples 0 --out build/recovery/runs > build/recovery/recovery.log 2>&1 || true
	@grep -h -E '^recovery_' build/recovery/recovery.log | cut -c1-240
	@! grep -l -E 'not measured|SIGNOFF ERROR' build/recovery/recovery.log

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

core model seq:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1

clean:
	rm -rf build

FORCE:
