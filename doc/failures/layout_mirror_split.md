# Interdigitated mirror moved the ring's frequency

## Failure

With the first-stage mirror interdigitated (xm3 and xm4 each drawn as two 4.4 um fingers in the order xm3 xm4 xm4 xm3), the extracted readout ran its ring at 295 MHz at code 32 and typical, against 203 MHz for the schematic. The same split written into the schematic alone gave 425 MHz.

## Cause

The schematic's mirror devices are single 8.8 um fingers, and the second stage copies their gate voltage at 8 um fingers. Halving the mirror's finger width shifts its threshold by the narrow-width effect, and the ring's current, the small difference between the second stage's 80 uA and the 70 uA source, moves by a large fraction of itself. The trim DAC's range is sized for mismatch, not for such a shift.

## Fix

The layout script splits a device into units only along its fingers (ng), so every drawn finger has the schematic's width, and a device listed more times than its fingers allow stops the script. The mirror is drawn side by side (xm3s xm3 xm4 xm4s between dummies). To interdigitate it, the schematic must first give xm3 and xm4 ng=2 and be re-simulated, and the floorplan row then lists them as xm3 xm4 xm4 xm3.
