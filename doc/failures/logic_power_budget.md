# Logic power above its budget

## Failure

The architecture's Budgets table plans 0.25 mW for the logic, with registers that change only at drive edges clock-gated. OpenSTA on the synthesized netlist, with the activity of one 16-period conversion, gives 0.40 mW (typical Liberty, 1.2 V, 25 C; a Liberty estimate).

## Cause

An SG13G2 flip-flop (`sg13g2_dfrbpq_1`) draws about 15 uW at 250 MHz and about 4.5 uW at 75 MHz, almost all of it in its clock pin. The counter domain needs 15 flops at clk_cco during a conversion (reset synchronizer, two synchronizers, the counter, the edge detector), about 0.2 mW before any control logic. About 30 more flops run on the ungated 75 MHz clock.

## What was done

The first netlist drew 0.48 mW. Clock gates on clk_cco for the counter domain and the TRIM domain, and a counter whose upper 2-bit groups load only on a carry, brought it to 0.40 mW. With the analog plan of 0.28 mW the readout would take about 0.68 mW, inside the specification's 0.8 mW.

## Status

Open against the architecture's 0.25 mW. Further steps would be a ripple divider for the drive period counter and gating the pin registers, worth about 0.05 mW together.
