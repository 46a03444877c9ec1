# Calibration source: switch charge into tpp and tpn

The first steering cell switched the 80 nA from the steering node into tpp, tpn or tpcm through 0.3 um NMOS switches with no dummies. Each switch's channel and overlap charge went into its thermopile node, 0.29 fC per edge at typical against 0.02 fC (cal_source_charge).

Half-width dummies on tpp and tpn, their sources and drains tied to the node and their gates driven by the opposite switch's control, take that charge back, which brought typical to 0.008 fC. A second error came from the dump switch's NOR gate, whose two inputs load unequally and skewed each switch against its dummy (0.05 fC on tpn at fast_cold). The NOR now has its own inverters and a slow pull-up, so the switch and dummy controls carry equal loads and tpp and tpn agree within a few aC.

What remains is a turn-on error of -0.017 fC at typical and the slow corners and +0.028 and +0.032 fC at fast_cold and fast_hot, larger than before the NOR change at typical (the skew had partly cancelled it). Its sign flips with process, so dummy sizing alone cannot remove it; the steering node's own capacitance times the 1.3 mV it moves between tpp and tpn accounts for about -0.006 fC. The fast corners stay open against 0.02 fC.
