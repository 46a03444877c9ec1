# yamber-phase

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec

CONFIG := signoff/yamber_phase.toml
PYTHON ?= python3

.PHONY: all rtl cosim synth power test test-python test-rtl demo signoff pending clean

all: rtl

# logic: bench, reset test, cosim library, synthesis
rtl: cosim synth

cosim:
	$(MAKE) -C rtl cosim

synth:
	$(MAKE) -C rtl synth

power:
	$(MAKE) -C rtl power

# tests of the project's own code
test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -v tests

test-rtl:
	$(MAKE) -C rtl sim reset

# whole readout at typical, filter model at 35 degrees
demo: cosim
	signoff sim $(CONFIG) conversion --corner typical --samples 0 --at phase=35

# sign-off, then the open items
signoff: rtl
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
	$(MAKE) -C rtl clean
