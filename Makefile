# =============================================================================
# Makefile: netlists, benches and sign-off of hauclamp
# =============================================================================

CELLS   := $(patsubst cells/%.sch,%,$(wildcard cells/*.sch))
LAYOUTS := $(patsubst layout/%.tcl,%,$(filter-out layout/channel.tcl,$(wildcard layout/*.tcl)))
BENCHES := function power noise bandwidth linearity offset comp_step comp_cfast comp_cfast_wide leak \
           a1_loop a2_loop a3_loop a4_loop a5_loop a6_loop model
CONFIG  := signoff/hauclamp.toml
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

SCAN_CORNERS ?= tt,slow,slow_cold,fast
SCAN_CORES   ?= 3
REGION_CPUS  ?= 0,1,2

CROSSINGS        := fast_hot_vdd_high,fast_hot_low,slow_passives_low,fast_passives_high
CROSSING_BENCHES := a1_loop a2_loop a3_loop a4_loop a5_loop a6_loop power function noise bandwidth \
                    linearity comp_step comp_cfast comp_cfast_wide leak pip_load

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlists layout layout_image channel sim signoff lag_scan a3_margins comp_region \
        fullscale_sweep cfast_choice crossings plots datasheet test clean

all: netlists

# -----------------------------------------------------------------------------
# Python packages of the benches and tests
# -----------------------------------------------------------------------------

setup: build/setup.stamp

build/setup.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore \
	    "numpy==2.4.6" "pytest==9.2.0"
	@touch $@

# -----------------------------------------------------------------------------
# Netlists from xschem
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on a broken schematic, so the netlist is checked for its subckt
build/netlist/%.spice: cells/%.sch xschemrc
	@mkdir -p build/netlist
	xschem -n -s -q -x --rcfile xschemrc -o build/netlist --netlist_filename $*.spice $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "no subckt $* in $@"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Leaf layouts from Magic
# -----------------------------------------------------------------------------

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/pex/%.spice)

# Each leaf is drawn in a folder of its own, because the kit's generators name
# their device cells alike. magic exits 0 on most failures, so each script
# exits 1 itself and the GDS is checked for.
build/layout/%.gds: layout/%.tcl layout/channel.tcl
	rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl \
	    </dev/null >$*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { cat build/layout/$*/$*.log; echo "no $@"; exit 1; }
	cp build/layout/$*/$*.gds $@

# The channel simulates each leaf from this flat extraction, with parallel
# fingers folded into one device, which its configuration names as the leaf's
# extracted netlist.
build/pex/%.spice: build/layout/%.gds layout/extract/merged.tcl layout/extract/combine.py
	rm -rf build/pex/$* $@
	@mkdir -p build/pex/$*
	cd build/pex/$* && CELL=$* CELL_FOLDER=$(abspath build/layout/$*) magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../../layout/extract/merged.tcl </dev/null >$*.log 2>&1 || { cat $*.log; exit 1; }
	@test -s build/pex/$*/$*_flat.spice || { cat build/pex/$*/$*.log; echo "no extraction of $*"; exit 1; }
	$(PYTHON) layout/extract/combine.py $* build/pex/$*/$*_flat.spice $@
	@grep -q '^\.subckt $* ' $@ || { echo "no subckt $* in $@"; rm -f $@; exit 1; }

# the datasheet's pictures of the layouts, which are generated and never edited
layout_image: layout
	klayout -zz -r doc/plot_layout.py -rd gds=build/layout/a1.gds -rd png=doc/a1_layout.png
	@test -s doc/a1_layout.png
	klayout -zz -r doc/plot_layout.py -rd folder=build/layout -rd png=doc/leaves_layout.png
	@test -s doc/leaves_layout.png

# -----------------------------------------------------------------------------
# Benches and sign-off
# -----------------------------------------------------------------------------

channel: setup netlists layout
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt --out build/channel/$$bench || exit 1; \
	done

sim: setup netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: setup netlists layout
	signoff run $(CONFIG)

# Every lag code at each corner, outside CI (13 to 20 minutes a corner). The
# table is written whatever the bench's exit status, so that failures stay in it.
lag_scan: setup netlists
	-signoff sim -j $(SCAN_CORES) benches/records.toml lag_scan --corner $(SCAN_CORNERS) --out build/lag_scan
	$(PYTHON) doc/write_lag_scan.py build/lag_scan $(SCAN_CORNERS) doc/lag_scan.rst

# A3's loop at every lag code of every mode, with the compensation on as
# well, at each corner and at fast with high passives, outside CI (about 25
# minutes a corner). The record is written whatever the runs' exit status, so
# that misses stay in it.
A3_CORNERS ?= tt,slow,slow_cold,fast,fast_passives_high
A3_CORES   ?= 5

a3_margins: setup netlists layout
	-signoff sim -j $(A3_CORES) benches/records.toml a3_loop_full --corner $(A3_CORNERS) --out build/a3_margins
	$(PYTHON) doc/write_a3_margins.py build/a3_margins $(A3_CORNERS) doc/a3_margins.rst

# The compensable region from the model at each corner, with three points on
# the transistors, outside CI. The document and its figure (matplotlib) are
# written whatever the bench's exit status, so that failures stay in them.
comp_region: setup netlists layout build/plots.stamp
	@date +%s >build/comp_region.start
	-OMP_NUM_THREADS=1 taskset -c $(REGION_CPUS) signoff sim -j $(SCAN_CORES) benches/records.toml comp_region \
	    --corner $(SCAN_CORNERS) --out build/comp_region
	$(PYTHON) doc/write_comp_region.py build/comp_region $(SCAN_CORNERS) doc/comp_region.rst doc/comp_region.png \
	    $$(( $$(date +%s) - $$(cat build/comp_region.start) ))

# Cinj, the driver's gain and the lag step with C-fast on, compared in the
# model at each corner, outside CI. The record is written whatever the bench's
# exit status, so that failed candidates stay in it.
cfast_choice: setup netlists layout
	-signoff sim -j 4 benches/records.toml cfast_choice --corner $(SCAN_CORNERS) --out build/cfast_choice
	$(PYTHON) doc/write_cfast_choice.py build/cfast_choice $(SCAN_CORNERS) doc/cfast_choice.rst

# Each bench once at the crossings of the specification's ranges, outside CI,
# without mismatch samples. The table marks every missed row.
crossings: setup netlists layout
	rm -rf build/crossings build/crossings.*.log
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $$(echo $(CROSSINGS) | tr , ' '); do \
	        signoff sim benches/records.toml $$bench --corner $$corner --samples 0 \
	            --out build/crossings/$$corner/$$bench >build/crossings.$$corner.$$bench.log 2>&1 & \
	    done; wait; \
	done
	$(PYTHON) doc/write_crossings.py build/crossings $(CROSSINGS)

# Usable full scale at every command, supply and range at each corner, outside
# CI (twelve runs of 18 to 26 minutes, 95 minutes on three cores). The record is
# written whatever the runs' exit status, so that failed points stay in it.
FULLSCALE_CORNERS  ?= tt,slow,slow_cold,fast
FULLSCALE_SUPPLIES ?= 3.0,3.3,3.6
FULLSCALE_CORES    ?= 3

fullscale_sweep: setup netlists layout
	-signoff sim -j $(FULLSCALE_CORES) benches/records.toml fullscale --corner $(FULLSCALE_CORNERS) \
	    --at vdd=$(FULLSCALE_SUPPLIES) --out build/fullscale_sweep
	$(PYTHON) doc/write_fullscale_sweep.py build/fullscale_sweep $(FULLSCALE_CORNERS) \
	    $(FULLSCALE_SUPPLIES) doc/fullscale_sweep.rst

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------

build/plots.stamp: build/setup.stamp
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore "matplotlib==3.11.2"
	@touch $@

# plots from the last sign-off run's records
plots: build/plots.stamp
	$(PYTHON) doc/plot_figures.py

# Tables and plots from a sign-off run of each configuration, which is made
# first when there is none. The datasheet is generated and never edited.
datasheet: setup netlists layout build/plots.stamp
	@test -f build/signoff/hauclamp/report.json || signoff run signoff/hauclamp.toml
	@test -f build/signoff/a1/report.json || signoff run signoff/a1.toml
	$(MAKE) layout_image
	$(PYTHON) doc/plot_figures.py
	$(PYTHON) doc/write_datasheet.py

test: setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
