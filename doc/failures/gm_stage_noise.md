# Input noise above 15 nV/rtHz

## Failure

The noise bench at 125 C read 18.2 nV/rtHz with the first input pair (32/0.5 in 8 fingers at 40 uA a side), then 15.6 nV/rtHz at typical with 64/0.25 in 16 fingers, against 15 nV/rtHz. The pair's thermal part (its idid term) was about 8.5 nV/rtHz a device, more than the 5.4 nV/rtHz that 4kT(2/3)/gm gives, and the trim DAC's cascode bias added 3 nV/rtHz.

## Cause

The pair ran in moderate inversion at 40 uA, and at 0.5 um length the model's channel noise sits well above the long-channel value. The DAC's common cascode took its gate from a diode at one LSB, whose noise moved the cascode's source.

## Fix

The pair is 80/0.25 in 20 fingers (20 um2 a device) at 50 uA a side, deeper in weak inversion; the second stage was narrowed to keep its current. The DAC's cascode gate runs at 4 LSBs with a 0.1 pF capacitor. The bench now reads 13.0 to 14.2 nV/rtHz over the corners (signoff run of commit 64b4e27).
