# Trim DAC: cascode gate lines coupling to the output

This note concerns the first, sign-magnitude trim DAC, since replaced (see "Trim DAC: simulation cost").

With the bits on, the output showed 27 to 45 fF at 1.17 MHz. A test with 1 nF on vcn cut this to 13 fF: the cascodes' drain overlap moved the high-impedance cascode gate line with the output, the cascode sources followed, and the charge on the unit cells' large drains came back through the cascodes.

The fix decouples vcn to vss and vcp to vdd with 0.3 pF MIM capacitors. The sink side at 125 C is still open: the sink units' drains sit at 0.23 V there, the sink cascodes run near their saturation voltage at 0.42 V, and the output falls to 2.9 MOhm at code 16 and 1.3 MOhm and 32 fF at code 0 (trim_dac_output). Codes 31 to 63 meet 5 MOhm and 20 fF at every corner, and every code does at typical and fast_cold.
