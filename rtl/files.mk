# The logic's source files, in compile order; RTL_DIR is set by the including Makefile
RTL := $(addprefix $(RTL_DIR)/, \
  yamber_phase_sync.sv \
  yamber_phase_reset_sync.sv \
  yamber_phase_clock_gate.sv \
  yamber_phase_counter.sv \
  yamber_phase_trim_counter.sv \
  yamber_phase_divider.sv \
  yamber_phase_ctrl.sv)
