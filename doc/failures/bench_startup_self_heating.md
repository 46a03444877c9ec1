# Start-up bench never settled

## Failure

In the first whole run the start-up bench reported the ring settled only 7.5 us after enable at typical, and not at all within the 10 us record at slow_cold and slow_hot (startup, all corners).

## Cause

The deck started from zero with uic, so the filter model's self-heating average, a 100 us time constant, also started from zero. Its DC offset then drifted through the whole record and moved the ring's frequency with it, which no bias or oscillator settling explains.

## Fix

The transient starts from the operating point at zero supply, which holds the model's heater average at its mean duty as after a long run, and the supply ramp and enable then start the readout itself.

The next whole run settled at typical 2.8 us after enable, but at slow_cold and slow_hot the ring settled 3.2 and 3.9 us after enable, which left less than the 5 us of record after settling that the bench requires in a 10 us run. The record is now 13 us, and the ring's frequency is taken over runs of 16 cycles, because at 500 MHz (fast_hot, code 32) single cycles scattered by 2 % from the simulator's edge-time resolution alone.
