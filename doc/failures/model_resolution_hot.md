# Resolution past 0.6 °C at the hot corners

## Failure

The model bench's first sign-off run (CI run of commit 3f4f9be; the same figures in that of commit 845d0ae) reads the resolution over
256 conversions of N = 1024 at 1 kSa/s, thermopile noise included, at 0.551 °C rms at
typical, 0.514 at slow_cold and 0.517 at fast_cold, but 0.675 at fast_hot and 0.765 at
slow_hot, against 0.6. At slow_hot 7 of the 256 conversions and at slow_cold 1 ended with
no_signal (row conversions_flagged). Kvco, read from input steps on the transistors, is
107.8 MHz/mV at typical, 110.2 at slow_cold, 169.9 at fast_cold, 101.9 at fast_hot and
66.0 at slow_hot, against the plan's 110 to 220 (row kvco).

## Cause

Two parts, each near the limit on its own at 125 °C:

- Noise. The thermopiles' 16 kΩ give 18.76 nV/√Hz at 125 °C and the readout 14.23 at the
  slow corners (12.40 at the fast ones), 23.5 nV/√Hz in all. Demodulated by the counter's
  square wave over a period T, white noise S gives a phase of √(S/2T)·(π/2)/A a period, 2.5
  degrees with A = 0.65 mV, and 0.078 degrees over N = 1024 periods: 0.52 °C at the law's
  0.151 °/K, where the plan's resolution budget took 0.075 degrees from 12.6 nV/√Hz.
- Quantization. Each period's count carries the re-clocking of F_DEM's two edges to ring
  edges, 0.82 count rms, which the noise makes independent from period to period:
  0.82/(G√N) degrees. G = Kvco·A·(2/π)·T·π/180 is 0.41 count/° at slow_hot (Kvco 66), so
  the part is 0.063 degrees; the plan took G = 0.68 (0.038 degrees).

Together 0.100 degrees, 0.66 °C at slow_hot, and the model reads 0.104 to 0.115 over
its seeds and runs. The same small G leaves the probes' split small at slow_hot, and a
conversion now and then reads |D| < 5 and ends with no_signal. A copy of the model bench
that prints the logic's split (not in the project; 160 conversions with the CI run's
parameters) reads it at 7.7 counts with 1.9 rms at slow_hot (6 below 5) and 12.6 with 2.4
rms at slow_cold (least 4, the one flagged there): about 17 % below 22.5·G, since the
filter's harmonics flatten the count's slope between the probes, which G's formula, taken
from the fundamental alone, leaves out.

Kvco falls as the ring's current at 250 MHz rises: with the second stage's gm held by the
constant-gm bias, Kvco goes as the first-stage gain times gm2 over the ring's current. The
PMOS source that mirrors a replica of the second stage (design review case 14) holds the
ring's share of that current fixed at every corner, where case 1's fix wanted a share that
rises with temperature.

## Attempts and analysis

Recorded before this run, each a Kvco attempt (failure notes "Kvco well below its plan",
"Kvco at the slow corners too low for the 4-period conversion", "The smaller ring lost its
Kvco to its wiring"): the first stage's shunt from 30 % to 12 % to 6 % of the mirror
(gain 3 to 10 to 8; 10 took the phase delay past 4 degrees at fast_hot), a ring at a sixth of
the second stage's current (lost once drawn, to the ring's wiring), and the second stage at
about 3.3 times the ring's current against the plan's 7 (power). The readout
noise has its own four attempts (signoff/pending, margin_input_noise).

With the model at slow_hot's parameters (f0 248.6 MHz, τ 9.36 ns, 23.5 nV/√Hz, 256
conversions, seed 20261221, the model bench's binary run on its own, with the parameters
of a signoff sim of the model bench at slow_hot while the bench was built), the resolution is 0.69 °C at the design's Kvco of 65.9 MHz/mV, 0.70 at 1.43 times
it, 0.65 at 1.7 times and 0.63 at twice it; with the readout's own noise removed (thermopiles
only, 18.75 nV/√Hz) it is 0.67 at the design's Kvco and 0.54 at 1.7 times. The row needs
both about 1.7 times the Kvco at the hot corners and less readout noise. More Kvco from the
second stage's current costs about 50 µW a 1.5 times, against 7 µW of room in the power row;
from the first stage's gain it costs phase delay, 0.03 degrees from its limit at slow_hot.

## Fix

None found. Rows resolution, kvco and conversions_flagged stay on the pending list with
these figures.
