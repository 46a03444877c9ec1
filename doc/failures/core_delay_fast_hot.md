# Phase delay at fast_hot on the extracted core

## Failure

With a first-stage gain of 10, the extracted core's phase delay was 4.03 degrees at fast_hot, over the specification's 4 degrees, while the other corners read 2.7 to 3.4 degrees.

## Cause

The pole at itrim (the first stage's output resistance, about gain over gm1, against the second stage's gate and the wiring) and the Miller capacitance of the output-side input device both grow with the first-stage gain. At fast_hot the level shifter's marginal swing adds about half a degree more on the extracted core.

## Fix

The mirror now shunts 16% of its current through the output diode, for a gain of about 8. That gave 3.67 degrees at fast_hot. The cost is about 15% of Kvco.
