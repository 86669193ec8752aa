# ---------------------------------------------------------------------------
# Makefile: netlists, logic library, tests and sign-off for vertile
# ---------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
BUILD    := build

CELLS     := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS  := $(CELLS:%=$(BUILD)/cells/%.spice)
XSCHEMRC  := $(BUILD)/xschem/xschemrc

.PHONY: all cells logic model logic_bench test signoff dco_cal loop clean
all: cells logic model

# ----------------------------------------------------------------- schematics
cells: $(NETLISTS)

$(XSCHEMRC): $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
	mkdir -p $(dir $@) $(HOME)/.xschem
	cp $< $@

# The kit's rc file is copied beside the build so that xschem finds its
# symbol paths; each run keeps its undo buffer in memory to run in parallel.
$(BUILD)/cells/%.spice: cells/%.sch $(XSCHEMRC)
	mkdir -p $(dir $@)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(dir $@)) $< >$@.log 2>&1
	test -s $@ && grep -q '^\.subckt $*' $@

# ----------------------------------------------------------------- logic
# vlnggen refuses a folder that already holds its headers, so it starts empty.
COSIM := $(BUILD)/cosim/cosim_top.so
RTL   := rtl/cosim_top.v $(sort $(wildcard rtl/*.sv))

logic: $(COSIM)

$(COSIM): $(RTL)
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cd $(dir $@) && ngspice vlnggen -- --top-module cosim_top $(abspath $(RTL)) >vlnggen.log 2>&1
	test -s $@

# ----------------------------------------------------------------- loop model
MODEL       := $(sort $(wildcard model/*.sv))
MODEL_IMAGE := $(BUILD)/model/logic_bench_tb.vvp

model: $(MODEL_IMAGE)

$(MODEL_IMAGE): tests/model/logic_bench_tb.sv $(MODEL) $(sort $(wildcard rtl/*.sv))
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

logic_bench: all
	$(PYTHON) scripts/logic_bench.py cases reset

# ----------------------------------------------------------------- tests and sign-off
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/vertile.toml

# ----------------------------------------------------------------- single benches
# Calibration and the transistor loop at one corner, as sign-off runs them.
CORNER  ?= tt
SAMPLES ?= 0

dco_cal loop: all
	signoff sim signoff/vertile.toml $@ --corner $(CORNER) --samples $(SAMPLES)

clean:
	rm -rf $(BUILD)
