# Real-number readout model with the conversion control logic

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:

MODEL_DIR := $(abspath .)
RTL_DIR   := $(abspath ../rtl)
BUILD     ?= $(abspath ../build/model)

VERILATOR ?= verilator
CXX       ?= g++
IVERILOG  ?= iverilog
VVP       ?= vvp

include $(RTL_DIR)/files.mk

SOURCES := $(RTL) $(MODEL_DIR)/yamber_phase_readout_model.sv $(MODEL_DIR)/yamber_phase_model_tb.sv
BIN     := $(BUILD)/yamber_phase_model

# one thread, no host-specific code
VERILATOR_FLAGS := --binary --timing -O3 --x-assign fast --x-initial fast \
  --top-module yamber_phase_model_tb -Wno-fatal -Wno-lint -Wno-style \
  -MAKEFLAGS "-j2 OPT_FAST='-O3 -fno-math-errno' OPT_GLOBAL=-O3 OPT_SLOW=-O1"

require_tool = command -v $(1) >/dev/null || { echo "missing tool: $(1)"; exit 1; }

.PHONY: all agree speed clean

all: $(BIN)

$(BIN): $(SOURCES) Makefile
	@$(call require_tool,$(VERILATOR))
	@$(call require_tool,$(CXX))
	rm -rf $(BUILD)/obj
	mkdir -p $(BUILD)
	$(VERILATOR) $(VERILATOR_FLAGS) -Mdir $(BUILD)/obj -o $(BIN) $(SOURCES) > $(BUILD)/verilate.log 2>&1 \
	  || { tail -n 30 $(BUILD)/verilate.log; exit 1; }
	test -x $(BIN) || { echo "missing file: $(BIN)"; exit 1; }

$(BUILD)/model_tb.vvp: $(SOURCES)
	@$(call require_tool,$(IVERILOG))
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -s yamber_phase_model_tb -o $@ $(SOURCES)

# the same short noisy run in Verilator and in Icarus must print the same lines
AGREE_ARGS := +f0_hz=250e6 +kvco_hz_per_v=150e9 +tau_s=9.5e-9 +noise_v_rthz=24e-9 +seed=7 \
  +phase_deg=47.5 +cal_amplitude_v=0.64e-3 +conversions=4 +log2_periods=4 +edge_periods=1

agree: $(BIN) $(BUILD)/model_tb.vvp
	@$(call require_tool,$(VVP))
	cd $(BUILD) && ./yamber_phase_model $(AGREE_ARGS) +edges_file=$(BUILD)/agree_verilator.txt \
	  | grep -E '^(calibration|conversion|edges_)' | grep -v edges_file > agree_verilator.log
	cd $(BUILD) && $(VVP) -n model_tb.vvp $(AGREE_ARGS) +edges_file=$(BUILD)/agree_icarus.txt \
	  | grep -E '^(calibration|conversion|edges_)' | grep -v edges_file > agree_icarus.log
	test -s $(BUILD)/agree_verilator.log && test -s $(BUILD)/agree_icarus.log
	diff $(BUILD)/agree_verilator.log $(BUILD)/agree_icarus.log
	cmp $(BUILD)/agree_verilator.txt $(BUILD)/agree_icarus.txt
	cmp $(BUILD)/agree_verilator.txt.drive $(BUILD)/agree_icarus.txt.drive
	@echo "model_agree = 1"

# one corner's run of the model bench: a calibration and 256 conversions of N = 1024
SPEED_ARGS := +f0_hz=250e6 +kvco_hz_per_v=150e9 +tau_s=9.5e-9 +noise_v_rthz=24e-9 +seed=1 \
  +phase_deg=47.5 +cal_amplitude_v=0.64e-3 +conversions=256 +log2_periods=10

speed: $(BIN)
	cd $(BUILD) && { TIMEFORMAT='model_wall_s = %R, model_cpu_s = %U user %S system'; \
	  time ./yamber_phase_model $(SPEED_ARGS) > speed.log; } 2>&1 | tee speed_time.log
	grep -q '^conversions_run = 256$$' $(BUILD)/speed.log

clean:
	rm -rf $(BUILD)
