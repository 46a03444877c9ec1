# Conversion control logic

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -ec
.DELETE_ON_ERROR:

RTL_DIR := $(abspath .)
TB_DIR  := $(abspath ../tb)
MODEL   := $(abspath ../model/yamber_phase_readout_model.sv)
SYN_DIR := $(abspath ../syn)
BUILD   ?= $(RTL_DIR)/build

IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
STA      ?= sta
NGSPICE  ?= ngspice
VERILATOR ?= verilator
CXX      ?= g++

STDCELL      ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY      ?= $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_VERILOG ?= $(STDCELL)/verilog

include $(RTL_DIR)/files.mk

IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

# fail early when a tool or input is missing
require_tool = command -v $(1) >/dev/null || { echo "missing tool: $(1)"; exit 1; }
require_file = test -f $(1) || { echo "missing file: $(1)"; exit 1; }

.PHONY: all sim reset cosim synth power clean

all: sim reset cosim synth power

$(BUILD):
	mkdir -p $@

# logic bench
$(BUILD)/ctrl_tb.vvp: $(RTL) $(MODEL) $(TB_DIR)/yamber_phase_ctrl_tb.sv | $(BUILD)
	@$(call require_tool,$(IVERILOG))
	$(IVERILOG) $(IVERILOG_FLAGS) -s yamber_phase_ctrl_tb -o $@ $^

sim: $(BUILD)/ctrl_tb.vvp
	@$(call require_tool,$(VVP))
	@echo "running the logic bench"
	@# the bench exits non-zero on any failed case; its closing line and the listed misses decide
	cd $(BUILD) && { $(VVP) -n ctrl_tb.vvp || true; } | tee sim.log
	grep -Eq '^[0-9]+ passed, [0-9]+ failed$$' $(BUILD)/sim.log
	@# a failing case passes only when it is a listed miss
	sed -n 's/^FAIL \([^:]*\):.*/\1/p' $(BUILD)/sim.log > $(BUILD)/failed.txt
	@# the list may hold no case; sed still fails when the file is missing
	sed -e '/^#/d' -e 's/ *#.*//' -e '/^$$/d' $(TB_DIR)/listed_misses > $(BUILD)/listed.txt
	@while read -r name; do \
	  if grep -qxF "$$name" $(BUILD)/listed.txt; then echo "listed miss: $$name"; \
	  else echo "unlisted failure: $$name"; exit 1; fi; \
	done < $(BUILD)/failed.txt

# reset test with clk_cco held still
$(BUILD)/reset_tb.vvp: $(RTL) $(TB_DIR)/yamber_phase_reset_tb.sv | $(BUILD)
	@$(call require_tool,$(IVERILOG))
	$(IVERILOG) $(IVERILOG_FLAGS) -s yamber_phase_reset_tb -o $@ $^

reset: $(BUILD)/reset_tb.vvp
	@$(call require_tool,$(VVP))
	@echo "running the reset test"
	cd $(BUILD) && $(VVP) -n reset_tb.vvp | tee reset.log
	grep -q '^unknown_outputs = 0$$' $(BUILD)/reset.log

# d_cosim model for ngspice, built with ngspice's vlnggen and Verilator, then the smoke deck
# vlnggen names the library after its first .v argument, hence the link.
COSIM_DIR := $(BUILD)/cosim
COSIM_OUTPUTS := $(COSIM_DIR)/yamber_phase_cosim_obj_dir/outputs.h

$(COSIM_DIR)/yamber_phase_cosim.so: $(RTL) $(RTL_DIR)/yamber_phase_cosim.sv
	@$(call require_tool,$(NGSPICE))
	@$(call require_tool,$(VERILATOR))
	@$(call require_tool,$(CXX))
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(RTL_DIR)/yamber_phase_cosim.sv $(COSIM_DIR)/yamber_phase_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module yamber_phase_cosim $(RTL) yamber_phase_cosim.v \
	  > vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	@$(call require_file,$@)
	@# d_cosim takes the output ports in this generated order: drive's own port, then bits 31 to 0
	@$(call require_file,$(COSIM_OUTPUTS))
	sed -n 's/^VL_DATA([0-9]*,\([A-Za-z_0-9]*\),\([0-9]*\),\([0-9]*\))$$/\1 \2 \3/p' $(COSIM_OUTPUTS) \
	  | diff <(printf 'digital_out_msb 0 0\ndigital_out 31 0\n') - \
	  || { echo "unexpected d_cosim output ports in $(COSIM_OUTPUTS)"; rm -f $@; exit 1; }

cosim: $(COSIM_DIR)/yamber_phase_cosim.so
	@echo "running the d_cosim smoke deck"
	cd $(COSIM_DIR) && { TIMEFORMAT='cosim_seconds = %R'; time $(NGSPICE) -b $(TB_DIR)/cosim_smoke.sp; } 2>&1 | tee cosim.log
	awk '/^freq_count = / { n = $$3 + 0; found = 1 } END { exit !(found && n >= 53 && n <= 54) }' $(COSIM_DIR)/cosim.log
	grep -q '^cosim_check = 1' $(COSIM_DIR)/cosim.log

# synthesis to the SG13G2 cells
$(BUILD)/yamber_phase_ctrl.netlist.v: $(RTL) $(SYN_DIR)/synth.tcl $(SYN_DIR)/clock_gate_map.v | $(BUILD)
	@$(call require_tool,$(YOSYS))
	@$(call require_file,$(LIBERTY))
	RTL="$(RTL)" LIBERTY=$(LIBERTY) CLOCK_GATE_MAP=$(SYN_DIR)/clock_gate_map.v \
	  NETLIST=$@ STAT=$(BUILD)/synth_stat.txt \
	  $(YOSYS) -q -l $(BUILD)/synth.log -c $(SYN_DIR)/synth.tcl
	@$(call require_file,$@)

synth: $(BUILD)/yamber_phase_ctrl.netlist.v
	grep -E 'cells|Chip area' $(BUILD)/synth_stat.txt | head -n 4

# gate-level activity of one conversion, then OpenSTA power
# Icarus cannot parse the cells' specify blocks, so they are removed, and register
# outputs get 100 ps so that zero-delay gated clocks do not race their data.
$(BUILD)/sg13g2_functional.v: | $(BUILD)
	@$(call require_file,$(CELL_VERILOG)/sg13g2_stdcell.v)
	sed -e '/^\s*specify/,/^\s*endspecify/d' -e 's/delayed_//g' \
	    -e 's/^\(\s*\)buf (Q\(_N\)\{0,1\},/\1buf #(0.1) (Q\2,/' \
	    $(CELL_VERILOG)/sg13g2_stdcell.v > $@

$(BUILD)/power_tb.vvp: $(BUILD)/yamber_phase_ctrl.netlist.v $(BUILD)/sg13g2_functional.v \
                       $(MODEL) $(TB_DIR)/yamber_phase_power_tb.sv
	@$(call require_tool,$(IVERILOG))
	@$(call require_file,$(CELL_VERILOG)/sg13g2_udp.v)
	$(IVERILOG) -g2012 -Wno-timescale -s yamber_phase_power_tb -o $@ $^ $(CELL_VERILOG)/sg13g2_udp.v

$(BUILD)/power.vcd: $(BUILD)/power_tb.vvp
	@$(call require_tool,$(VVP))
	cd $(BUILD) && $(VVP) -n power_tb.vvp | tee power_sim.log
	grep -q '^power window done' $(BUILD)/power_sim.log

power: $(BUILD)/power.vcd
	@$(call require_tool,$(STA))
	@echo "estimating logic power with OpenSTA"
	LIBERTY=$(LIBERTY) NETLIST=$(BUILD)/yamber_phase_ctrl.netlist.v VCD=$(BUILD)/power.vcd \
	  $(STA) -no_splash -exit $(SYN_DIR)/power.tcl 2>&1 | tee $(BUILD)/power.log
	grep -Eq '^logic_power_mw = [0-9.]+$$' $(BUILD)/power.log

clean:
	rm -rf $(BUILD)
