* trim DAC

.subckt trim_dac vdd vss ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim

* source reference at the bias pin
* 25 units of 1/8 um: the 5 uA bias gives an LSB of 0.2 uA, about 0.14 mV at the input; with
* Kvco near 110 MHz/mV at slow_cold an LSB of 0.29 uA made the search's step from code 32 to 48
* overshoot past what the level shifter follows there, and a stopped clk_cco reads as a slow ring
* every current device has 1 um fingers, so narrow-width effects cancel in the ratios
xreference ibias_dac ibias_dac vdd vdd sg13_lv_pmos w=25u l=8u ng=25
xfilter ibias_dac vdd cap_cmim w=20u l=20u

* binary-weighted sources, one device a bit
* a wide device draws the mismatch of its whole area, as the same number of units would
xsource0 drain0 ibias_dac vdd vdd sg13_lv_pmos w=1u l=8u
xsource1 drain1 ibias_dac vdd vdd sg13_lv_pmos w=2u l=8u ng=2
xsource2 drain2 ibias_dac vdd vdd sg13_lv_pmos w=4u l=8u ng=4
xsource3 drain3 ibias_dac vdd vdd sg13_lv_pmos w=8u l=8u ng=8
xsource4 drain4 ibias_dac vdd vdd sg13_lv_pmos w=16u l=8u ng=16
xsource5 drain5 ibias_dac vdd vdd sg13_lv_pmos w=32u l=8u ng=32

* steering: a set bit into the cascode, a clear bit dumped to vss
* the logic drives each pair of gates with the bit (dump) and its complement (into the cascode)
xon0 steer code0_n drain0 vdd sg13_lv_pmos w=0.3u l=0.13u
xoff0 vss code0 drain0 vdd sg13_lv_pmos w=0.3u l=0.13u
xon1 steer code1_n drain1 vdd sg13_lv_pmos w=0.3u l=0.13u
xoff1 vss code1 drain1 vdd sg13_lv_pmos w=0.3u l=0.13u
xon2 steer code2_n drain2 vdd sg13_lv_pmos w=0.3u l=0.13u
xoff2 vss code2 drain2 vdd sg13_lv_pmos w=0.3u l=0.13u
xon3 steer code3_n drain3 vdd sg13_lv_pmos w=0.3u l=0.13u
xoff3 vss code3 drain3 vdd sg13_lv_pmos w=0.3u l=0.13u
xon4 steer code4_n drain4 vdd sg13_lv_pmos w=0.6u l=0.13u
xoff4 vss code4 drain4 vdd sg13_lv_pmos w=0.6u l=0.13u
xon5 steer code5_n drain5 vdd sg13_lv_pmos w=1u l=0.13u
xoff5 vss code5 drain5 vdd sg13_lv_pmos w=1u l=0.13u

* common source cascode
* the steering node is low impedance, so the switches' capacitance stays off the core's node
xcascode itrim cascode_gate steer vdd sg13_lv_pmos w=4u l=1u
* the gate's bias runs at 4 LSBs: at one LSB its diode's noise reached the input at 3 nV/rtHz
* at 125 C, and a filter capacitor large enough to stop it slewed for 2 us at start-up
xcascode_feed cascode_gate feed_gate vss vss sg13_lv_nmos w=4u l=8u ng=4
xcascode_diode cascode_gate cascode_gate vdd vdd sg13_lv_pmos w=0.6u l=10u
xcascode_filter cascode_gate vdd cap_cmim w=10u l=10u

* NMOS gate for the cascode's feed: eight source units into an eight-unit diode, so the feed
* follows the source LSB
* The DAC only sources; code 32 balances the core's mirror, whose output side sinks 32 LSBs
* more than the pair delivers. A constant sink here had too little room below itrim at fast_hot.
xfeed_source feed_gate ibias_dac vdd vdd sg13_lv_pmos w=8u l=8u ng=8
xfeed_diode feed_gate feed_gate vss vss sg13_lv_nmos w=8u l=8u ng=8

* wire loads
xwire_itrim itrim vss cparasitic c=2f
xwire_steer steer vss cparasitic c=5f
xwire_reference ibias_dac vss cparasitic c=5f
.ends trim_dac
