# dulgyro build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/xschem/%.spice,$(LEAVES))
PYTHON ?= python3

.PHONY: all netlists test pytest signoff pending lock noiseplot crossings warmcheck loopslices biasoff plant startup clean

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

# whole transistor lock run from a phase step at typical, outside CI, and its plot (doc/runtime.md)
# signoff sim exits 1 on any missed row (stress_loop is open), so the plot is drawn from the record either way.
lock: netlists
	rm -rf build/lock
	-DULGYRO_LOOP_RUN=whole signoff sim signoff/dulgyro.toml loop --corner typical --out build/lock
	$(PYTHON) doc/plot_lock.py build/lock/spec/loop/typical/lock/lock.txt

# phase noise by source at typical, from the model bench of the last signoff run
noiseplot:
	$(PYTHON) doc/plot_phase_noise.py build/signoff/dulgyro/spec/model/typical/phase_noise.csv

# each block's shortest bench at the range crossings, outside CI
CROSSINGS := slow_cold,fast_hot_low,mos_slow_passive_fast,mos_fast_passive_slow
crossings: netlists
	signoff sim benches/crossings.toml bias div2 divider divider_fast pump buffer osc dac spur --corner $(CROSSINGS) --samples 0 --out build/crossings

# warm-started oscillator figures against 100 ns runs of the same settings, outside CI
warmcheck: netlists
	signoff sim benches/warm.toml warm_check --corner typical,slow --out build/warmcheck

# CPU time of a 20 ns slice of the whole transistor lock deck at slow and fast (outside CI; doc/runtime.md)
# A slice judges no row, so signoff's row lines are not its result: the slice times are.
loopslices: netlists
	-DULGYRO_SLICE_NS=20 signoff sim signoff/dulgyro.toml loop --corner slow,fast -j 2 --out build/loopslices
	@for corner in slow fast; do \
	  grep -H "slice_cpu_s\|whole_run_minutes" build/loopslices/spec/loop/$$corner/command.log \
	    || { echo "loopslices: no slice time at $$corner"; exit 1; }; done

# top level with its bias off, outside CI (doc/bias_off.md): the supplies ramped with bias_en low at
# slow 125 C, 2.625 V, and at fast -40 C the same ramp with bias_en rising after it, beside VDDA rising
# with VDDD at 0
biasoff: netlists
	rm -rf build/biasoff
	DULGYRO_BIASOFF_RUNS=dc signoff sim benches/biasoff.toml bias_off --corner slow_hot_high --out build/biasoff/slow_hot_high & \
	DULGYRO_BIASOFF_RUNS=enable,supply signoff sim benches/biasoff.toml bias_off --corner fast --out build/biasoff/fast; \
	fast=$$?; wait $$!; slow=$$?; test $$fast -eq 0 -a $$slow -eq 0

# the oscillator's start after bias_en at each corner's lock point alone, outside CI (the model bench runs
# the same transient after its own lock-point search)
startup: netlists
	signoff sim benches/startup.toml startup --corner typical,slow,fast -j 3 --out build/startup

# the logic bench's plant sets from one model bench run at each corner, outside CI
# signoff sim exits 1 on any missed row, so a run that wrote no plant.json is caught by plant_cases instead.
plant: netlists
	rm -rf build/plant
	signoff sim signoff/dulgyro.toml model --corner typical,slow,fast -j 3 --out build/plant || true
	$(PYTHON) benches/plant_cases.py build/plant --command "make plant"

clean:
	rm -rf build
