# ----------------------------------------------------------------------
# Makefile    Netlists, benches and checks of BUNDL
# ----------------------------------------------------------------------

PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := bias vco divider detector filter outbuf
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIG     := signoff/bundl.toml
LOCK_RUN   := build/signoff/bundl.sim.loop/spec/loop/tt
RING_RUN   := build/signoff/bundl.sim.ring/spec/ring/tt

.PHONY: all netlists test lock ring behav clean

all: netlists

# ----------------------------------------------------------------------
# Netlists from the schematics
# ----------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@ holds no subcircuit $*"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------
# Checks run by CI
# ----------------------------------------------------------------------
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------
lock: netlists
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) -m bundl.plots lock $(LOCK_RUN) doc/plots/lock_transient.png

ring: netlists
	signoff sim $(CONFIG) ring --corner tt
	$(PYTHON) -m bundl.plots ring $(RING_RUN) doc/plots/tuning_curves.png

behav:
	cd benches && ngspice -b loop_behav.spice

clean:
	rm -rf build
