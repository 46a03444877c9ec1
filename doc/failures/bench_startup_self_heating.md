# Start-up bench never settled

## Failure

In the first whole run the start-up bench reported the ring settled only 7.5 us after enable at typical, and not at all within the 10 us record at slow_cold and slow_hot (startup, all corners).

## Cause

The deck started from zero with uic, so the filter model's self-heating average, a 100 us time constant, also started from zero. Its DC offset then drifted through the whole record and moved the ring's frequency with it, which no bias or oscillator settling explains.

## Fix

The transient starts from the operating point at zero supply, which holds the model's heater average at its mean duty as after a long run, and the supply ramp and enable then start the readout itself.
