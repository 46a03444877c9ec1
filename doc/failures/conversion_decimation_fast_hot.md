# 4-period conversion 3.04 degrees off at fast_hot

## Failure

In the CI run of commit 4b19436 the 4-period conversion at fast_hot and 35 degrees read 38.04 degrees (calibration conversion 25.71), 3.04 off against a limit of 3. The other corners read from 0.27 degrees off up, inside the limit, and in the run of commit aa27e05 the same corner had been inside 1.81.

Later the rows were met in the sign-off (0.54 to 1.35 degrees at 35 degrees, 2.70 at 60 degrees, CI run of commit 845d0ae), but only for the one starting point that the conversion bench uses. The real-number model with the logic of commit cb34fae, noiseless, at each corner's parameters from that run, read 200 pairs of a 4-period calibration and a 4-period conversion, each pair started after its own wait of 0 to 63 clocks with the ring's f0 moved by up to 5 MHz (the model bench's pairs mode, written for this, run by hand with seed 3): the largest error was 5.56 degrees at slow_hot and 35 degrees, 4.15 at typical and 60 degrees, 3.97 at fast_hot and 3.91 at typical and 35 degrees. The calibration alone spread over 23.06 to 29.38 degrees at slow_hot.

## Cause

Not the transistors. The failing deck, run again with clk_cco recorded, gives the demodulated phase of clk_cco over each drive period (measure/phase.py, one period at a time): 26.17 degrees in every calibration period, within 0.03, and 39.11 in every closed-loop period of the filter's conversion, within 0.003. Those read 35.44 degrees after calibration, the filter model's own reading with no delay. The logic read the calibration 0.46 degrees below its clk_cco's phase and the filter 2.14 above: the error is the decimation's.

At four periods it rests on a few whole counts. Three parts of the count each lost up to a ring cycle: the two reversals of the up/down count a period, re-clocked to ring edges (each worth 2 counts of a cycle's fraction, 0.82 count rms a period), and the sample at the drive edge, taken while the count ran, whose instant's fraction entered both the residue and the probes' split. The split from one period each sets the residue's scale, so its error scales the residue too. A noiseless loop repeats the same fractions period after period, so where a conversion starts decides its error. At slow_hot (Kvco 66 MHz/mV) a count is about 2.4 degrees, and at 60 degrees the square count reads the filter's harmonics 1.27 degrees above its phase, which is left in the row's error. An exploration model of the loop in Python (not in the project) put the parts apart at slow_hot: with the square count exact but the samples on ring edges, 1.45 degrees off at worst over 60 pairs; for the three-level count below with both the count and the samples exact, 0.39, the harmonics' share and the probes' chord alone.

## Fix

A three-level count, as the architecture plans: the count holds for 5 clocks on either side of each F_DEM edge, so each period has four window edges of half the weight of a reversal, and the third harmonic's weight falls to a tenth. Each window edge is resolved to half a ring cycle by a falling-edge synchronizer and a 4-bit half count, and the decimation works in half counts. The sample moved from the drive edge into the hold before the up span, where the count stands still, so its instant no longer enters the count; that hold is stretched or shortened to the next code's, so every interval between samples holds exactly one code's pattern, and each period's code comes from the running count one period earlier.

The model with the new logic, 300 pairs a corner and phase, seed 3: largest error 1.25 degrees at typical and 35 degrees, 1.30 at slow_cold, 1.95 at slow_hot, 0.93 at fast_cold, 1.86 at fast_hot and 1.64 at typical and 60 degrees; over 500 pairs with two other seeds at most 2.50 at slow_hot, and over 10,000 pairs (ten seeds) at most 2.30 at slow_hot and 35 degrees and 1.88 at typical and 60 degrees. The model bench now runs 300 noiseless pairs at 35 and 60 degrees at every corner (rows conversion_pairs_35, at every corner, and conversion_pairs_60, at typical); in the CI run of commit 8260032 they read at most 2.27 degrees (slow_hot) and 1.48 (typical, 60 degrees), with no pair flagged. On the transistors with the logic through d_cosim the conversion bench's one pair a corner read 0.22 to 1.03 degrees off at 35 degrees and 0.32 at 60 degrees in that run, where it had read 0.54 to 1.35 and 2.70, and six starting points a corner read 0.20 to 0.70 degrees at typical and 60 degrees and 0.07 to 0.35 at slow_hot and 35 degrees (sweep make conversion-starts, "Sweeps outside the sign-off").

Tried first, in the Python model: half-cycle resolution on the plain square count alone (slow_hot 2.14 degrees over 100 pairs, typical at 60 degrees 2.40, the harmonics' 1.27 left in), and the three-level count with the sample at clock 6 in the down span and whole-cycle window edges (slow_hot 2.15; 1.33 with the sample resolved to half a cycle as well).
