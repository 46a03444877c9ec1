# Counter clock load wired backwards in the readout benches

## Failure

A review of the change that moved the analog blocks' gates into the logic found the counter's clock-load buffer in benches/readout.py connected as `xload clk_cco clk_load vload 0 sg13g2_buf_1`. The kit's cell lists its pins as X A VDD VSS, so the buffer's output sat on clk_cco and its input floated (0.52 to 0.78 V): 69 uA from its supply at ss, -40 C and 207 uA at ff, 125 C, and clk_cco's low level lifted by 20 to 50 mV. The ring's frequency did not change, and the buffer's supply was not counted in the power row.

## Cause

The line was written from the order of a logic gate's inputs and outputs, not from the cell's subcircuit header, and no bench looked at the load's current.

## Fix

The load is now what the counter's clock pin is to the level shifter, the buffer's input capacitance, 2.3 fF from the kit's typical Liberty (sg13g2_buf_1, pin A), beside the 10 fF wire. It also takes four MOS devices out of every readout netlist.
