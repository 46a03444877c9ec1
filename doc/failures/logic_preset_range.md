# Preset past the DAC range near 90 degrees

## Failure

The logic bench's normal conversions at 80 degrees (82.5 degrees with the front end's readout delay) ended with `over` at N = 4 and N = 16, although the phase lies inside 11.25 to 90 degrees.

## Cause

The preset extrapolates the balance along the chord through the two probes. The probes sit at 123.75 and 146.25 degrees, far below the balance at 172.5 degrees, where the sine characteristic has flattened. The chord's slope is about 0.79 of the slope at balance, so the estimate landed half a code high, at 7.0, and the preset index floor(c) + 1 = 8 put the running count at 256. The logic flagged that as leaving the DAC range.

## Fix

The preset is now clamped to the DAC range (0 to 224) and is no longer a reason for `over`. The loop then settles from the clamped start, and a balance that really lies outside the range still drives the running count out of 0 to 255 within a period or two (the 105 and 5 degree cases). Both 80 degree cases pass.
