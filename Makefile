# Readout channel build: netlists from the xschem leaves, the logic for d_cosim.

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES := rdo_bias rdo_ota rdo_cmfb rdo_icmfb rdo_inswitch rdo_comparator \
          rdo_ladder rdo_phasegen rdo_txdrive rdo_inject
CORE_LEAVES := rdo_ota rdo_cmfb rdo_icmfb rdo_inswitch

NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES) rdo_integrator))
LOGIC_SOURCES := rtl/rdo_sequencer.sv rtl/rdo_selftest.sv rtl/rdo_logic.sv
LOGIC := $(BUILD)/rtl/rdo_logic.vvp

.PHONY: all netlists rtl check-env clean
.DELETE_ON_ERROR:

all: netlists rtl

netlists: $(NETLISTS)

rtl: $(LOGIC)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no sky130A xschemrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@for tool in xschem ngspice iverilog magic; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done

# xschem leaves
# Concurrent xschem runs need the memory undo store, and some exit 1 without $HOME/.xschem.
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/%.sym | check-env
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) $(abspath $<) > $@.log 2>&1 || { cat $@.log >&2; exit 1; }
	@grep -q '^\.subckt $*\b' $@ || { echo "error: no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# Integrator core: its leaves and the hand-written level above, as one cell
$(BUILD)/netlist/rdo_integrator.spice: spice/rdo_integrator.spice $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CORE_LEAVES)))
	@mkdir -p $(@D)
	cat $(filter-out $<,$^) $< > $@

# Channel logic for ngspice's d_cosim
$(LOGIC): $(LOGIC_SOURCES) | check-env
	@mkdir -p $(@D)
	iverilog -g2012 -s rdo_logic -o $@ $^

clean:
	rm -rf $(BUILD)

# Integrator core layout: Magic in batch, then its picture
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout/rdo_integrator.gds
LAYOUT_PNG := doc/rdo_integrator_layout.png

.PHONY: layout layout-png
layout: $(LAYOUT)

layout-png: $(LAYOUT_PNG)

# Magic exits 0 on a script error, so the log is checked as well as the GDS.
$(LAYOUT): layout/rdo_integrator.tcl | check-env
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > $(@D)/rdo_integrator.log 2>&1
	@! grep -q '^Error' $(@D)/rdo_integrator.log || { grep '^Error' $(@D)/rdo_integrator.log >&2; rm -f $@; exit 1; }
	@test -s $@ || { echo "error: magic wrote no $@" >&2; exit 1; }
	@grep '^rdo_integrator:' $(@D)/rdo_integrator.log

$(LAYOUT_PNG): scripts/layout_png.py $(LAYOUT)
	$${PYTHON_EXE:-python3} $< $(LAYOUT) $@

# Tests: the project's own checks, then signoff on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup demo test pytest signoff
setup:
	bash scripts/setup.sh

# Main job: a double read of the six pixel pairs at the typical corner
demo: setup all layout
	signoff sim signoff/readout.toml classify --corner tt

test: setup all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Crossing corners, outside CI: one signoff run a crossing, then doc/crossings.md
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS = $(shell python3 -c 'import sys, tomllib; print(*(corner["name"] for corner in tomllib.load(open(sys.argv[1], "rb"))["corner"]))' $(CROSSINGS_CONFIG))

.PHONY: crossings
# A missed row (exit 1) is a result for the document, so only an unreadable configuration stops the loop.
crossings: all
	@mkdir -p $(BUILD)/crossings
	@date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/crossings/started
	@for crossing in $(CROSSINGS); do \
	  echo "== signoff run -j 3 $(CROSSINGS_CONFIG) -D crossing=$$crossing"; \
	  signoff run -j 3 $(CROSSINGS_CONFIG) -D crossing=$$crossing; \
	  test $$? -le 1 || exit 1; \
	done
	@date -u '+%Y-%m-%d %H:%M UTC' > $(BUILD)/crossings/finished
	python3 scripts/crossings_table.py $(CROSSINGS_CONFIG) --out doc/crossings.md

# Logic through the stock OpenROAD flow on sky130hd, and a picture of the routed block
FLOW_GDS := $(BUILD)/flow/orfs/results/sky130hd/rdo_logic/base/6_final.gds
FLOW_PNG := doc/rdo_logic_layout.png

.PHONY: flow flow-png
flow:
	bash flow/run.sh

flow-png: scripts/layout_png.py
	@test -s $(FLOW_GDS) || { echo "error: no $(FLOW_GDS), run make flow first" >&2; exit 1; }
	$${PYTHON_EXE:-python3} $< $(FLOW_GDS) $(FLOW_PNG)

# Model sweeps, outside CI: transfer curve, RX parasitic sweep and mismatch yields on the model at
# each corner, and the yield against N at ss, from signoff's own runs of the model, noise and
# model_mismatch benches
MODEL_SWEEP_CORNERS := tt ss ff
MODEL_SWEEP_NINT_CORNERS := ss
MODEL_SWEEP_MISMATCH := 20
MODEL_SWEEP_YIELD := 1000
MODEL_SWEEP_JOBS := 3
MODEL_SWEEP_CSV := doc/model/sweeps.csv

.PHONY: model-sweeps
# A failed corner is a result for the record, so the CSV is kept and make reports the failure.
model-sweeps: all layout
	python3 -m model.sweeps --corners "$(MODEL_SWEEP_CORNERS)" --mismatch-samples $(MODEL_SWEEP_MISMATCH) \
	  --yield-samples $(MODEL_SWEEP_YIELD) --nint-corners "$(MODEL_SWEEP_NINT_CORNERS)" --jobs $(MODEL_SWEEP_JOBS) \
	  --out $(MODEL_SWEEP_CSV)

# Datasheet: the characteristics table from the last signoff runs, then its curves. The timing
# diagram reruns that run's classify deck at tt once, about 2 minutes of CPU.
.PHONY: datasheet
# Both scripts run, so one missing source still leaves the others refreshed, and make fails.
datasheet:
	@status=0; \
	python3 scripts/datasheet.py || status=1; \
	python3 scripts/datasheet_plots.py || status=1; \
	exit $$status
