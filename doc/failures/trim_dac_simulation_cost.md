# Trim DAC: simulation cost

## Failure

The first trim DAC, sign-magnitude with a decoder of NAND, NOR and inverter cells, switch cells on every cascode gate and one instance for each of its 63 unit cells, made every readout transient three to four times slower. A 0.4 us trim step took 34 s against 12 s with the DAC replaced by a current source, at the same 7,600 time points; the extra time was all device evaluation (ngspice's rusage, matrix load 31 s against 11 s), about 190 expanded MOS devices in the DAC alone.

## Cause

Each PSP device costs about the same to evaluate whatever its size, so the decoder and the unit cells cost far more than the few devices that set the output current.

## Fix

The DAC is offset binary: one PMOS source a bit with 1 um fingers, steered into a common cascode or dumped to vss by a PMOS pair and an inverter, and a constant 32-LSB NMOS sink behind its own cascode. It has 42 devices. A wide device draws the mismatch of its whole area, as the same number of separate units would. The same trim step now takes 20 s with the calibration source in place. At typical the LSB is 0.097 uA (about 24 MHz of ring frequency), code 32 is -0.45 LSB, the largest DNL is 0.07 LSB and the compliance error from 0.30 to 0.60 V is 0.22 LSB (trim_dac_codes, typical).
