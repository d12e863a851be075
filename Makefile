# ----------------------------------------------------------------------
# Makefile    Netlists, benches and checks of BUNDL
# ----------------------------------------------------------------------

PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := bias vco divider detector filter outbuf
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
CONFIGS    := $(wildcard signoff/*.toml)
RUNS       := $(sort $(filter-out %.limits.toml,$(CONFIGS)))
CONFIG     := signoff/bundl.toml
CROSSINGS  := benches/crossings.toml
SIM        := build/signoff/bundl.sim
PLOTS      := doc/plots

.PHONY: all netlists test lock lock-ring lock-loop ring crossings startup-sweep pullin behav clean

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
# Every configuration is run whole, and the open items are printed even
# when one of them fails. The other configurations run beside the loop's,
# on the cores that its last runs leave idle, and their logs follow its.
test: netlists
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; status=0; others=""; \
	for config in $(filter-out $(CONFIG),$(RUNS)); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
	    others="$$others $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for job in $$others; do wait $$job || status=1; done; \
	for config in $(filter-out $(CONFIG),$(RUNS)); do \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------
# Main job: tuning curves, lock transient and a summary at tt
# ----------------------------------------------------------------------
# signoff sim exits non-zero while any row at the corner is missed, so its
# status is ignored here. A run that printed no figures still fails at
# the plot step, which reads its waveforms.
lock: netlists
	$(MAKE) -j2 lock-ring lock-loop
	$(PYTHON) -m bundl.plots ring $(SIM).ring/spec/ring/tt $(PLOTS)/tuning_curves.png
	$(PYTHON) -m bundl.plots lock $(SIM).loop/spec/loop/tt $(PLOTS)/lock_transient.png
	@echo; echo "Ring bench at tt"; cat $(SIM).ring/spec/table.md
	@echo; echo "Loop bench at tt"; cat $(SIM).loop/spec/table.md

lock-ring:
	-signoff sim $(CONFIG) ring --corner tt > build/lock-ring.log 2>&1

lock-loop:
	-signoff sim $(CONFIG) loop --corner tt > build/lock-loop.log 2>&1

# ----------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------
ring: netlists
	signoff sim $(CONFIG) ring --corner tt

# Shortest block benches at the crossings of the ranges, outside CI
crossings: netlists
	-signoff sim $(CROSSINGS) ring pdcp --corner ss_low_rc,ff_high_rc,ff_hot --samples 0 --out build/crossings
	@echo; cat build/crossings/spec/table.md

# Ring starts from the stopped state over the ranges, outside CI
# The second pass adds 1.1 V, where the false operating point of the
# control resistor was found.
startup-sweep: netlists
	$(PYTHON) benches/startup_sweep.py --out build/startup_sweep --jobs 4
	$(PYTHON) benches/startup_sweep.py --out build/startup_sweep_1v1 --jobs 4 --controls 1.1

# Pull-in through the FD at tt, transistor detector against the model,
# outside CI
pullin: netlists
	signoff sim benches/pullin.toml pullin --corner tt --out build/pullin
	@echo; cat build/pullin/spec/pullin/tt/command.log

behav:
	cd benches && ngspice -b loop_behav.spice

clean:
	rm -rf build
