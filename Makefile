# enkfivetsram: every view from source
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

LEAVES := bitcell5t colio sense rowsrc srcref predec wldrv delaylines rgnddecap
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem/home

.PHONY: all netlists ctrl stimulus macro test clean r4

all: netlists ctrl

# Python for the measurement code, the bench scripts and the tests
$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q numpy pytest

# leaf cells
netlists: $(NETLISTS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch xschem/xschemrc | $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	grep -q '^\.subckt $* ' $@

# controller
ctrl: build/ctrl/sram_ctrl.spice

build/ctrl/sram_ctrl.v: rtl/sram_ctrl.sv rtl/synth.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

build/ctrl/sram_ctrl.spice: build/ctrl/sram_ctrl.v enkfive/gatenet.py | $(PYTHON)
	$(PYTHON) -m enkfive.gatenet --top sram_ctrl --cells $(STDCELL_SPICE) -o $@ $<

# the macro at tt, write and read back with its controller
macro: all | $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/enkfivetsram.toml rw --corner tt

# bench stimulus, committed with its generator
stimulus: | $(PYTHON)
	$(PYTHON) -m enkfive.stimulus --out benches/stim

test: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

# cell standby leakage against channel length at ff_hot
r4: | $(PYTHON)
	$(PYTHON) -m enkfive.leaksweep

clean:
	rm -rf build/xschem build/ctrl build/signoff
