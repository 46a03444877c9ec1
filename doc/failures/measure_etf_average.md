# Filter model: the self-heating average

The filter model adds a DC self-heating term, 0.3 mV at 50 percent heater duty, to the thermopile signal. The term must follow the heater's mean power and add nothing at the drive frequency, or it moves the phase and amplitude that the benches compare with the readout.

## First attempt: a one-period moving average

The heater power was averaged over exactly one drive period with an ideal transmission line (the T element) as a delay of 1/fdrive. That average has exact zeros at the drive frequency and all its harmonics, 37.5 MHz included, and the block bench read 35.00006 and 60.00007 deg.

It failed when a behavioural 250 MHz ring was hung on the model with a 10 ps step. 0.4 us took 2.4 s and 1.6 us took 28.5 s, against 9.8 s for 1.6 us with the line removed. ngspice's line costs time that grows with the square of the number of time points, and a 7 us core transient has about a million of them.

## Second attempt: two sections at fdrive/10 and a notch

The line was replaced by two low-pass sections at fdrive/10 and a notch at fdrive. The notch removes the fundamental exactly in the periodic state, but the slow sections drift after the start, and the drift leaks into the reading. The block bench read 35.042 and 60.085 deg, two periods after the start.

## Fix

The two sections now have a time constant theat of 100 us, as the die's own heating is slow, and the notch at fdrive stays. The model starts with the heater at its mean duty, so the term starts settled. The block bench reads 34.9997 and 59.9996 deg (the response bench, ngspice-45). With the drive held low for 0.5 us before its first edge, as during a reset, the same bench read 34.9998 and 59.9999 deg. The term now follows a change of duty within 1 percent after 7 * theat, 0.7 ms. The response bench shows the build-up with theat = 1 us on its own two instances.
