# Idle pattern in a noiseless conversion

## Failure

The logic bench case "gain 0.75 45 deg N 16" reads 46.54 degrees against 45.00 +- 1.46 (calibration at 24.71 degrees, then a conversion whose own theta is 48.75 degrees against 47.50). The case stays in the bench as a listed miss.

## Cause

The bench's front end is noiseless and runs at exactly 250 MHz, 640/3 oscillator cycles a drive period. The loop locked into the code pattern 4, 3, 3, which repeats with the oscillator every three periods, so the fractional cycle at each F_DEM edge repeated too. The count quantization then did not average out. It added a steady bias of about one count a period, which the residue cannot see, and the error stayed at 1.25 degrees however long the conversion (1.25 degrees is about 1/G). The same case run from other starting phases of the oscillator gave errors from -0.7 to +0.9 degrees. The tolerance assumes the random quantization of the architecture's budget, 0.82/(G sqrt(N)).

## Status

Open in principle, no longer a listed miss. The real readout's input noise, 2.4 degrees rms a period at 125 C by the architecture's resolution budget, is about two counts a period and breaks such patterns; the seeded noise cases in the bench (G 0.75 and 0.93, N = 64) pass. No dither has been added to the logic.

The bench's front end is now the readout model: the three-section filter with its harmonics, a lag of 2.5 degrees and a square-wave calibration source, still noiseless and still at exactly 250 MHz. The case then reads 46.41 degrees against the model's 45.79 +- 1.46 (calibration 24.71 against 25.00) and passes, so it left the list of misses. A noiseless ring at a simple ratio of the drive can still lock the loop into a pattern. Whether the transistor readout at 25 C, with less noise and an oscillator near a simple fraction of the drive, shows the same bias is not yet known.
