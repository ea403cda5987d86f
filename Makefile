# dulgyro build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(LEAVES))
PYTHON ?= python3

.PHONY: all netlists test pytest signoff pending lock crossings clean

all: netlists

netlists: $(NETLISTS)

# netlist one leaf
# xschem can exit 1 with no netlist when HOME has no .xschem, so make it first.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# unit tests, then sign-off, then the open items
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run signoff/dulgyro.toml
	@echo "== signoff/pending"
	@cat signoff/pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/dulgyro.toml

pending:
	@cat signoff/pending

# closed loop at the typical corner, and its plot
lock: netlists
	signoff sim signoff/dulgyro.toml loop --corner typical
	$(PYTHON) doc/plot_lock.py

# each block's shortest bench at the range crossings, outside CI
CROSSINGS := slow_cold,fast_hot_low,mos_slow_passive_fast,mos_fast_passive_slow
crossings: netlists
	signoff sim benches/crossings.toml bias div2 divider pump buffer osc dac spur --corner $(CROSSINGS) --samples 0 --out build/crossings

clean:
	rm -rf build
