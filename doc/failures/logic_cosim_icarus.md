# Icarus through d_cosim miscounted fast inputs

## Failure

The first ngspice smoke deck ran the logic in Icarus (`simulation="ivlng"`, ngspice 45 with libvvp 13). It printed `freq_count = 65` at 250 MHz instead of 53, and the drive pin's period was 747 ns instead of 853.3 ns.

## Cause

A bare module that only counts its two inputs showed the same fault. With a 75 MHz clock and a 250 MHz clock on one input vector, it saw 64 clock edges in 840 ns, which is correct, but 218 to 239 edges of the 250 MHz input where 210 were applied. Without a maximum time step the clock edges were lost as well. The fault is in the Icarus shim's handling of closely spaced input events, not in the logic. The same counting module built with Verilator through `vlnggen` counted exactly.

## Fix

`make -C rtl cosim` builds the d_cosim library with ngspice's `vlnggen` script and Verilator. The wrapper keeps one input and one output vector, as vlnggen requires. The smoke deck now prints `freq_count = 54` and a drive period of 853.3 ns.
