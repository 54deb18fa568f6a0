# ------------------------------------------------------------------
# Makefile : build, test and sign-off of kantri and the echo comparator
# ------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
PYTHON   ?= python3
CORES    := $(shell nproc)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

CELLS    := ec_preamp ec_bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS  := $(CELLS:%=build/layout/%.gds)
VIEWS    := $(CELLS:%=views/%.lef)

export PDK_ROOT PDK

.PHONY: all setup tables pelgrom plot netlist layout check-layout views test signoff check clean

all: netlist layout

# ==================================================================
# Set-up
# ==================================================================

setup:
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) -m pip install -q -e '.[test]'

# ==================================================================
# Tables
# ==================================================================
# Only the five corners of the specification are built here; the full
# set (tt, ss and ff at -40, 27, 85 and 125 C) is 'kantri tables --full'.
# The committed plots are refreshed on request.

TABLES := build/tables/built

tables: $(TABLES)

$(TABLES): kantri/tables.py kantri/spice.py signoff/echo_comparator.limits.toml | setup
	@rm -f $@
	$(PYTHON) -m kantri tables
	@touch $@

plot: tables
	$(PYTHON) -m kantri plot --out doc/tables

# ==================================================================
# Mismatch coefficients
# ==================================================================

PELGROM := build/pelgrom/coefficients.json

pelgrom: $(PELGROM)

$(PELGROM): kantri/pelgrom.py kantri/spice.py | setup
	$(PYTHON) -m kantri pelgrom

# ==================================================================
# Netlists
# ==================================================================

netlist: $(NETLISTS)

build/netlist/%.spice: design/echo_comparator/%.sch design/echo_comparator/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl "set top_is_subckt 1; set undo_type memory" \
	  --rcfile $(XSCHEMRC) -o $(@D) -N $(@F) $<
	@grep -q "^\.subckt $*" $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# ==================================================================
# Layouts
# ==================================================================

layout: $(LAYOUTS)

# Magic exits 0 even when a script stops on an error, so the old GDS is
# removed first and its absence afterwards is the failure.
build/layout/%.gds: layout/%.tcl layout/common.tcl design/echo_comparator/sizes.toml
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  $(CURDIR)/layout/$*.tcl < /dev/null > $*.magic.log 2>&1 \
	  || { tail -20 $*.magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(@D)/$*.magic.log; exit 1; }

# ==================================================================
# Views
# ==================================================================
# The committed LEF views are refreshed only on request, so that the
# rebuilt check can catch a layout that moved away from its view.

views: $(VIEWS)

views/%.lef: build/layout/%.gds
	cp build/layout/$*.lef $@

# ==================================================================
# Tests and sign-off
# ==================================================================

check-layout: layout
	$(PYTHON) -m kantri check-layout --config layout/check_layout.toml \
	  --sizes design/echo_comparator/sizes.toml $(LAYOUTS)

# One pytest worker a core, each test file on one worker, so that a
# file's shared runs are made once
test: setup tables pelgrom netlist layout check-layout
	$(PYTHON) -m pytest -q -n $(CORES) --dist loadfile tests

signoff: setup netlist layout
	signoff run signoff/echo_comparator.toml

check: test signoff

clean:
	rm -rf build
