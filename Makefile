# enkfivetsram: every view from source
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

LEAVES := bitcell5t colio sense rowsrc srcref predec wphgate wldrv delaylines rgnddecap prectl
NETLISTS := $(LEAVES:%=build/xschem/%.spice)
XSCHEM_HOME := build/xschem/home

.PHONY: all netlists ctrl stimulus decks macro test clean r4 layout crossings gmin entry-mc

all: netlists ctrl layout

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
ctrl: build/ctrl/sram_ctrl.spice build/ctrl/sram_ctrl_gates.spice

build/ctrl/sram_ctrl.v: rtl/sram_ctrl.sv rtl/synth.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c rtl/synth.tcl

build/ctrl/sram_ctrl.spice: build/ctrl/sram_ctrl.v enkfive/gatenet.py | $(PYTHON)
	$(PYTHON) -m enkfive.gatenet --top sram_ctrl --cells $(STDCELL_SPICE) -o $@ $<

# the gates alone, for benches that take the kit cells from their extracted layouts
build/ctrl/sram_ctrl_gates.spice: build/ctrl/sram_ctrl.spice
	sed '/^\.ends sram_ctrl/q' $< >$@

# the macro at tt, write and read back with its controller
macro: all | $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/enkfivetsram.toml rw --corner tt

# column slice layout (column and row 0 source driver), drawn by Magic in batch into build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/layout/column_schematic.spice build/layout/colslice_schematic.spice
	cd build/layout && rm -f *.mag *.gds && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(abspath layout/colslice.tcl) </dev/null >magic.log 2>&1 || (tail -5 magic.log; exit 1)
	! grep -i "error\|must be" build/layout/magic.log
	test -s build/layout/column.mag
	test -s build/layout/colslice.mag

# the column and the slice as drawn: their leaves, without the estimated wire loads
build/layout/column_schematic.spice: spice/column.spice build/xschem/bitcell5t.spice build/xschem/colio.spice build/xschem/sense.spice
	mkdir -p build/layout
	(sed '/cparasitic/d; /^\* wire loads/d' spice/column.spice; cat $(filter build/xschem/%,$^)) >$@

build/layout/colslice_schematic.spice: spice/colslice.spice build/xschem/bitcell5t.spice build/xschem/colio.spice build/xschem/sense.spice build/xschem/rowsrc.spice
	mkdir -p build/layout
	(sed '/cparasitic/d; /^\* wire loads/d' spice/colslice.spice; cat $(filter build/xschem/%,$^)) >$@

# bench stimulus, committed with its generator
stimulus: | $(PYTHON)
	$(PYTHON) -m enkfive.stimulus --out benches/stim

# standby reference and leakage bench, committed with their generator
decks: | $(PYTHON)
	$(PYTHON) -m enkfive.decks --out benches

test: | $(PYTHON)
	$(PYTHON) -m pytest -q tests

# cell standby leakage against channel length at ff_hot
r4: | $(PYTHON)
	$(PYTHON) -m enkfive.leaksweep

clean:
	rm -rf build/xschem build/ctrl build/signoff

# By hand, never in CI: each block's shortest bench at the crossing corners, two runs at a time
crossings: all | $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m enkfive.crossings run crossings

# By hand, never in CI: standby level and entry at gmin 1e-12 and 1e-15, tt and the cold corners
gmin: all | $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m enkfive.crossings run gmin

# By hand, never in CI: standby entry with mismatch, 40 samples at tt (sweeps/entry_mc.toml)
entry-mc: all | $(PYTHON)
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run sweeps/entry_mc.toml
