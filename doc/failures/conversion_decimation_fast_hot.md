# 4-period conversion 3.04 degrees off at fast_hot

## Failure

In the CI run of commit 4b19436 the 4-period conversion at fast_hot and 35 degrees read 38.04 degrees (calibration conversion 25.71), 3.04 off against a limit of 3. The other corners read from 0.27 degrees off up, inside the limit, and in the run of commit aa27e05 the same corner had been inside 1.81.

## Cause

Not the transistors. The same deck, run again with clk_cco recorded, gives the demodulated phase of clk_cco over each drive period (measure/phase.py, one period at a time): 26.17 degrees in every calibration period, within 0.03, and 39.11 in every closed-loop period of the filter's conversion, within 0.003. Those read 35.44 degrees after calibration, the filter model's own reading with no delay. The logic read the calibration 0.46 degrees below its clk_cco's phase and the filter 2.14 above: the error is the 4-period decimation's. At four periods the counts are few (about 0.6 counts a degree at fast_hot), and a noiseless first-order loop settles into a fixed code pattern, so the error does not average out; the logic bench's listed miss at N = 16 is the same effect.

## Fix

None in the circuit. After the analog blocks' gates moved into the logic the same corner read 1.58 degrees off (commit 74d3909: 0.54 to 1.95 degrees over the corners at 35 degrees, 2.70 at 60 degrees at typical), and the rerun of that deck shows the same split: clk_cco's phase reads 0.06 degrees from the filter model's, the logic 0.71 (calibration) and 1.79 (filter) above it. The rows are met, but by chance of where each conversion falls; a decimation that removes the error rather than tolerating it (weighted or second-order incremental, or dither) belongs with the real-number model and the logic bench, and is listed in signoff/pending (conversion_decimation).
