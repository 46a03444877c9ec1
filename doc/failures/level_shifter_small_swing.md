# Level shifter lost small ring swings at fast_hot

## Failure

At fast_hot the trim search read 0 Hz at codes 16 to 22 and jumped to 306 MHz at code 23, so the trimmed frequency ended at 306 MHz, outside 250 +/- 30 MHz (trim bench, fast_hot). The ring was running: at code 22 ring1 swung from 0.85 to 1.35 V around a replica threshold of 1.17 V, but clk_cco only reached 0.33 V.

## Cause

The differential amplifier's output fell only to 0.68 V, above the first inverter's threshold. With minimum-length loads its gain was too low for the small, hot ring swing.

## Fix

The amplifier's PMOS loads are 0.26 um long. clk_cco then follows the ring down to 120 MHz at fast_hot (code 16), while typical at code 32 is unchanged at 253 MHz (trim step runs at those codes and corners).
