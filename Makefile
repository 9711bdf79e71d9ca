# ALBIS make targets

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := albis_bias_ref albis_bias_out albis_fda albis_fda_rnet albis_ni albis_ni_rnet
DRAWN := $(CELLS)
GDS := $(DRAWN:%=build/layout/%.gds)
OWN := $(DRAWN:%=build/extracted/%.kit.spice)
LAYOUT_SOURCES_albis_fda := layout/albis_fda.tcl $(wildcard layout/fda_*.tcl)
LAYOUT_SOURCES_albis_ni := layout/albis_ni.tcl $(wildcard layout/ni_*.tcl)
LAYOUT_SOURCES_albis_fda_rnet := layout/albis_fda_rnet.tcl
LAYOUT_SOURCES_albis_ni_rnet := layout/albis_ni_rnet.tcl
LAYOUT_SOURCES_albis_bias_ref := layout/albis_bias_ref.tcl
LAYOUT_SOURCES_albis_bias_out := layout/albis_bias_out.tcl
MOS_VARS := fda_own ni_own bias_ref_own bias_out_own
MODEL := build/model/albis.osdi
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/albis.toml
BLOCKS := benches/blocks.toml
RUNS := build/signoff/albis.sim.pulse/spec
CROSSINGS := ss_cold_bcs ff_cold ff_cold_wcs ff_hot_low sf_cold sf_hot fs_cold fs_hot
CROSSING_BENCHES := block_bias block_fda block_ni pulse ac loop_fda loop_ni startup
AMP ?= 0.35
CORNER ?= tt

.PHONY: venv netlist symbols gmid blocks layout extracted margins model model-modes linearity extract typ pulse curves datasheet hold corners modes mismatch quad-mismatch crosstalk overload crossings ranges test clean

venv: $(VENV)/bin/python

$(VENV)/bin/python: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

netlist: $(NETLISTS)

# Give xschem a HOME with a .xschem folder, since it can exit without a netlist
# otherwise. Each leaf is written as a plain .subckt, so that a testbench can
# include a cell that its configuration does not list.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -n -s -q -x -o $(CURDIR)/build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1; \
	  status=$$?; grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "netlist: no subcircuit in $@"; rm -f $@; exit 1; }; \
	  [ $$status -eq 0 ] || { cat build/netlist/$*.log; echo "netlist: xschem exited with $$status on $*"; rm -f $@; exit 1; }

# Regenerate the symbols from the schematics' pins (xschem make_symbol)
symbols:
	@mkdir -p build/home/.xschem
	for cell in $(CELLS); do \
	  (cd xschem && HOME=$(CURDIR)/build/home xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -n -q -x --command 'xschem make_symbol; exit' $$cell.sch) || exit 1; \
	done
	rm -rf xschem/simulations

gmid: venv netlist layout extracted
	signoff sim $(BLOCKS) gmid --corner tt

# The block testbenches at one corner
blocks: venv netlist layout extracted
	for bench in block_bias block_fda block_ni; do \
	  signoff sim $(BLOCKS) $$bench --corner $(CORNER) || exit 1; \
	done

# The behavioural model, compiled, then fitted to the transistors at one corner
$(MODEL): model/albis.va
	@mkdir -p build/model
	openvaf $< -o $@

model: venv netlist layout extracted $(MODEL)
	signoff sim $(CONFIG) model --corner $(CORNER)

# The model against the transistors in each mode of albis/modes.py, by its
# index, at tt and ss_cold. Every run fits the model in the positive mode first.
model-modes: venv netlist layout extracted $(MODEL)
	start=$$(date +%s); \
	signoff sim $(CONFIG) model --corner tt,ss_cold --at mode=0,1,2,3 -j 4 || exit 1; \
	$(PYTHON) -m albis.model_modes build/signoff/albis.sim.model/spec/model runs/model_modes.md \
	  --corners tt ss_cold --since $$start

# The model's linearity sweep and pile-up at tt and ss_cold, beside the
# transistors' INL. A missed INL row exits 1, so read the figures; any other
# failure of signoff stops. Missing files are recorded by albis.linearity.
linearity: venv netlist layout extracted $(MODEL)
	start=$$(date +%s); \
	for corner in tt ss_cold; do \
	  signoff sim $(CONFIG) model --corner $$corner || exit 1; \
	  signoff sim $(CONFIG) inl --corner $$corner; [ $$? -le 1 ] || exit 1; \
	  rm -rf build/linearity/$$corner; mkdir -p build/linearity/$$corner; \
	  cp build/signoff/albis.sim.model/spec/model/$$corner/model_parameters.txt build/linearity/$$corner/; \
	  cp build/signoff/albis.sim.model/spec/model/$$corner/command.log build/linearity/$$corner/model.log; \
	  cp build/signoff/albis.sim.inl/spec/inl/$$corner/inl.raw build/linearity/$$corner/; \
	  cp build/signoff/albis.sim.inl/spec/inl/$$corner/post.log build/linearity/$$corner/inl.log; \
	done; \
	$(PYTHON) -m albis.linearity build/linearity --corners tt ss_cold --since $$start

# The pulse rows expect 0.35 V, so other amplitudes exit 1 on a missed limit: read the figures.
# Any other exit status is a failure.
pulse: venv netlist layout extracted
	signoff sim $(CONFIG) pulse --corner $(CORNER) --at amp=$(AMP); status=$$?; [ $$status -le 1 ]

# The drawn cells, each by its Magic script in build/layout
layout: $(GDS) $(DRAWN:%=doc/%_layout.png)

.SECONDEXPANSION:
# Each cell is drawn in a folder of its own, so that cells can be drawn side by side.
build/layout/%.gds: $$(LAYOUT_SOURCES_$$*) layout/common.tcl layout/rppd_extblock.py | venv
	@mkdir -p build/layout/$*
	rm -f $@ build/layout/$*/$*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl \
	  < /dev/null > $*.magic.log 2>&1; status=$$?; \
	  [ $$status -eq 0 ] && [ -s $*.gds ] || { tail -n 20 $*.magic.log; echo "layout: magic exited with $$status on $*"; rm -f $*.gds; exit 1; }
	mv build/layout/$*/$*.gds $@
	$(PYTHON) layout/rppd_extblock.py $@

doc/%_layout.png: build/layout/%.gds
	$(PYTHON) layout/png.py $< $@ 640

# The project's extraction of a drawn cell: signoff's netlist (LVS matched) with
# the kit's gate capacitance, since signoff's sets pre_layout=0 and Magic returns
# no gate-to-contact coupling. Each device's fingers are merged into one instance
# with ng, as the schematic has it. The configurations name the file as the
# cell's extracted netlist, so its variable (fda_own for albis_fda) is emptied
# while signoff extracts with the cell's own configuration.
build/extracted/%.kit.spice: build/layout/%.gds build/netlist/%.spice layout/own_extraction.py | venv
	signoff extract signoff/$*.toml $* -D $(patsubst albis_%,%_own,$*)=
	$(PYTHON) layout/own_extraction.py build/extracted/$*.spice $@

extracted: $(OWN)

# DRC, LVS and wiring of every drawn cell on the project's extractions, recorded
extract: $(OWN)
	status=0; for cell in $(DRAWN); do \
	  signoff run signoff/$$cell.toml --only drc,lvs,pex || status=1; \
	done; [ $$status -eq 0 ] || exit 1
	$(PYTHON) -m albis.records layout build/signoff runs/layout.md --cells $(DRAWN)

# Phase margins on the schematics, on signoff's extraction of the leaves with MOS
# (pre_layout=0 on every finger) and on the project's. The networks stay on the
# project's extraction in the second, since signoff's holds their floating nets
# at 1e15 Ohm, at which ngspice does not finish at ss_cold.
margins: venv netlist layout extracted
	signoff sim $(CONFIG) loop_fda loop_ni --schematic --out build/margins/schematic
	signoff sim $(CONFIG) loop_fda loop_ni $(MOS_VARS:%=-D %=) --out build/margins/signoff
	signoff sim $(CONFIG) loop_fda loop_ni --out build/margins/own
	$(PYTHON) -m albis.records margins build/margins runs/margins.md

typ: venv netlist layout extracted
	signoff sim $(CONFIG) pulse --corner tt
	$(PYTHON) -m albis.plot $(RUNS)/pulse/tt/pulse.raw doc/typ_pulse.png \
	  --title "ALBIS, 0.35 V pulse, tt, every leaf extracted (make typ)"

# The datasheet's curves at tt. Pulses other than 0.35 V miss the function rows
# and exit 1, and so may the noise bench on its stretch row: read the figures.
curves: venv netlist layout extracted
	signoff sim $(CONFIG) pulse --corner tt --at amp=0.175,0.35,0.7; [ $$? -le 1 ]
	signoff sim $(CONFIG) ac --corner tt; [ $$? -le 1 ]
	signoff sim $(CONFIG) noise --corner tt; [ $$? -le 1 ]
	$(PYTHON) -m albis.curves --pulse build/signoff/albis.sim.pulse/spec/pulse \
	  --ac build/signoff/albis.sim.ac/spec/ac/tt --noise build/signoff/albis.sim.noise/spec/noise/tt \
	  --record runs/curves.md

# doc/datasheet.md and the README's results table, from the last sign-off run
# (make corners) and the records in runs/
datasheet: venv
	$(PYTHON) -m albis.datasheet

# Every row at every corner, recorded with the run's time and verdict
corners: venv netlist layout extracted $(MODEL)
	@mkdir -p build/corners
	start=$$(date +%s); signoff run $(CONFIG) | tee build/corners/run.log; status=$${PIPESTATUS[0]}; \
	  seconds=$$(( $$(date +%s) - start )); verdict=$$(tail -n 1 build/corners/run.log); \
	  $(PYTHON) -m albis.records corners build/signoff/albis/spec/table.md runs/corners.md \
	    --verdict "$$verdict" --seconds $$seconds || exit 1; \
	  [ $$status -eq 0 ]

# Each mode's transfer at tt, then at every corner its pin currents with pulses
# to both ends of its range, and the settling after the pins change the mode,
# moved together and one 10 us ahead of the other. Pulses other than 0.35 V miss
# the function rows and exit 1; any other failure stops.
MODE_CHANGES := positive:negative negative:positive positive:bipolar bipolar:positive positive:wide wide:positive
MODE_CORNERS := tt ss_cold ss_hot ff_hot
modes: venv netlist layout extracted
	rm -rf build/modes; mkdir -p build/modes
	signoff sim $(CONFIG) inl --corner tt > build/modes/inl.log 2>&1 || { tail -n 20 build/modes/inl.log; exit 1; }
	cp -r build/signoff/albis.sim.inl/spec/inl build/modes/inl
	$(MAKE) $(MODE_CORNERS:%=build/modes/%.done)
	$(PYTHON) -m albis.modes_record build/modes runs/modes.md --plot doc/modes_transfer.png

build/modes/%.done:
	for mode in positive $(MODES); do \
	  for end in $$($(PYTHON) -m albis.modes $$mode --ends); do \
	    signoff sim $(CONFIG) pulse --corner $* $$($(PYTHON) -m albis.modes $$mode --pins) --at amp=$${end#*:} \
	      --out build/modes/pins/$${mode}_$${end%%:*}/$* >> build/modes/$*.log 2>&1; \
	    [ $$? -le 1 ] || { tail -n 20 build/modes/$*.log; exit 1; }; \
	  done; \
	done
	for change in $(MODE_CHANGES); do \
	  from=$${change%%:*}; to=$${change#*:}; folder=build/modes/change/$${from}_to_$$to/$*; \
	  signoff sim $(BLOCKS) modechange --corner $* $$($(PYTHON) -m albis.modes $$from --change $$to) \
	    --at tp=2u --at tn=2u,12u --out $$folder/together_or_vblp_first >> build/modes/$*.log 2>&1 || exit 1; \
	  signoff sim $(BLOCKS) modechange --corner $* $$($(PYTHON) -m albis.modes $$from --change $$to) \
	    --at tp=12u --at tn=2u --out $$folder/vbln_first >> build/modes/$*.log 2>&1 || exit 1; \
	done
	touch $@

# Baselines over 200 mismatch samples at tt and ss_cold in the positive mode, and
# over 30 in each other mode. The rows expect 30 samples in the positive mode, so a
# missed row exits 1 and is recorded; any other failure stops.
MODES := negative bipolar wide
mismatch: venv netlist layout extracted
	rm -rf build/mismatch; mkdir -p build/mismatch
	for corner in tt ss_cold; do \
	  signoff sim $(CONFIG) baseline --corner $$corner --samples 200 $(if $(JOBS),-j $(JOBS)) \
	    --out build/mismatch/positive/$$corner | tee build/mismatch/positive_$$corner.log; \
	  [ $${PIPESTATUS[0]} -le 1 ] || exit 1; \
	  for mode in $(MODES); do \
	    signoff sim $(CONFIG) baseline --corner $$corner --samples 30 $$($(PYTHON) -m albis.modes $$mode --pins) \
	      $(if $(JOBS),-j $(JOBS)) --out build/mismatch/$$mode/$$corner | tee build/mismatch/$${mode}_$$corner.log; \
	    [ $${PIPESTATUS[0]} -le 1 ] || exit 1; \
	  done; \
	done
	$(PYTHON) -m albis.records mismatch build/mismatch runs/mismatch.md --plot doc/mismatch.png

# The four-channel baseline over 30 mismatch samples at tt and ss_cold, each
# corner in its own output folder. The rows expect no mismatch, so a missed row
# exits 1 and is recorded; any other failure stops. JOBS=N limits the runs side by side.
quad-mismatch: venv netlist layout extracted
	@mkdir -p build/quad_mismatch
	for corner in tt ss_cold; do \
	  signoff sim $(CONFIG) quad_baseline --corner $$corner --samples 30 $(if $(JOBS),-j $(JOBS)) \
	    --out build/quad_mismatch/$$corner | tee build/quad_mismatch/$$corner.log; \
	  status=$${PIPESTATUS[0]}; echo $$status > build/quad_mismatch/$$corner.exit; \
	  [ $$status -le 1 ] || exit 1; \
	done
	$(PYTHON) -m albis.records quad mismatch build/quad_mismatch runs/quad_mismatch.md

# Crosstalk against the baseline pins' decoupling at tt. Without decoupling the
# crosstalk rows are missed and signoff exits 1, so read the figures.
CROSSTALK := signoff sim $(CONFIG) quad_pulse --corner tt --at cdec=0,100n,1u --out build/crosstalk
crosstalk: venv netlist layout extracted
	$(CROSSTALK) $(if $(JOBS),-j $(JOBS)); status=$$?; [ $$status -le 1 ]
	$(PYTHON) -m albis.records quad crosstalk build/crosstalk/spec/quad_pulse runs/crosstalk.md --command "$(CROSSTALK)"

# The quiet channel's baseline while channels 1 to 3 are overloaded for 3 us,
# against the baseline pins' decoupling, at four corners, each corner in its own
# output folder. No row reads the bench, so signoff should exit 0; 1 (a missed
# row elsewhere) is recorded and any other status stops. JOBS=N limits the runs side by side.
OVERLOAD_CORNERS := tt ss_cold ss_hot ff_hot
OVERLOAD_CDEC := 1u,10u
OVERLOAD := signoff sim $(BLOCKS) quad_overload --corner C --at cdec=$(OVERLOAD_CDEC) --out build/overload/C
overload: venv netlist layout extracted
	@mkdir -p build/overload
	start=$$(date +%s); \
	for corner in $(OVERLOAD_CORNERS); do \
	  signoff sim $(BLOCKS) quad_overload --corner $$corner --at cdec=$(OVERLOAD_CDEC) \
	    --out build/overload/$$corner $(if $(JOBS),-j $(JOBS)) | tee build/overload/$$corner.log; \
	  status=$${PIPESTATUS[0]}; echo $$status > build/overload/$$corner.exit; \
	  [ $$status -le 1 ] || exit 1; \
	done; \
	$(PYTHON) -m albis.overload build/overload runs/overload.md --command "$(OVERLOAD)" \
	  --corners $(OVERLOAD_CORNERS) --seconds $$(( $$(date +%s) - start ))

# Recovery after the outputs were held at VDD for 0.5 and 5 us, 30 samples
hold: venv netlist layout extracted
	@mkdir -p build/hold
	for corner in ss_cold ff_hot; do \
	  signoff sim $(BLOCKS) hold --corner $$corner --samples 30 --at thold=0.5u,5u \
	    | tee build/hold/$$corner.log; [ $${PIPESTATUS[0]} -eq 0 ] || exit 1; \
	  rm -rf build/hold/$$corner; cp -r build/signoff/albis_blocks.sim.hold/spec/hold build/hold/$$corner; \
	done
	$(PYTHON) -m albis.records hold build/hold runs/hold.md

# The ranges testbench in each mode at the four corners, on the schematics for
# the device margins and on the extraction for the node levels and slopes. Each
# run set has its own output folder, since signoff empties it first. Exit
# status 1 (a missed row) goes on, because albis.ranges raises on any figure
# that a run did not print. Any other status stops. JOBS=N limits the runs side
# by side.
RANGES := build/ranges
RANGES_CORNERS := tt,ss_cold,ss_hot,ff_hot
ranges: venv netlist layout extracted
	start=$$(date +%s); \
	rm -rf $(RANGES); mkdir -p $(RANGES); \
	$(PYTHON) -m albis.ranges modes > $(RANGES)/modes.txt || exit 1; \
	while read mode vblp vbln amp; do \
	  for netlist in schematic extracted; do \
	    if [ $$netlist = schematic ]; then choice=--schematic; else choice="--at devices=0"; fi; \
	    command="signoff sim $(BLOCKS) ranges --corner $(RANGES_CORNERS) --at vblp=$$vblp --at vbln=$$vbln --at amp=$$amp $$choice $(if $(JOBS),-j $(JOBS)) --out $(RANGES)/$$mode/$$netlist"; \
	    echo "$$command" | tee -a $(RANGES)/commands.txt; \
	    $$command < /dev/null > $(RANGES)/$$mode.$$netlist.log 2>&1; status=$$?; \
	    tail -n 2 $(RANGES)/$$mode.$$netlist.log | cut -c 1-200; \
	    [ $$status -le 1 ] || { echo "ranges: signoff exited with $$status on $$mode, $$netlist"; exit 1; }; \
	  done; \
	done < $(RANGES)/modes.txt; \
	$(PYTHON) -m albis.ranges record $(RANGES) runs/ranges.md --seconds $$(( $$(date +%s) - start ))

# Each block's shortest testbench and the converter's at the crossings, one
# folder a bench so that make -j runs the benches side by side. A missed row
# exits 1 and is recorded; any other failure stops the target.
crossings: venv netlist layout extracted
	$(MAKE) $(CROSSING_BENCHES:%=build/crossings/%.log)
	$(PYTHON) -m albis.records crossings build/crossings runs/crossings.md

build/crossings/%.log: FORCE
	@mkdir -p build/crossings
	rm -f $@
	for corner in $(CROSSINGS); do \
	  echo "== $$corner" >> $@; \
	  signoff sim $(BLOCKS) $* --corner $$corner >> $@ 2>&1; status=$$?; \
	  echo "== exit $$status" >> $@; \
	  [ $$status -le 1 ] || exit 1; \
	done

FORCE:

# Every configuration runs even when another fails, and any failure fails the
# target. The analog configurations run side by side with the converter's.
ANALOG := $(DRAWN)
test: venv netlist layout extracted $(MODEL)
	$(PYTHON) -m pytest -v tests
	@mkdir -p build/test
	for config in $(ANALOG); do \
	  (signoff run signoff/$$config.toml > build/test/$$config.log 2>&1; echo $$? > build/test/$$config.exit) & \
	done; \
	signoff run $(CONFIG); status=$$?; wait; \
	for config in $(ANALOG); do \
	  cat build/test/$$config.log; \
	  [ "$$(cat build/test/$$config.exit 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
