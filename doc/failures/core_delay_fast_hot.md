# Phase delay at fast_hot on the extracted core

## Failure

With a first-stage gain of 10, the extracted core's phase delay was 4.03 degrees at fast_hot, over the specification's 4 degrees, while the other corners read 2.7 to 3.4 degrees.

## Cause

The pole at itrim (the first stage's output resistance, about gain over gm1, against the second stage's gate and the wiring) and the Miller capacitance of the output-side input device both grow with the first-stage gain. At fast_hot the level shifter's marginal swing adds about half a degree more on the extracted core.

## Fix

The mirror now shunts 16% of its current through the output diode, for a gain of about 8. That gave 3.67 degrees at fast_hot. The cost is about 15% of Kvco.

Later operating points showed that the gain was about 4, not 8: the drains' output conductance at itrim was half the shunt's gm. The trim DAC's constant sink had added its own slow load at itrim (failure note "Trim DAC's constant sink slowed itrim"); without it, a shunt of 6% gives a gain of about 8, and the extracted core read 3.62 degrees at fast_hot and 3.92 at slow_hot, now the worst corner (CI run of commit aa27e05); with the tail at 100 uA, 3.96 at slow_hot (signoff sim of core_response).
