# Calibration source: 80 nA over temperature and process

## Failure

A plain mirror of the 2 uA bias gives 80 nA times T / 298 K, -22% at -40 C and +34% at 125 C. The first fix degenerated the mirror with a 22 kOhm rsil string and was tuned against an ideal bias proportional to absolute temperature. At typical it held 67 to 69 nA before scaling from -40 C to 125 C, but over the corners it read 62 nA at slow_hot and 97 nA at fast_hot against 80 nA +/- 15% (cal_source_dc), and 61 to 116 nA once the core's own bias was its sink.

## Cause

The bias is the core's constant-gm reference, which is set by rsil and runs in moderate inversion. It barely moves with temperature but moves with process: 1.43 uA at slow_cold, 2.14 uA at typical and 3.30 uA at fast_cold. The degeneration had been tuned to cancel a temperature slope that the real bias does not have, and did nothing against its process spread.

## Fix

The source is a peaking current source worked past its peak. The reference (32/2 um) carries the bias through a 34 kOhm rsil string (6 x 400 um), and the 7.1/2 um source sits at the top of the string, so its current is about I exp(-I R / n u_T), where I R is 2 to 3 n u_T. Past the peak, a larger bias gives a smaller current. At the slow corners the bias is low and rsil high, at the fast corners the reverse, and the two nearly cancel. The reference, string and source were swept together against the core's real bias at the five corners, with the source's length equal to the reference's so that both track.

With the core's bias as the sink, cal_source_dc now reads 79.7 nA at typical, 77.9 at slow_cold, 76.5 at slow_hot, 79.5 at fast_cold and 82.7 nA at fast_hot, within 80 nA +/- 4.4%. The block bench is a typical deck. Its corner runs were copies with the corner's model sections, supply and temperature.
