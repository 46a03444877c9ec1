* current-controlled ring oscillator

.subckt cco vdd vss ccol ring1 ring2 ring3

* three stages between vdd and ccol, NMOS bodies on the substrate
* 2/0.13 and 4/0.13: about 250 MHz at 12 uA with the level shifter's gate on each node,
* and minimum length keeps the ring's voltage, and so ccol's room below it, small
xn1 ring2 ring1 ccol vss sg13_lv_nmos w=2u l=0.13u
xp1 ring2 ring1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 ring3 ring2 ccol vss sg13_lv_nmos w=2u l=0.13u
xp2 ring3 ring2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xn3 ring1 ring3 ccol vss sg13_lv_nmos w=2u l=0.13u
xp3 ring1 ring3 vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire loads
xc1 ring1 ccol cparasitic c=1f
xc2 ring2 ccol cparasitic c=1f
xc3 ring3 ccol cparasitic c=1f
.ends cco
