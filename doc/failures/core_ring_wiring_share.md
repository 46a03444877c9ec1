# The smaller ring lost its Kvco to its wiring

## Failure

With the ring at 8/0.13 and 5.4/0.13 um and a sixth of the second stage's current, the schematic read 85 MHz/mV at slow_hot, the extracted core only 38.6 MHz/mV, no more than the wider ring at a quarter had; at code 32 the schematic's ring ran at 396 MHz and the extracted ring at 200 MHz. With no signal the probes of the calibration conversion at slow_hot then differed by fewer than 5 counts and the conversion raised no_signal (signoff sim of conversion at slow_hot: error 11.94 degrees).

## Cause

Each ring node carries about 16 to 18 fF of extracted wiring, a third of it coupling to the other two ring nodes, against about 30 fF of its own devices. At a fixed frequency the ring needs current in proportion to its whole capacitance, and Kvco goes as the frequency over that current, so the wiring's share came straight off Kvco (18 fF on each ring node of the schematic took code 32 from 349 to 223 MHz and Kvco from 68 to 43 MHz/mV). Wider track spacing did not help: 3 um gave 24.5 fF a node and 0.3 um 16 fF, because most of the coupling runs along the stubs by the devices.

## Fix

The first stage's gain carries the difference: the mirror's shunt went from 16% to 6% of its width, for a gain of about 8, which the delay room left by the trim centre's move (failure note "Trim DAC's constant sink slowed itrim") pays for. The ring went back towards the wide one, 10/0.13 and 6.8/0.13 um at a quarter (three tenths in the end, for power), because every narrower ring left the second stage or its cascode under 0.1 V above saturation at slow_hot (8/0.13 at a sixth: 94 mV; 6/0.13 at a quarter: 85 mV) and ran its trim search at slow_cold past what the level shifter follows (code 48 above about 500 MHz, read as a stopped ring). Extracted, at a quarter: 67.4 MHz/mV at slow_hot, 3.62 degrees at fast_hot. Runs of 12/0.13 and 8/0.13 um with the same gain read 73.3 MHz/mV, but the trim search at slow_cold failed the same way.
