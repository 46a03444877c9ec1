# Synthesis to the SG13G2 standard cells

yosys -import

foreach name {RTL LIBERTY CLOCK_GATE_MAP NETLIST STAT} {
  if {![info exists ::env($name)]} {
    error "missing environment variable $name"
  }
}
set liberty $::env(LIBERTY)

# cell interfaces, then elaborate with slang
read_liberty -lib $liberty
read_slang {*}$::env(RTL) --top yamber_phase_ctrl --blackboxed-module yamber_phase_clock_gate
hierarchy -check -top yamber_phase_ctrl

# the RTL clock gates become integrated gating cells
techmap -map $::env(CLOCK_GATE_MAP) yamber_phase_ctrl
hierarchy -top yamber_phase_ctrl
synth -top yamber_phase_ctrl -flatten

# gate registers that load only at drive-period events
clockgate -pos sg13g2_lgcp_1 GATE:CLK:GCLK -min_net_size 1

# map to cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# the trim code passes straight to the DAC's switch gates: a buffer, not a port-to-port wire
insbuf -buf sg13g2_buf_1 A X w:code

check -assert

tee -o $::env(STAT) stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $::env(NETLIST)
