# Noise sequences that differed between Icarus and Verilator

## Failure

With noise on, the model bench gave different conversions in Icarus and in Verilator (calibration 26.33 against 26.56 degrees, conversions 48.79 against 48.37 degrees), and even the noiseless edge record differed: the first clk_cco edges fell 0.43 ns apart.

## Cause

The model's ring planned its first half cycle at time 0, in the same time step as the bench's initial block wrote the settings. Verilator ran the ring first and Icarus the bench, so one simulator drew its first half cycle with the default settings and no noise sample, and every later noise sample and edge shifted.

## Fix

The ring starts 1 fs after time 0, after every setting a bench writes at time 0, in either order. The heater also follows the drive pin only from its first rising edge, since Icarus sees the pin go from unknown to 0 at time 0 and Verilator does not. `make -C model agree` now finds the same lines and the same edge times in both simulators.
