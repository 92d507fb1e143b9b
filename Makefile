# Every run works in its own folder under build/.

PYTHON ?= .venv/bin/python
PDK_ROOT ?= /opt/pdk
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
RECORD := sizing/twa.record.toml

export PDK := ihp-sg13g2

CELLS := gain_cell line_spiral
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views netlists layout test pytest signoff clean
.DELETE_ON_ERROR:

all: views netlists layout

# PYTHON ENVIRONMENT
$(PYTHON): requirements.txt
	python3.11 -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# VIEWS FROM THE SIZING RECORD
views: build/views/gain_cell.sch build/record/twa_record.tcl build/record/twa_record.param

build/views/gain_cell.sch build/record/twa_record.tcl build/record/twa_record.param &: $(PYTHON) $(RECORD) xschem/gain_cell.sch.in leopard_ladder/record.py leopard_ladder/views.py
	mkdir -p build/views build/record
	$(PYTHON) -m leopard_ladder.cli views $(RECORD) --template xschem/gain_cell.sch.in \
	    --schematic build/views/gain_cell.sch --tcl build/record/twa_record.tcl

# xschem needs a writable .xschem folder under HOME, so it gets one of its own.
netlists: build/netlist/gain_cell.spice

build/netlist/gain_cell.spice: build/views/gain_cell.sch
	mkdir -p build/netlist build/home/.xschem
	cd build/views && HOME=$(CURDIR)/build/home xschem -q -x -n -s --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist gain_cell.sch >xschem.out 2>&1
	grep -q '^\.subckt gain_cell ' $@

# LAYOUT
layout: $(GDS)

build/gds/%.gds: layout/%.tcl build/record/twa_record.tcl $(wildcard layout/*.tcl)
	rm -rf build/layout/$*
	mkdir -p build/layout/$* build/gds
	cd build/layout/$* && LL_RECORD=../../record/twa_record.tcl \
	    magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../../layout/$*.tcl >magic.out 2>&1 \
	    || { tail -20 magic.out; exit 1; }
	cp build/layout/$*/$*.gds $@

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: $(PYTHON) netlists
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/twa.toml

clean:
	rm -rf build
