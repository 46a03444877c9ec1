* readout core

.subckt core vdd vss en inp inn itrim ibias_dac ibias_cal clk_cco
xgm vdd vss en inp inn itrim ibias_dac ibias_cal ibias_ls ccol gm_stage
xcco vdd vss ccol ring1 ring2 ring3 cco
xls vdd vss ccol ring1 ring2 ring3 ibias_ls clk_cco level_shifter
.ends core
