# Kvco at the slow corners too low for the 4-period conversion

## Failure

On the extracted core the 4-period conversion less the 4-period calibration conversion at 35 degrees read 4.06 degrees off at slow_hot (limit 3), against 1.00 at typical and 2.19 at fast_hot. The calibration conversion read 28.13 degrees at both hot corners.

## Cause

The trim search's steps give the ring's frequency per LSB: 10.2 MHz at slow_cold, about 10.8 at slow_hot, 16.4 at typical, 22.3 at fast_hot and 24.7 at fast_cold. Referred to the input through the pair's transconductance from the offset bench's operating point (1.25 mS at slow_cold), that is a Kvco of about 40 to 45 MHz/mV at the slow corners and about 90 at typical, where the plan budgets 110 to 220. G falls to about 0.26 count per degree at slow_hot, so the probes differ by only about 6 counts, one residue count is about 1 degree at N = 4, and the G estimate from the probes is off by a count in six.

Kvco is about the first-stage gain times the second stage's gm/I times the ratio of the second stage's current to the ring's times the ring's frequency, and does not depend on the current level. Three choices of this design each took part of it: the ratio of 4 in place of the plan's 7 (power), the first-stage gain of 8 in place of 10 (delay at fast_hot), and the second stage in moderate inversion at the mirror's density (noise). The trim current also enters the shunt diode at itrim, so at the slow corners, which trim to codes 37 to 42, the shunt carries more current and the gain falls further.

## Fix

The gain of 8 was the shunt's ratio; with the drains' output conductance the first stage's gain was about 4 at every corner (operating points on the schematic), and the trim DAC's constant sink slowed itrim and took a degree of the delay at fast_hot (failure note "Trim DAC's constant sink slowed itrim"). With the sink gone and the trim centre in the mirror's ratio, the delay pays for a narrower shunt: 6% of the mirror's width, for a gain of about 8 (operating points at slow_hot and fast_hot). The ring is 10/0.13 and 6.8/0.13 um at three tenths of the second stage's current, the tail 100 uA, the trim LSB 0.2 uA (failure note "Trim search past the level shifter at slow_cold"). Single runs on the extracted core, each a trim search and then +/-0.3 mV of input offset at the trimmed code: Kvco 65.7 MHz/mV at slow_hot, 108 at slow_cold and typical, 102 at fast_hot and 170 at fast_cold; signoff sim on the same netlist: phase delay 3.96 degrees at slow_hot, now the worst corner, and 3.65 at slow_cold; readout power 0.7857 mW at typical; headroom 0.1005 V for the second stage at slow_hot. A ring at a sixth of the second stage's current raised Kvco on the schematic but not once drawn (failure note "The smaller ring lost its Kvco to its wiring").
