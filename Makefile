# ----------------------------------------------------------------------
# Makefile    Netlists, benches and checks of BUNDL
# ----------------------------------------------------------------------

PYTHON     ?= python3
XSCHEMRC   := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS      := bias vco divider detector filter outbuf
NETLISTS   := $(CELLS:%=build/xschem/%.spice) build/xschem/divider_cell.spice
CONFIGS    := $(wildcard signoff/*.toml)
RUNS       := $(sort $(filter-out %.limits.toml,$(CONFIGS)))
CONFIG     := signoff/bundl.toml
FAULTS     := build/signoff/$(basename $(notdir $(CONFIG)))/faults
CROSSINGS  := benches/crossings.toml
SIM        := build/signoff/bundl.sim
PLOTS      := doc/plots
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS    := build/layout/detector.gds
KLAYOUT_PY ?= $(or $(PYTHON_EXE),python3)

.PHONY: all netlists layout layout-plot test lock lock-ring lock-loop ring crossings startup-sweep pullin behav clean

all: netlists layout

# ----------------------------------------------------------------------
# Netlists from the schematics
# ----------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@ holds no subcircuit $*"; rm -f $@; exit 1; }

# The divider as a subcircuit, for the detector's own configuration, which
# holds no divider cell but times its clocks with the divider
build/xschem/divider_cell.spice: build/xschem/divider.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $< > $@
	@grep -q '^\.subckt divider ' $@ && grep -q '^\.ends' $@ || { echo "$@ holds no subcircuit divider"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------
# Layout from its Magic script
# ----------------------------------------------------------------------
# The GDS is removed first, so a script that stops half way leaves none.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout; rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1
	@test -s $@ || { cat build/layout/$*.log; echo "$@ was not written"; exit 1; }

layout-plot: layout
	$(KLAYOUT_PY) layout/render.py build/layout/detector.gds $(PLOTS)/detector_layout.png

# ----------------------------------------------------------------------
# Checks run by CI
# ----------------------------------------------------------------------
# Every configuration is run whole, and the open items are printed even
# when one of them fails. The pytest suite runs beside the loop's
# configuration. The others start when its faults start, whose reruns
# leave most cores idle, or when it ends, and their logs follow its own.
test: netlists layout
	@mkdir -p build/logs; rm -rf $(FAULTS); status=0; \
	$(PYTHON) -m pytest -q tests > build/logs/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG) & main=$$!; \
	( while kill -0 $$main 2>/dev/null && [ ! -d $(FAULTS) ]; do sleep 5; done; \
	  result=0; \
	  for config in $(filter-out $(CONFIG),$(RUNS)); do \
	      signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 || result=1; \
	  done; exit $$result ) & others=$$!; \
	wait $$main || status=1; \
	wait $$others || status=1; \
	wait $$tests || status=1; \
	echo "pytest:"; cat build/logs/pytest.log; \
	for config in $(filter-out $(CONFIG),$(RUNS)); do \
	    cat build/logs/$$(basename $$config .toml).log; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ----------------------------------------------------------------------
# Main job: tuning curves, lock transient and a summary at tt
# ----------------------------------------------------------------------
# signoff sim exits non-zero while any row at the corner is missed, so its
# status is ignored here. A run that wrote no figures, or not the
# waveforms that its plot reads, fails the target before the plot step.
# Each run's folder is removed first, because signoff leaves an earlier
# run's figures in place when it cannot read the configuration.
LOCK_RING := $(SIM).ring
LOCK_LOOP := $(SIM).loop

lock: netlists layout
	$(MAKE) -j2 lock-ring lock-loop
	@status=0; \
	for run in "ring $(LOCK_RING) ring_table.txt" "loop $(LOCK_LOOP) settle.raw"; do \
	    set -- $$run; \
	    if [ -z "$$(tail -n +2 $$2/spec/values.csv 2>/dev/null)" ]; then \
	        echo "make lock: the $$1 bench at tt printed no figures (build/lock-$$1.log):"; \
	        tail -n 5 build/lock-$$1.log; status=1; \
	    elif [ ! -s $$2/spec/$$1/tt/$$3 ]; then \
	        echo "make lock: the $$1 bench at tt wrote no $$3 (build/lock-$$1.log)"; status=1; \
	    fi; \
	done; exit $$status
	$(PYTHON) -m bundl.plots ring $(LOCK_RING)/spec/ring/tt $(PLOTS)/tuning_curves.png
	$(PYTHON) -m bundl.plots lock $(LOCK_LOOP)/spec/loop/tt $(PLOTS)/lock_transient.png
	@echo; echo "Ring bench at tt"; cat $(LOCK_RING)/spec/table.md
	@echo; echo "Loop bench at tt"; cat $(LOCK_LOOP)/spec/table.md

lock-ring: netlists layout
	@mkdir -p build; rm -rf $(LOCK_RING)
	-signoff sim $(CONFIG) ring --corner tt --out $(LOCK_RING) > build/lock-ring.log 2>&1

lock-loop: netlists layout
	@mkdir -p build; rm -rf $(LOCK_LOOP)
	-signoff sim $(CONFIG) loop --corner tt --out $(LOCK_LOOP) > build/lock-loop.log 2>&1

# ----------------------------------------------------------------------
# Benches while designing
# ----------------------------------------------------------------------
ring: netlists
	signoff sim $(CONFIG) ring --corner tt

# Shortest block benches at the crossings of the ranges, outside CI
crossings: netlists
	-signoff sim $(CROSSINGS) ring pdcp hold --corner ss_low_rc,ff_high_rc,ff_hot --samples 0 --out build/crossings
	@echo; cat build/crossings/spec/table.md

# Ring starts from the stopped state over the ranges, outside CI
# The second pass adds 1.1 V, where the false operating point of the
# control resistor was found.
startup-sweep: netlists
	$(PYTHON) benches/startup_sweep.py --out build/startup_sweep --jobs 4
	$(PYTHON) benches/startup_sweep.py --out build/startup_sweep_1v1 --jobs 4 --controls 1.1

# Pull-in through the FD at tt, slow and fast, transistor detector with
# the logic's FD gate against the model, outside CI
pullin: netlists layout
	@status=0; signoff sim benches/pullin.toml pullin --corner tt,slow,fast -j 1 --out build/pullin || status=1; \
	for corner in tt slow fast; do echo; cat build/pullin/spec/pullin/$$corner/command.log; done; exit $$status

# The FD gate runs in Icarus inside ngspice through d_cosim
behav: build/behav/bundl_fd_gate.vvp
	cd benches && ngspice -b loop_behav.spice

build/behav/bundl_fd_gate.vvp: rtl/cosim/bundl_fd_gate_cosim.sv rtl/bundl_fd_gate.sv
	@mkdir -p build/behav
	iverilog -g2012 -s bundl_fd_gate_cosim -o $@ $^

clean:
	rm -rf build
