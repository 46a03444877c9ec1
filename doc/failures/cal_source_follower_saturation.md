# Calibration source: tpcm follower out of saturation at 125 C

## Failure

The flipped voltage follower that holds tpcm had its follower's drain only 0.05 to 0.10 V above tpcm at 125 C (0.051 V at fast_hot, 0.096 V at slow_hot), so the follower left saturation and the loop gain fell from 47 to 36 dB.

## Cause

The follower's drain sits one gate-source drop of the shunt above ground. The shunt (1/2 um) ran in weak inversion at 2 uA, where that drop falls with temperature, while tpcm rises with temperature to 0.28 to 0.32 V.

## Fix

The shunt is now 1/8 um, in moderate inversion, so its gate sits higher and falls less with temperature. The follower's drain is now 0.26 to 0.35 V above tpcm at every corner (0.257 V at slow_hot, 0.297 V at fast_hot in cal_source_dc with the core's bias). tpcm stays within 0.17 to 0.32 V. The stability bench breaks the loop at the shunt's gate and reads a loop gain of 31 to 39 dB, a crossover of 8 to 17 MHz and a phase margin of 74 to 83 degrees over the corners and both modes (`signoff sim signoff/yamber_phase.toml stability` at each corner).
