# yamber-phase

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG := signoff/yamber_phase.toml
PYTHON ?= python3

.PHONY: all rtl cosim synth power model test test-python test-rtl demo blocks time-core signoff cost pending clean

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

# whole readout at typical, filter model at 35 degrees
demo: cosim extract
	signoff sim $(CONFIG) conversion --corner typical --samples 0 --at phase=35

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
signoff: rtl extract
	signoff run signoff/yamber_phase_core.toml
	signoff run $(CONFIG)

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
