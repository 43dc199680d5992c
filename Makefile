# Readout channel build: netlists from the xschem leaves, the sequencer for d_cosim.

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

LEAVES := rdo_bias rdo_ota rdo_cmfb rdo_icmfb rdo_inswitch rdo_comparator \
          rdo_ladder rdo_phasegen rdo_txdrive rdo_inject
CORE_LEAVES := rdo_ota rdo_cmfb rdo_icmfb rdo_inswitch

NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(LEAVES) rdo_integrator))
SEQUENCER := $(BUILD)/rtl/rdo_sequencer.vvp

.PHONY: all netlists rtl check-env clean
.DELETE_ON_ERROR:

all: netlists rtl

netlists: $(NETLISTS)

rtl: $(SEQUENCER)

check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(XSCHEMRC)" || { echo "error: no sky130A xschemrc under PDK_ROOT=$(PDK_ROOT)" >&2; exit 1; }
	@for tool in xschem ngspice iverilog; do \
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

# Sequencer for ngspice's d_cosim
$(SEQUENCER): rtl/rdo_sequencer.sv | check-env
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

clean:
	rm -rf $(BUILD)

# Tests: the project's own checks, then signoff on every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup demo test pytest signoff
setup:
	bash scripts/setup.sh

# Main job: a double read of the six pixel pairs at the typical corner
demo: setup all
	signoff sim signoff/readout.toml classify --corner tt

test: setup all pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
