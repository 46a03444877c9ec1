* calibration source

* one inverter for the enable
.subckt cal_source_inv vdd vss a y
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt cal_source vdd vss ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm

* reference at the bias pin
* 32/2 um carries the core's constant-gm bias, about 1.4 to 3.3 uA over the corners
* the bias drops 2 to 3 n u_T across the 34 kOhm rsil string (6 x 400 um), well past the peak of
* I exp(-I R / n u_T), so the source falls where the bias rises: at the slow corners the bias
* is low and rsil high, at the fast corners the reverse, and 77 to 83 nA remain
xreference degenerate ibias_cal vdd vdd sg13_lv_pmos w=32u l=2u ng=8
xdegenerate0 degenerate string1 vss rsil w=0.5u l=400u
xdegenerate1 string1 string2 vss rsil w=0.5u l=400u
xdegenerate2 string2 string3 vss rsil w=0.5u l=400u
xdegenerate3 string3 string4 vss rsil w=0.5u l=400u
xdegenerate4 string4 string5 vss rsil w=0.5u l=400u
xdegenerate5 string5 ibias_cal vss rsil w=0.5u l=400u

* enable
xenable_inv vdd vss en en_bar cal_source_inv

* 80 nA source
* 7.1/2 um sets 80 nA at typical, with the reference's length so that both track; no cascode,
* because the steering node stays within a millivolt of tpcm and a cascode's drain would add
* charge there; switched off at its source when disabled
xsource_enable source_top en_bar vdd vdd sg13_lv_pmos w=1u l=0.13u
xsource steer degenerate source_top vdd sg13_lv_pmos w=7.1u l=2u ng=2

* steering switches
* the logic drives the three gates from flops on one clock edge: cal_p or cal_n in CAL_MODE,
* cal_dump otherwise, so the dump switch cannot glitch on while p and n cross
* two minimum fingers each, so that a half-width dummy is one minimum finger
* the dummies on tpp and tpn, driven in antiphase, take back each switch's channel and overlap charge
xswitch_p tpp cal_p steer vss sg13_lv_nmos w=0.3u l=0.13u
xswitch_n tpn cal_n steer vss sg13_lv_nmos w=0.3u l=0.13u
xswitch_dump tpcm cal_dump steer vss sg13_lv_nmos w=0.3u l=0.13u
xdummy_p tpp cal_n tpp vss sg13_lv_nmos w=0.15u l=0.13u
xdummy_n tpn cal_p tpn vss sg13_lv_nmos w=0.15u l=0.13u

* tpcm device
* a flipped voltage follower: tpcm sits a follower's weak-inversion gate-source drop below a long
* diode's, about 0.17 to 0.32 V over the corners (headroom bench), which splits the first stage's
* room between the input pair and its tail; a few kOhm at 2 uA
* feeds of 0.5 and 2 uA at typical, mirrored from the reference
* the shunt's 1/8 um holds the follower's drain 0.26 to 0.35 V above tpcm, so the follower stays
* saturated at 125 C, where 1/2 um left it 0.05 V
xdiode_feed diode ibias_cal feed_top vdd sg13_lv_pmos w=8u l=2u ng=2
xfollower_feed follow ibias_cal feed_top vdd sg13_lv_pmos w=32u l=2u ng=8
xfeed_enable feed_top en_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
xdiode diode diode vss vss sg13_lv_nmos w=0.3u l=4u
xfollower follow diode tpcm vss sg13_lv_nmos w=60u l=1u ng=12
xshunt tpcm follow vss vss sg13_lv_nmos w=1u l=8u

* wire loads
xwire_steer steer vss cparasitic c=2f
xwire_tpp tpp vss cparasitic c=2f
xwire_tpn tpn vss cparasitic c=2f
xwire_tpcm tpcm vss cparasitic c=5f
xwire_degenerate degenerate vss cparasitic c=5f

.ends
