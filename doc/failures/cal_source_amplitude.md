# Calibration source: 80 nA over temperature and process

A plain mirror of the 2 uA bias gives 80 nA times T / 298 K, -22% at -40 C and +34% at 125 C. The fix degenerates the mirror: the bias drops about 1.2 n u_T across a 22 kOhm rsil string between the reference's drain and gate, and the source's gate sits that drop above the reference's gate. The source's share falls as the drop grows with temperature, so at typical process the current stays within 67 to 69 nA before scaling, from -40 C to 125 C.

Process is still open. The rsil corners (+/-14%) change the drop, and the source reads 62 nA at slow_hot and 97 nA at fast_hot against 80 nA +/- 15% (cal_source_dc). With a constant-gm bias built on rsil the bias itself moves with the resistor instead, so the spread of the drawn IP needs the core's bias in the bench.
