# yamber-phase

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG := signoff/yamber_phase.toml
PYTHON ?= python3

.PHONY: all rtl cosim synth power model trim-hold drift conversion-starts test test-python test-rtl demo plots blocks time-core signoff cost pending clean

all: rtl

# logic: bench, reset test, cosim library, synthesis
rtl: cosim synth

cosim:
	$(MAKE) -C rtl cosim

synth:
	$(MAKE) -C rtl synth

power:
	$(MAKE) -C rtl power

# real-number readout model with the logic, Verilator binary in build/model
model:
	$(MAKE) -C model

# tests of the project's own code
test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -v tests

test-rtl:
	$(MAKE) -C rtl sim reset

# whole readout at typical, filter model at 35 degrees, and the same with no signal
# signoff sim prints the benches' figures only when they end, so the demo follows each run's own
# log in its folder (typical_phase_35.0, typical_amplitude_0_phase_35.0) while they run, with the
# elapsed time every five minutes, then prints signoff's result and exits with its status
DEMO_RUN := build/signoff/yamber_phase.sim.conversion
DEMO_LOGS := $(DEMO_RUN)/spec/conversion/*/command.log

demo: cosim extract
	rm -rf $(DEMO_RUN)
	@start=$$(date +%s); \
	signoff sim $(CONFIG) conversion --corner typical --samples 0 --at phase=35 > build/demo.log 2>&1 & sim=$$!; \
	( while kill -0 $$sim 2>/dev/null; do \
	    for tick in $$(seq 60); do sleep 5; kill -0 $$sim 2>/dev/null || exit 0; done; \
	    echo "  ... $$(( ($$(date +%s) - start) / 60 )) min"; \
	  done ) & clock=$$!; \
	logs=""; \
	while kill -0 $$sim 2>/dev/null && [ -z "$$logs" ]; do sleep 2; logs=$$(ls $(DEMO_LOGS) 2>/dev/null || true); done; \
	sleep 2; logs=$$(ls $(DEMO_LOGS) 2>/dev/null || true); \
	if [ -n "$$logs" ]; then tail -n +1 -F -s 1 --pid=$$sim $$logs 2>/dev/null || true; fi; \
	status=0; wait $$sim || status=$$?; kill $$clock 2>/dev/null || true; \
	echo "== signoff sim"; cat build/demo.log; \
	echo "demo took $$(( $$(date +%s) - start )) s"; \
	exit $$status

# datasheet plots in doc/plots from a sign-off run folder; COMMIT names the run's commit in
# each plot, SKIP leaves plots out (SKIP=histogram for a run without the model bench)
RUN ?= build/signoff/yamber_phase

plots:
	$(PYTHON) doc/plots.py $(RUN) $(if $(COMMIT),--commit $(COMMIT)) $(foreach plot,$(SKIP),--skip $(plot))

# block benches at typical, each in build/blocks
BLOCKS := $(wildcard benches/blocks/*.sp)

build/blocks/.spiceinit:
	mkdir -p build/blocks
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $@
	echo "set num_threads=1" >> $@

blocks: build/blocks/.spiceinit
	for deck in $(BLOCKS); do \
	  echo "running $$deck"; \
	  (cd build/blocks && PDK=ihp-sg13g2 ngspice -b ../../$$deck) > build/blocks/$$(basename $$deck .sp).log 2>&1 || exit 1; \
	  grep -E '^[a-z_0-9]+ += ' build/blocks/$$(basename $$deck .sp).log || true; \
	done

# time one 1 us transient of the readout at typical
time-core: build/blocks/.spiceinit
	cd build/blocks && time PDK=ihp-sg13g2 ngspice -b ../../benches/blocks/core_transient.sp

# sign-off, then the open items
signoff: rtl model extract
	signoff run signoff/yamber_phase_core.toml
	signoff run $(CONFIG)

# sweep outside the sign-off: the trim code held over a 5 K change, over 8 mismatch samples
# at typical (design review case 14); results recorded in doc/sweeps.md
trim-hold: extract
	signoff sim sweeps/trim_hold.toml trim_hold --corner typical

# sweep outside the sign-off: the readout's phase error at -40, 25 and 125 C after one
# calibration at 25 C, typical die (stretch row drift); results recorded in doc/sweeps.md
drift: extract
	signoff sim sweeps/drift.toml drift --corner typical

# sweep outside the sign-off: the 4-period conversion pair on transistors from six starting
# points, at 60 degrees at typical and 35 degrees at slow_hot; results recorded in doc/sweeps.md
conversion-starts: cosim extract
	signoff sim sweeps/conversion_starts.toml conversion --corner typical --samples 0 --at phase=60
	signoff sim sweeps/conversion_starts.toml conversion --corner slow_hot --samples 0 --at phase=35

# transistor-microseconds of the last sign-off run, by bench
COST_DIR ?= build/signoff/yamber_phase

cost:
	$(PYTHON) -m measure.cost $(COST_DIR)

pending:
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C rtl clean

# core layout from the kit's device generators, GDS in build/layout
.PHONY: layout
layout:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null
	test -s build/layout/core.gds

# the core's simulated netlist: Magic's extraction with its parallel fingers merged,
# build/layout/core_extracted.spice, then matched against the schematic
.PHONY: extract
extract: layout
	signoff extract signoff/yamber_phase_core.toml core -D core_extracted=
	$(PYTHON) layout/merge_fingers.py build/extracted/core.spice build/layout/core_extracted.spice
	signoff extract signoff/yamber_phase_core.toml core
