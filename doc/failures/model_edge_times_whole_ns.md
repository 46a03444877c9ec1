# Model bench's edge times in whole nanoseconds under Verilator

## Failure

The first edge record of the model bench built by Verilator held clk_cco and drive edges on whole nanoseconds (6.980000e-06, 6.986000e-06, ...), while the same bench in Icarus wrote 6.981150530e-06, 6.987239395e-06. A phase read from such a record is off by up to 0.15 degrees a nanosecond of rounding.

## Cause

Verilator 5.046 evaluates `$realtime * 1.0e-9` written as an argument of `$fwrite` with the time in whole units of the module's time scale (1 ns), although the simulation's precision is 1 fs. The same `$realtime` assigned to a real variable first keeps its femtoseconds: the reference time that the bench printed from such a variable was exact in both simulators.

## Fix

The bench takes the time through a function that assigns `$realtime` to a real variable before scaling it. `make -C model agree` compares the edge files of both simulators byte for byte, and they are identical.
