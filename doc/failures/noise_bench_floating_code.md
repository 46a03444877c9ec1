# Noise bench with a floating code pin

## Failure

The noise bench wrote `vcode5 code5 {vdd}`, which ngspice reads as a source from code5 to a node named 1.2. code5 floated to -7.3e7 V and the row ran near code 0.

## Cause

A node name was left out of the source line.

## Fix

The bench now runs the trim search and then .noise at the code it found, with all six code pins driven; connected at code 32, the old design read 14.35 nV/rtHz.
