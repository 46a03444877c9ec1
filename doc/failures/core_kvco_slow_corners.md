# Kvco at the slow corners too low for the 4-period conversion

## Failure

On the extracted core the 4-period conversion less the 4-period calibration conversion at 35 degrees read 4.06 degrees off at slow_hot (limit 3), against 1.00 at typical and 2.19 at fast_hot. The calibration conversion read 28.13 degrees at both hot corners.

## Cause

The trim search's steps give the ring's frequency per LSB: 10.2 MHz at slow_cold, about 10.8 at slow_hot, 16.4 at typical, 22.3 at fast_hot and 24.7 at fast_cold. Referred to the input through the pair's transconductance from the offset bench's operating point (1.25 mS at slow_cold), that is a Kvco of about 40 to 45 MHz/mV at the slow corners and about 90 at typical, where the plan budgets 110 to 220. G falls to about 0.26 count per degree at slow_hot, so the probes differ by only about 6 counts, one residue count is about 1 degree at N = 4, and the G estimate from the probes is off by a count in six.

Kvco is about the first-stage gain times the second stage's gm/I times the ratio of the second stage's current to the ring's times the ring's frequency, and does not depend on the current level. Three choices of this design each took part of it: the ratio of 4 in place of the plan's 7 (power), the first-stage gain of 8 in place of 10 (delay at fast_hot), and the second stage in moderate inversion at the mirror's density (noise). The trim current also enters the shunt diode at itrim, so at the slow corners, which trim to codes 37 to 42, the shunt carries more current and the gain falls further.

## Fix

Not fixed. A smaller ring at the same second-stage current (ratio 6 to 8) raises Kvco in proportion but raises the impedance at ccol and with it the phase delay at fast_hot (3.70 degrees, limit 4); a gain of 10 took fast_hot to 4.03 degrees. The levers left are the logic's power (0.40 mW of the 0.8 mW), which would pay for a ratio near 7, and a level shifter that adds less delay at fast_hot, which would pay for the gain.
