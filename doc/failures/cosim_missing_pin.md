# d_cosim model not built after the synchronizer gained an output

## Failure

A `.ci/run` on commit 5f28de4 stopped in its build: `make -C rtl cosim` reported the d_cosim library missing. The logic bench, the reset test, the model and the synthesis had all passed on that commit.

## Cause

`yamber_phase_sync` had gained an output, `settled`, which three instances left out. Icarus, Verilator's model build (`-Wno-fatal`) and yosys accept a missing output pin; ngspice's `vlnggen` runs Verilator with warnings fatal, so PINMISSING ended it, and `vlnggen` itself still exited 0.

## Fix

The three instances name the pin open (`.settled ()`). `make rtl`, which builds the d_cosim library, runs after every change to the logic's ports, beside the bench and the model.
