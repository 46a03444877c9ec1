# Zero-delay race in the gate-level power run

## Failure

The first gate-level simulation of the synthesized netlist ended its conversion with `done` but `phase` = 0, while the RTL read 47.74 degrees.

## Cause

Two effects of zero-delay simulation. The SG13G2 flip-flop models are UDPs with no delay, so flops on a gated clock, which rises a few delta cycles after `clk`, sampled data that flops on `clk` had already updated. The power testbench also read `phase` in the same time step as `done` rose, before the gated `phase` register had loaded.

## Fix

The Makefile's functional copy of the cell models gives register outputs 100 ps of delay, so a gated clock sees the old data as in silicon. The power testbench waits for the next falling clock edge before it reads the result, and it now fails unless the netlist reads within 1 degree of 47.5 degrees. The netlist reads 47.74 degrees, the same as the RTL.
