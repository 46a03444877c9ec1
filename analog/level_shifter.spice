* level shifter

.subckt level_shifter vdd vss ccol ring1 ring2 ring3 ibias_ls clk_cco

* replica inverter on the ring's rails
* a quarter of a ring stage: its threshold is the reference, for a few uA of extra ring current
xrn vref vref ccol vss sg13_lv_nmos w=0.5u l=0.13u
xrp vref vref vdd vdd sg13_lv_pmos w=1u l=0.13u
xcr vref vss cparasitic c=10f

* differential amplifier
* tail of 30 uA from the bias (ibias_ls); 2/0.13 keeps the ring's load to a few fF
* the load's 0.26 um length gives the gain to pull amp below the first inverter's threshold
* on the small ring swing at fast_hot
xa1 amp ring1 ibias_ls vss sg13_lv_nmos w=2u l=0.13u
xa2 ampd vref ibias_ls vss sg13_lv_nmos w=2u l=0.13u
xa3 ampd ampd vdd vdd sg13_lv_pmos w=2u l=0.26u
xa4 amp ampd vdd vdd sg13_lv_pmos w=2u l=0.26u

* dummy gates load the other two ring nodes alike
xd2 ibias_ls ring2 ibias_ls vss sg13_lv_nmos w=2u l=0.13u
xd3 ibias_ls ring3 ibias_ls vss sg13_lv_nmos w=2u l=0.13u

* tapered inverters to full swing
* a taper of three drives the counter's clock tree input and its wire (about 15 fF)
xi1n s1 amp vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p s1 amp vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n s2 s1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xi2p s2 s1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xi3n clk_cco s2 vss vss sg13_lv_nmos w=4u l=0.13u
xi3p clk_cco s2 vdd vdd sg13_lv_pmos w=8u l=0.13u

* wire loads
xc1 amp vss cparasitic c=2f
xc2 s1 vss cparasitic c=2f
xc3 s2 vss cparasitic c=2f
.ends level_shifter
