# Trim DAC: reference noise copied to the output

This note concerns the first, sign-magnitude trim DAC, since replaced (see "Trim DAC: simulation cost").

The sink array was biased straight from a two-unit reference, so the noise of the reference and of its two feeding source units reached the output with a current gain of 16. At code 0 the output noise at 1.17 MHz was 7.3 pA/rtHz at typical, 6 nV/rtHz at the gm stage's input against a 3 nV/rtHz share.

The fix filters both gate lines: a long pseudo-resistor (a 0.15 um x 20 um device held on) into a 2 pF MIM capacitor, which puts the line's pole well below 1.17 MHz. The same filter on the source line keeps the core bias's noise out. The worst output noise over the codes is now 1.9 to 2.3 pA/rtHz, 1.6 to 2.0 nV/rtHz at the input (trim_dac_output).
