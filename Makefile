# =============================================================================
# Makefile: netlists, benches and sign-off of hauclamp
# =============================================================================

CELLS   := a1 opamp bias mdac ctrl
CONFIG  := signoff/hauclamp.toml
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists sim signoff test clean

all: netlists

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
# Benches and sign-off
# -----------------------------------------------------------------------------

sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
