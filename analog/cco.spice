* current-controlled ring oscillator

.subckt cco vdd vss ccol ring1 ring2 ring3

* three stages between vdd and ccol, NMOS bodies on the substrate
* 10/0.13 and 6.8/0.13 near 20 uA: wide stages dilute the fixed load of wiring and the level
* shifter, so the ring runs at 250 MHz with little voltage and leaves room below ccol; narrower
* stages need less current for 250 MHz, which raises Kvco, but 8/0.13 left the second stage
* 94 mV above saturation at slow_hot, and 6/0.13 its cascode 85 mV
* the NMOS is the wider device because its threshold carries the body effect of ccol
xn1 ring2 ring1 ccol vss sg13_lv_nmos w=10u l=0.13u ng=2
xp1 ring2 ring1 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=2
xn2 ring3 ring2 ccol vss sg13_lv_nmos w=10u l=0.13u ng=2
xp2 ring3 ring2 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=2
xn3 ring1 ring3 ccol vss sg13_lv_nmos w=10u l=0.13u ng=2
xp3 ring1 ring3 vdd vdd sg13_lv_pmos w=6.8u l=0.13u ng=2
.ends cco
