# Sontank build: xschem netlists, benches and tests.
# `make` builds the netlists and runs the trim bench at tt; `make test` is CI's test command.
BLOCKS := bias cg_input active_inductor trim_dac buffer mixer_load sontank
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem --tcl 'set undo_type memory'

.PHONY: all netlists trim test clean
all: netlists trim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem/sontank.spice: $(filter-out build/xschem/sontank.spice,$(NETLISTS)) $(wildcard xschem/*.sym)

trim: netlists
	signoff sim signoff/sontank.toml trim --corner tt --samples 0 --out build/make

# The project's own tests: de-embedding, the measurements, the trim procedure
# and peak finder on synthetic laws (tests/cases).
test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build
