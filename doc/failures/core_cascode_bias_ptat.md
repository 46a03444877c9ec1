# Cascode bias that rises with U_T

## Failure

The second stage and its cascode need about 0.38 V below ccol at slow_cold and 0.50 V at slow_hot (0.1 V above the model's saturation voltage of about 4.3 U_T each). A wider ring leaves 0.45 V and 0.55 V there. A gate bias made from a self-cascode pair referred to vss put the second stage's drain at 0.10 V at -40 C and 0.18 V at 125 C, a ratio of 1.7 over the range, where the room in between allows a ratio of about 1.25. Every sizing of that bias missed one end.

## Cause

A bias built from gate-source voltages and the constant-gm current is close to proportional to absolute temperature. The room below ccol grows by only a fifth from -40 C to 125 C, because the ring's voltage falls as the thresholds do.

## Fix

Two equal PMOS diodes, each in its own well, halve ccol, and a PMOS follower in its own well lifts that half by about the cascode's gate-source voltage. The second stage's drain then sits near ccol/2 and follows the room. The diodes draw well under a microamp, so ccol carries no new load worth the name.
