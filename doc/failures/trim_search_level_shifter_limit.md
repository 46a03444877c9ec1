# Trim search past the level shifter at slow_cold

## Failure

In the CI run of commit aa27e05 the trim search of core_response at slow_cold and 60 degrees read 167 MHz at code 32 and 244 MHz at code 48, stepped on to 56, where clk_cco stopped, and ended at code 63 with the ring stopped: the bench found fewer than two edges and the phase delay and residual rows had no value there. At 35 degrees the same search read 492 MHz at code 48 and trimmed to code 37.

## Cause

With the first stage's gain raised for Kvco, one LSB of 0.29 uA moved the ring by about 20 MHz at slow_cold, so the search's second step, from code 32 to 48, jumped to near 500 MHz. The level shifter follows about 400 MHz at slow_cold and stops near 510 MHz (transients at codes 40, 44 and 48 on the extracted core); near its limit it passed every other cycle (244 MHz read), and past it clk_cco stopped, which the search reads as a slow ring. Moving the trim centre does not help: a lower centre puts code 48 further out at slow_cold, and a higher one puts the typical corner's mismatch samples, which reach codes 17 to 43, past the level shifter's 960 MHz at code 56.

## Fix

The trim DAC's reference has 25 units in place of 17, for an LSB of 0.2 uA (about 0.14 mV at the input, the plan's figure), and the mirror's centre is nine fingers to eight, about 33 of the new LSBs. At slow_cold code 48 now reads about 375 MHz (signoff sim of core_response). The input range of the trim is 30% smaller, which the offset rows at slow_cold and fast_cold already miss (signoff/pending).

## Second fix

The smaller LSB held the search but left the -3 sigma offset at slow_cold short of range, and a +3 sigma offset still ran code 32 past the level shifter there. The search itself now tells the two zeros apart (measure/trim.py): a 0 at a code above one that ran is a fast ring, a 0 below one that ran is a stopped ring, and a first code that reads 0 is followed by code 0, which tells them apart. With +3 sigma at slow_cold the search read 0 at code 32, 203.6 MHz at code 0, and trimmed to code 3 at 247.1 MHz (signoff sim of the offset bench at slow_cold, after the gates moved into the logic).
