# Trim DAC: sink units in triode

This note concerns the first, sign-magnitude trim DAC, since replaced (see "Trim DAC: simulation cost").

A single long, narrow diode at one LSB set the sink cascodes' gate (vcn). Its strong-inversion gate voltage and the cascodes' moderate-inversion gate voltage moved apart with process and temperature, so the sink units' drains sat at 25 to 150 mV. The units went into triode: the full-scale sink was 6.0 uA instead of 7.6 uA at typical, and the compliance error reached 1.5 LSB at fast_cold.

The fix is a self-cascode bias for vcn whose top device has the sink cascodes' finger width (0.15 um) and current density. The sink cascodes were redrawn at equal density with 0.15 um fingers, because the narrow-width shift of the 0.15 um cascode against the 2.4 um one had put 40 mV between the bits' drain voltages. The sink reference diode was cascoded as well, so its unit cells see the array's drain voltage. The sink units now sit 0.11 V (-40 C) to 0.23 V (125 C) above vss, and the compliance error is below 0.5 LSB at every corner (trim_dac_codes).

The figures above belong to that first design. With the present DAC and its 0.29 uA LSB, the block bench trim_dac_codes reads a compliance error of 0.72 LSB at typical and up to 2.5 LSB at 125 C and 1.08 V with the output held at 0.60 V instead of 0.42 V, where the sources and their cascode leave saturation; the sink cascode has 46 mV across it at slow_cold (listed in signoff/pending). The trim search absorbs both, because it reads the ring and not the DAC.
