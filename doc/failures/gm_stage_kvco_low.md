# Kvco well below its plan

## Failure

The first complete core gave Kvco of 53 MHz/mV at the typical corner against a plan of 110 to 220 MHz/mV. The loop gain G fell to 0.33 count per degree.

## Cause

A first-stage load that mirrored 70 % and shunted 30 % through a diode gave a first-stage gain of about 3, and the second stage's transconductance is tied to the mirror's current density, because its gate sits at the mirror's gate voltage.

## Fix

The load mirrors 88 % and shunts 12 % (gain about 10), the input pair runs in weak inversion (64/0.25 in 16 fingers), and the second stage sinks about 76 uA, of which the PMOS source into ccol supplies 65 uA (operating point of the core with ideal bias pins). Kvco is now about 176 MHz/mV at typical (dev sweep of the core with ideal bias pins, -1 to +1 mV).

For noise, the input pair later grew to 80/0.25 in 20 fingers at 50 uA a side, and the second stage was narrowed (16/1) to keep its current near 80 uA, so the first stage's gain and Kvco stayed about where this fix put them.
