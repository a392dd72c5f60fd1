# Sontank build: xschem netlists, benches and tests.
# `make` builds the netlists and runs the trim bench at tt; `make test` is CI's test command.
BLOCKS := bias cg_input active_inductor trim_dac buffer mixer_load sontank
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem --tcl 'set undo_type memory'

.PHONY: all netlists trim test clean layout layout-plots
all: netlists trim

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem/sontank.spice: $(filter-out build/xschem/sontank.spice,$(NETLISTS)) $(wildcard xschem/*.sym)

# Layouts: every layout/NAME.tcl, a Magic script, writes build/layout/NAME.gds
# (its log beside it). The PNGs of doc/plots are drawn from those GDS.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(wildcard layout/*.tcl))

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "magic wrote no GDS for $< (build/layout/$*.log)"; exit 1; }

layout-plots: $(LAYOUTS:build/layout/%.gds=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds layout/plot.py
	@mkdir -p doc/plots
	$(PYTHON_EXE) layout/plot.py $< $@

trim: netlists layout
	signoff sim signoff/sontank.toml trim --corner tt --samples 0 --out build/make

# The project's own tests: de-embedding, the measurements, the trim procedure
# and peak finder on synthetic laws (tests/cases).
test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build
