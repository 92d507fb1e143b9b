# Every run works in its own folder under build/.

PYTHON ?= .venv/bin/python
TOOL := .venv/bin/leopard-ladder
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
RECORD := sizing/twa.record.toml

export PDK := ihp-sg13g2

# TERMINATIONS AND DC BLOCKS
# Magic writes no EXTBlock for rppd, so layout/extblock.py adds it to the
# cells that hold one.
TERMINATIONS := gate_termination drain_termination
PASSIVES := $(TERMINATIONS) dc_block_in dc_block_out
EXTBLOCK_CELLS := $(TERMINATIONS)
PASSIVE_VIEWS := $(PASSIVES:%=build/views/%.sch)
PASSIVE_NETLISTS := $(PASSIVES:%=build/netlist/%.spice)

CELLS := gain_cell line_spiral feed_spiral replica_bias
CELLS += $(PASSIVES)
SPIRALS := line_spiral feed_spiral

# Cells that the kit's LVS deck reads as one of its own devices, and that
# device's name, which KLayout writes on the TEXT layer.
DEVICE_line_spiral := inductor2
DEVICE_feed_spiral := inductor2
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv views netlists layout test pytest coils layouts signoff bench cells clean
.DELETE_ON_ERROR:

all: views netlists layout
	@echo "make: built the views in build/views, the netlists in build/netlist and the layouts in build/gds"
	@echo "make: the command line is .venv/bin/leopard-ladder; make test runs the tests and signoff"

# PYTHON ENVIRONMENT
# The stamp is the project's own file. Touching .venv/bin/python would follow
# its link and set the time of the interpreter that every clone shares.
ENV := .venv/installed

venv: $(ENV)

$(ENV): requirements.txt pyproject.toml
	@echo "make: installing the pinned packages and leopard-ladder into .venv (about 30 s)"
	python3.11 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	.venv/bin/pip install -q --disable-pip-version-check --no-deps --no-build-isolation -e .
	touch $@

# VIEWS FROM THE SIZING RECORD
VIEWS := build/views/gain_cell.sch build/views/replica_bias.sch build/views/line_spiral.spice build/views/feed_spiral.spice \
    $(PASSIVE_VIEWS)
RECORD_VIEWS := $(VIEWS) build/record/twa_record.tcl build/record/twa_record.param

views: $(RECORD_VIEWS)

$(RECORD_VIEWS) &: $(ENV) $(RECORD) xschem/gain_cell.sch.in xschem/replica_bias.sch.in xschem/line_spiral.spice.in \
    xschem/feed_spiral.spice.in $(PASSIVES:%=xschem/%.sch.in) $(wildcard leopard_ladder/*.py)
	mkdir -p build/views build/record
	$(TOOL) views $(RECORD) \
	    --schematic xschem/gain_cell.sch.in=build/views/gain_cell.sch \
	    --schematic xschem/replica_bias.sch.in=build/views/replica_bias.sch \
	    --schematic xschem/line_spiral.spice.in=build/views/line_spiral.spice \
	    --schematic xschem/feed_spiral.spice.in=build/views/feed_spiral.spice \
	    $(foreach cell,$(PASSIVES),--schematic xschem/$(cell).sch.in=build/views/$(cell).sch) \
	    --tcl build/record/twa_record.tcl

# NETLISTS
# xschem needs a writable .xschem folder under HOME, so it gets one of its own.
netlists: build/netlist/gain_cell.spice build/netlist/replica_bias.spice $(SPIRALS:%=build/netlist/%.spice) $(PASSIVE_NETLISTS)

build/netlist/%.spice: build/views/%.sch
	mkdir -p build/netlist build/home/.xschem
	cd build/views && HOME=$(CURDIR)/build/home xschem -q -x -n -s --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $*.sch >xschem.$*.out 2>&1
	grep -q '^\.subckt $* ' $@

$(SPIRALS:%=build/netlist/%.spice): build/netlist/%.spice: build/views/%.spice
	mkdir -p build/netlist
	cp $< $@

# LAYOUT
layout: $(GDS) $(SPIRALS:%=build/own_extract/%.spice)

build/gds/%.gds: layout/%.tcl build/record/twa_record.tcl $(wildcard layout/*.tcl layout/*.py)
	rm -rf build/layout/$*
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && LL_RECORD=../../record/twa_record.tcl \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/$*.tcl >magic.out 2>&1 \
	    || { tail -20 magic.out; exit 1; }
	$(if $(DEVICE_$*),cd build/layout/$* && klayout -zz -r ../../../layout/ind_marks.py \
	    -rd gds=$*.gds -rd device=$(DEVICE_$*) >klayout.out 2>&1 || { cat klayout.out; exit 1; })
	$(if $(filter $*,$(EXTBLOCK_CELLS)),cd build/layout/$* && klayout -zz -r ../../../layout/extblock.py \
	    -rd gds=$*.gds >extblock.out 2>&1 || { cat extblock.out; exit 1; })
	cp build/layout/$*/$*.gds $@

# A spiral's own extracted netlist: the coil as one device from a pin-only
# view, called with cshield=0 so that its model leaves out its capacitance
# to the shield, and Magic's total from the drawn view written as
# capacitors at the ladder's nodes, in the model's proportions.
build/own_extract/%_spiral.spice: build/gds/%_spiral.gds layout/%_spiral_extract.tcl layout/%_spiral_cap.tcl \
    models/spiral.lib
	rm -rf build/layout/$*_spiral_extract build/layout/$*_spiral_cap
	mkdir -p build/layout/$*_spiral_extract build/layout/$*_spiral_cap build/own_extract
	cd build/layout/$*_spiral_extract && LL_RECORD=../../record/twa_record.tcl \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/$*_spiral_extract.tcl >magic.out 2>&1 \
	    || { tail -20 magic.out; exit 1; }
	cd build/layout/$*_spiral_cap && LL_MODEL=../../../models/spiral.lib \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/$*_spiral_cap.tcl >magic.out 2>&1 \
	    || { tail -20 magic.out; exit 1; }
	cp build/layout/$*_spiral_cap/$*_spiral.spice $@

# The gain cell as signoff extracts it, which the cell comparison test holds
# the schematic against
build/extracted/gain_cell.spice: build/gds/gain_cell.gds build/netlist/gain_cell.spice signoff/twa.toml
	signoff extract signoff/twa.toml gain_cell

# The replica bias as signoff extracts it, which the extracted set runs the
# extracted cell on
build/extracted/replica_bias.spice: build/gds/replica_bias.gds build/netlist/replica_bias.spice signoff/twa.toml
	signoff extract signoff/twa.toml replica_bias

# TESTS AND SIGN-OFF
test: pytest coils layouts signoff

# The kit's LVS deck merges TopMetal2 and TopMetal1 and counts only TopMetal2
# pieces, so it can't see a missing via, a bridge or merged jumpers. This
# check traces the drawn coil and compares it with the sizing record.
coils: $(ENV) $(SPIRALS:%=build/gds/%.gds)
	$(TOOL) coils build/gds/line_spiral.gds --record $(RECORD) --cell line_spiral --spiral line
	$(TOOL) coils build/gds/feed_spiral.gds --record $(RECORD) --cell feed_spiral --spiral feed

# The kit's LVS deck reads the spiral as a device whose shield is grounded,
# and a guard ring with its metal strap cut still reaches VSS through the
# substrate. This check traces the shield and the ring to the VSS label in
# metal. It measures the shield's strips against the sizing record, holds
# the ring's diffusion and Metal1 band to one contact row and one Via1 row,
# and requires every device of the record's cell inside the ring at its size.
# The terminations get the same ring check, and the DC blocks have their
# plates measured against the record.
layouts: $(ENV) $(GDS)
	$(TOOL) layouts $(GDS) --record $(RECORD)

pytest: $(ENV) netlists layout build/extracted/gain_cell.spice build/extracted/replica_bias.spice
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/twa.toml

# SPEED OF THE SIZING TOOL
# Not part of test, and not run in CI.
bench: $(ENV)
	$(PYTHON) tools/bench_line.py
	$(PYTHON) tools/bench_network.py

# SMALL-SIGNAL VALUES OF THE GAIN CELL
# Not part of test. The schematic set goes to tests/cases/cell and the set of
# the extracted netlists, at three densities per finger, to
# tests/cases/cell_extracted. Both are checked in, and the cell tests hold a
# fresh run to each.
cells: $(ENV) build/netlist/gain_cell.spice build/netlist/replica_bias.spice build/extracted/gain_cell.spice \
    build/extracted/replica_bias.spice
	$(TOOL) cell --extract --record $(RECORD) --pdk-root $(PDK_ROOT)
	$(TOOL) cell --extract --netlist extracted --extracted-netlist build/extracted/gain_cell.spice \
	    --extracted-replica-netlist build/extracted/replica_bias.spice --record $(RECORD) --pdk-root $(PDK_ROOT)

clean:
	rm -rf build
