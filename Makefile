SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/dsm_*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
# a *.limits.toml is the locked rows that a configuration includes, not a run of its own
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build layout sim check unit test crossings tone decimator decimator-bench decimator-reset decimator-flow clean

all: build

build: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/xschem
	cd build/xschem && xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	test -s build/xschem/$*.spice
	cp build/xschem/$*.spice $@

# LAYOUT
# Magic waits at its prompt after a Tcl error, so it reads /dev/null, and the old output goes first.
layout:
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dsm_ota.tcl </dev/null >build/layout.log 2>&1
	test -s build/layout/dsm_ota.gds
	mkdir -p build/layout/extract
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null >build/layout-extract.log 2>&1
	test -s build/layout/dsm_ota.spice

# MAIN JOB
sim: build layout
	signoff sim signoff/dsm.toml modulator --corner tt

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, which is printed when all end.
check: build
	@echo "== signoff/pending"; cat signoff/pending
	@for config in $(CONFIGS); do \
	  log=build/check-$$(basename $$config .toml); rm -f $$log.log $$log.rc; \
	  ( signoff run $$config >$$log.log 2>&1; echo $$? >$$log.rc ) & \
	done; wait; status=0; \
	for config in $(CONFIGS); do \
	  log=build/check-$$(basename $$config .toml); echo "== signoff run $$config"; cat $$log.log; \
	  test "$$(cat $$log.rc 2>/dev/null)" = 0 || { echo "signoff run $$config did not pass"; status=1; }; \
	done; exit $$status

test: build layout unit check

# CROSSINGS
# Outside CI: about 40 minutes on three ngspice processes.
crossings: build layout
	$(PYTHON) tools/crossings.py run
	$(PYTHON) tools/crossings.py doc

# TONE
# Outside CI: the transistor modulator with a sine at tt, 1 to 2 hours on one core, beside the
# model bench at tt; writes doc/tone.md.
tone: build layout
	$(PYTHON) tools/tone.py run
	$(PYTHON) tools/tone.py doc

# DECIMATOR
# signoff runs the same targets with LOGIC_DIR in its own run folder.
LOGIC_DIR ?= build/logic
DECIMATOR_RTL := rtl/dsm_decimator.sv
DECIMATOR_MODEL ?= model/dsm_model.sv

decimator: decimator-bench decimator-reset decimator-flow

decimator-bench:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/bench.vvp $(DECIMATOR_RTL) $(DECIMATOR_MODEL) tb/dsm_decimator_tb.sv
	vvp -n $(LOGIC_DIR)/bench.vvp

decimator-reset:
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -o $(LOGIC_DIR)/reset.vvp $(DECIMATOR_RTL) tb/dsm_decimator_reset_tb.sv
	vvp -n $(LOGIC_DIR)/reset.vvp

# About 3 minutes on one core.
decimator-flow:
	$(PYTHON) -m dsm.flow

clean:
	rm -rf build
