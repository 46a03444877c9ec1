* cells for the cost count

.subckt inverter a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends

.subckt buffer a y vdd vss
xfirst a mid vdd vss inverter
xsecond mid y
+ vdd vss inverter
xload y vss cparasitic c=2f
.ends
