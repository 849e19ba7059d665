PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
CELLS := aco_core aco_bias aco_ldo aco_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists gds typical test signoff check crossings detuned ldo_start plots clean

all: netlists

netlists: $(NETLISTS)

# one xschem at a time: parallel starts can drop a netlist
.NOTPARALLEL: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym $(wildcard xschem/devices/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "netlist of $* lacks a symbol"; rm -f $@; exit 1; }

# drawn blocks: one KLayout script each, GDS in build/gds
LAYOUTS := aco_core aco_bias aco_buf
GDS := $(LAYOUTS:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

gds: $(GDS)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd output=$@ -r $<
	@test -s $@ || { echo "no GDS from $<"; exit 1; }

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -q tests

# the whole sign-off: each configuration, every bench at every corner, then the pending list
CONFIGS := aco_core aco_bias aco_buf aco
signoff: netlists gds
	@status=0; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml | tee build/signoff_$$config.log; \
	  tail -n 1 build/signoff_$$config.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "== signoff/pending =="; cat signoff/pending; \
	echo "== minutes of the whole-macro run folders =="; $(PYTHON) doc/bench_minutes.py build/signoff/aco/spec || status=1; \
	exit $$status

check: test signoff

# each block's shortest bench at the crossings of the ranges, once, outside CI (doc/crossings.md)
CROSSINGS := ff_hot_low ss_bcs_cold ff_wcs_cold
CROSSING_BENCHES := model ldo_loop bias_loop bias_mm osc
crossings: netlists gds
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 --out build/crossings/$$bench.$$corner \
	    | tee build/crossings/$$bench.$$corner.log; \
	done; done

# the macro at typical: start-up, settled output and pushing figures
typical: netlists gds
	signoff sim signoff/aco.toml startup --corner tt
	signoff sim signoff/aco.toml osc --corner tt

# the resonator 5% off at typical, outside CI (benches/detuned.toml)
detuned: netlists gds
	signoff sim benches/detuned.toml detuned --corner tt --out build/detuned

# the rail's start at typical, outside CI (benches/ldo_start.toml)
ldo_start: netlists gds
	signoff sim benches/ldo_start.toml ldo_start --corner tt --out build/ldo_start

# the datasheet's plots from the last whole sign-off run
plots:
	$(PYTHON) doc/plot_datasheet.py build/signoff/aco/spec
