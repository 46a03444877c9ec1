# Trim DAC: off sink cascodes leak at fast_hot

This note concerns the first, sign-magnitude trim DAC, since replaced (see "Trim DAC: simulation cost").

At code 32 the fast_hot corner sinks about 0.45 uA, 1.3 LSB. The off sink cascodes have their gates at vss and their sources held near vss by the units, which stay on, and the lv NMOS at ff and 125 C conducts at zero gate voltage. The leakage falls as bits turn on, so it shows as an offset at code 32 and a 0.11 LSB step error, and the code stays monotonic.

This is left open. Switching the unit gates off together with the cascodes would stack two off devices, at the cost of a switch on every bit's gate line. The specification asks for code 32 within 0.1 LSB at typical only, where it is 0.005 LSB.
