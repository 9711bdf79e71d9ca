# ALBIS make targets

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := albis_bias albis_fda albis_fda_rnet albis_ni albis_ni_rnet
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/albis.toml
RUNS := build/signoff/albis.sim.pulse/spec
AMP ?= 0.35
CORNER ?= tt

.PHONY: venv netlist symbols gmid typ pulse test clean

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# Give xschem a HOME with a .xschem folder, since it can exit without a netlist otherwise
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -n -s -q -x -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1; \
	  status=$$?; grep -q '^\*\*\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "netlist: no subcircuit in $@"; rm -f $@; exit 1; }; \
	  [ $$status -eq 0 ] || { cat build/netlist/$*.log; echo "netlist: xschem exited with $$status on $*"; rm -f $@; exit 1; }

# Regenerate the symbols from the schematics' pins (xschem make_symbol)
symbols:
	@mkdir -p build/home/.xschem
	for cell in $(CELLS); do \
	  (cd xschem && HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -n -q -x --command 'xschem make_symbol; exit' $$cell.sch) || exit 1; \
	done
	rm -rf xschem/simulations

gmid: venv
	$(PYTHON) -m albis.gmid --out build/gmid --corner tt

# The pulse rows expect 0.35 V, so other amplitudes exit 1 on a missed limit: read the figures.
# Any other exit status is a failure.
pulse: venv netlist
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at amp=$(AMP); status=$$?; [ $$status -le 1 ]

typ: venv netlist
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m albis.plot $(RUNS)/pulse/tt/pulse.raw doc/typ_pulse.png \
	  --title "ALBIS, 0.35 V pulse, tt, schematic (make typ)"

test: venv netlist
	$(PYTHON) -m pytest -v tests
	signoff run $(CONFIG)

clean:
	rm -rf build
