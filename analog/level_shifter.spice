* level shifter

.subckt level_shifter vdd vss ccol ring1 ring2 ring3 ibias_ls clk_cco

* replica inverter on the ring's rails
* an eighth of a ring stage with the same NMOS to PMOS ratio, so its threshold sits at the
* ring's crossing point; it adds about 2 uA of static ring current
xrn vref vref ccol vss sg13_lv_nmos w=1.5u l=0.13u
xrp vref vref vdd vdd sg13_lv_pmos w=1u l=0.13u

* differential amplifier
* tail of 30 uA from the bias (ibias_ls), which keeps clk_cco toggling up to about 800 MHz at slow_cold;
* 1/0.13 inputs load the ring with a few fF; smaller inputs swing amp lower at fast_hot but
* leave them on at the ring's low level at slow_cold, which stalls clk_cco
* the load's 0.26 um length gives the gain that amp needs to cross the first inverter's threshold
xa1 amp ring1 ibias_ls vss sg13_lv_nmos w=1u l=0.13u
xa2 ampd vref ibias_ls vss sg13_lv_nmos w=1u l=0.13u
xa3 ampd ampd vdd vdd sg13_lv_pmos w=2u l=0.26u
xa4 amp ampd vdd vdd sg13_lv_pmos w=2u l=0.26u

* dummy gates load the other two ring nodes alike
xd2 ibias_ls ring2 ibias_ls vss sg13_lv_nmos w=1u l=0.13u
xd3 ibias_ls ring3 ibias_ls vss sg13_lv_nmos w=1u l=0.13u

* tapered inverters to full swing
* the first inverter's 2/0.5 ratio lifts its threshold toward the middle of amp's swing, which sits
* high at fast_hot; a larger ratio evens the duty cycle there but stops clk_cco above 700 MHz
* a taper of three drives the counter's clock tree input and its wire (about 15 fF)
xi1n s1 amp vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p s1 amp vdd vdd sg13_lv_pmos w=2u l=0.13u
xi2n s2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xi2p s2 s1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xi3n clk_cco s2 vss vss sg13_lv_nmos w=4u l=0.13u
xi3p clk_cco s2 vdd vdd sg13_lv_pmos w=8u l=0.13u
.ends level_shifter
