# Sontank build: xschem netlists, benches and tests.
# `make` builds the netlists and runs the trim bench at tt; `make test` is CI's test command.
BLOCKS := bias cg_input active_inductor trim_dac buffer mixer_load sontank
NETLISTS := $(BLOCKS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem --tcl 'set undo_type memory'

.PHONY: all netlists model trim test clean layout layout-plots plots datasheet-runs datasheet-table linearity mim-count sweep-mismatch
all: netlists model trim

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

# The Verilog-A model, compiled by OpenVAF into an OSDI library for ngspice.
model: build/model/sontank_model.osdi

build/model/sontank_model.osdi: model/sontank_model.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

trim: netlists layout
	signoff sim signoff/sontank.toml trim --corner tt --samples 0 --out build/make

# The datasheet. `plots`: its curves (doc/plots/*.png) from a whole run of
# signoff/sontank.toml in build/signoff/sontank (extracted core); with
# COMPRESSION_CSV=path also compression.png from the model bench's records.
# `datasheet-runs`: the schematic figures, every block from its xschem
# netlist, at the five locked corners. `datasheet-table`: the figure table of
# $(DATASHEET) between its figures markers, from those runs; the model
# bench's rows of the whole run (model_agreement, iip3) in a group of their own.
SIGNOFF_RUN ?= build/signoff/sontank
SCHEMATIC_RUN ?= build/datasheet/schematic
COMPRESSION_CSV ?=
DATASHEET ?= doc/datasheet.md
DATASHEET_BENCHES := trim sweep noise pads step startup power
CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold

plots:
	python3 sontank/plots.py $(SIGNOFF_RUN) --out doc/plots $(if $(COMPRESSION_CSV),--compression $(COMPRESSION_CSV))

# One signoff sim a corner (signoff writes a row into values.csv only when it
# was measured at every corner of the run, and the schematic alone does not
# trim at ff_cold, doc/error_budget.md: a failed corner must not hide the
# others). A run that fails exits non-zero; its logs stay in its folder and
# the table shows what it did not print as 'not run'.
comma := ,
empty :=
space := $(empty) $(empty)
SCHEMATIC_CORNERS := $(subst $(comma),$(space),$(CORNERS))
datasheet-runs: netlists
	for c in $(SCHEMATIC_CORNERS); do \
	  signoff sim signoff/sontank.toml $(DATASHEET_BENCHES) --schematic --corner $$c --samples 0 -j 4 --out $(SCHEMATIC_RUN)/$$c \
	  || echo "datasheet-runs: the schematic run at $$c failed or missed a row (logs in $(SCHEMATIC_RUN)/$$c)"; \
	done

MODEL_ROWS := model_agreement,iip3

datasheet-table:
	python3 sontank/datasheet_table.py $(DATASHEET) --source "extracted core=$(SIGNOFF_RUN)!$(MODEL_ROWS)" --source "schematic=$(subst $(space),+,$(SCHEMATIC_CORNERS:%=$(SCHEMATIC_RUN)/%))" --source "model=$(SIGNOFF_RUN)@$(MODEL_ROWS)"

# The linearity records (longer than CI's runs): the model bench and the
# level bench (transistor transients) at tt, then doc/linearity.md, generated
# from that run: the model's compression against the transistors' (DR-12), its
# two-tone IIP3 and its code sweep; and the compression plot's CSV. A failed
# bench is written into the record; the target fails only when the record
# can't be written.
LINEARITY_RUN ?= build/linearity

linearity: netlists layout model
	-signoff sim signoff/sontank.toml model level --corner tt --samples 0 -j 2 --out $(LINEARITY_RUN)
	python3 sontank/linearity.py $(LINEARITY_RUN) --doc doc/linearity.md --csv $(LINEARITY_RUN)/compression_all.csv
	python3 sontank/plots.py $(LINEARITY_RUN) --out doc/plots --only compression --compression $(LINEARITY_RUN)/compression_all.csv

# Magic's second count of each MIM (signoff/pending, mim_double_count): the
# sweep bench at tt on the extracted core, then the same deck with each MIM's
# count (Magic's extraction of that MIM drawn alone) taken off the parasitic
# between its plates; prints both resonances at the trimmed code
# (sontank/mimcount.py). Its result is recorded in doc/error_budget.md.
MIMCOUNT_RUN ?= build/mimcount

mim-count: netlists layout
	signoff sim signoff/sontank.toml sweep --corner tt --samples 0 --out $(MIMCOUNT_RUN)
	python3 -m sontank.mimcount $(MIMCOUNT_RUN)/spec/sweep/tt

# The f0(code) curve of every code in the 30 mismatch samples at tt (the
# sweep bench, 64 resonances a run; CI runs it on the nominal part only): the
# error budget's code steps (doc/error_budget.md) are read from the
# trim_sweep lines of each sample's run.log in $(SWEEP_RUN)/spec/sweep/.
SWEEP_RUN ?= build/sweep-mismatch

sweep-mismatch: netlists layout
	signoff sim signoff/sontank.toml sweep --corner tt --samples 30 -j 8 --out $(SWEEP_RUN)

# The project's own tests: de-embedding, the measurements, the trim procedure
# and peak finder on synthetic laws (tests/cases).
test: netlists
	python3 -m pytest -q tests

clean:
	rm -rf build
