# Level shifter duty cycle and its stall at high ring frequency

## Failure

With the wider ring, clk_cco had a duty cycle of 0.25 at fast_hot, and at slow_cold with a high trim code clk_cco stopped while the ring ran at about 780 MHz. A trim search reads a stopped clk_cco as 0 MHz, takes it for a slow ring and runs to code 63. On the extracted core the same thing kept clk_cco still for the first 0.46 us of a record at slow_cold when the pair's inputs were 0.5 um wide.

## Cause

The amplifier's output swings high at fast_hot, where the ring's common mode is high, and a first inverter with a low threshold then sees short low pulses. Raising that threshold with a weak NMOS slowed the fall of the next node until it no longer switched above about 700 MHz. Narrow inputs lowered the tail node for fast_hot but stayed on at the ring's low level at slow_cold.

## Fix

The replica inverter now has the ring stage's NMOS to PMOS ratio, the first inverter is 0.5/2 um, the inputs are 1/0.13 um with a 0.26 um load, and the tail stays at 30 uA. In 1 us transients of the extracted core at each corner's trimmed code the duty cycle is 0.38 (fast_hot) to 0.64 (slow_cold); both ends lie outside 40 to 60% and stay listed in signoff/pending.
