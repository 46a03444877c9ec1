# Model bench slower than a minute a corner

## Failure

The first Verilator build of the model bench ran at 2.2 simulated ms a second on a loaded machine: about 100 s for the calibration and 256 conversions of N = 1024 that each of the five corners needs, against the minute aimed at.

## Cause

The run is event-bound. It has about 650,000 events a simulated millisecond, 500,000 of them clk_cco half cycles, and Verilator's `--timing` scheduler costs about 145 ns an event before any logic: a bare 75 MHz clock and a 250 MHz toggle alone run at 10.7 ms/s, 21 s for the 225 ms of a corner. Two costs came on top. The bench waited for `done` with `wait` inside `fork ... join_any` beside a time-out, and Verilator resumed that process at every event (17 % of the run). Verilator's generated code and runtime were compiled at its default -Os (21 %). The model's own arithmetic, five divisions, two exponentials and a noise sample a half cycle, was about a quarter of the rest.

## Fix

The bench waits on the rising edge of `done` alone, and a process that wakes once a drive period stops a conversion that runs past N + 8 periods. The Makefile compiles at -O3 (and the model's code without errno from the math library, which changes no result). The Gaussian samples use the polar form of Box-Muller, two samples a logarithm and no sine or cosine, and the model multiplies by stored reciprocals where it can. Profile-guided compilation gained 5 % more and is not used.

## Status

Fixed, with little room. A corner takes 39 to 48 s on one core of the shared 8-core AMD EPYC machine, and 61 to 62 s while other jobs load every core, so a loaded CI machine can still pass the minute. What is left is the scheduler's cost an event, the logic's evaluation at each clk_cco edge and the model's arithmetic (about a third), in that order.
