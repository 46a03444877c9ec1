# Second stage at another gate length than its mirror

## Failure

With the second stage at 0.5 um and the mirror at 1 um, the second stage's current at code 32 was 16 uA at slow_cold, 38 uA at typical and 80 uA at fast_hot, and the trim search ended at code 63 at slow_cold.

## Cause

The kit's short NMOS has a higher threshold than its long one (halo implants), and the difference moves with process and temperature. The second stage copies the mirror's gate voltage, so its current follows the mirror only when both have the same length.

## Fix

The mirror, its shunt diodes, the second stage and its replica all use 0.5 um, which keeps the second stage's gate capacitance at itrim small enough for the delay row.
