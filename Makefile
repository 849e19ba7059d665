PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
CELLS := aco_core aco_bias aco_ldo aco_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists gds typical test signoff check clean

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
LAYOUTS := aco_core
GDS := $(LAYOUTS:%=build/gds/%.gds)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

gds: $(GDS)

build/gds/%.gds: layout/%.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd output=$@ -r $<
	@test -s $@ || { echo "no GDS from $<"; exit 1; }

clean:
	rm -rf build

test:
	$(PYTHON) -m pytest -q tests

# the whole sign-off: every bench at every corner, then the pending list
signoff: netlists
	signoff run signoff/aco.toml | tee build/signoff.log
	@echo "== signoff/pending =="; cat signoff/pending
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

check: test signoff

# the macro at typical: start-up, settled output and pushing figures
typical: netlists
	signoff sim signoff/aco.toml startup --corner tt
	signoff sim signoff/aco.toml osc --corner tt
