# ALBIS make targets

SHELL := /bin/bash
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := albis_bias albis_fda albis_fda_rnet albis_ni albis_ni_rnet
NETLISTS := $(CELLS:%=build/netlist/%.spice)
AMP ?= 0.35
CORNER ?= tt

.PHONY: netlist symbols gmid typ pulse test clean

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

gmid:
	$(PYTHON) -m albis.gmid --out build/gmid --corner tt

clean:
	rm -rf build
