* unclosed subcircuit
.subckt half a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xhalf in out vdd 0 half
.control
tran 100p 1u
.endc
.end
