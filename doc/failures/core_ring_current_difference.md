# Ring current set by two unrelated currents

## Failure

The second stage sank 63 to 72 uA from ccol at slow_cold while a PMOS source biased from the constant-gm reference returned 59 uA, so the ring ran on the small difference. Code 32 gave 102 MHz at slow_cold, centring alone took codes 28 to 43 over the corners, and a 3 sigma input offset then stalled the ring or drove it past 470 MHz at the end of the trim range.

## Cause

The second stage's current follows the mirror's gate voltage, and the source's follows the bias branch. The two move apart with process and temperature, and the ring takes the whole of their difference.

## Fix

The PMOS source now mirrors a replica of the second stage and its cascode, an eighth of their size, whose gate sits on the mirror's diode node. That node sits where itrim sits when no trim current and no offset act, so the ring's DC current is a quarter of the second stage's at every corner, and only mismatch and offset are left to the trim. On the extracted core the trim search lands on codes 23 to 40 over the five corners.
