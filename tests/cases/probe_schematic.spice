* core in small, schematic

.subckt core vdd vss inp inn out
xgm vdd vss inp inn out ccol stage
xr ccol vss rppd w=1u l=2u
.ends core

.subckt stage vdd vss inp inn out ccol
* pair and tail
xm1 nd inp tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xm2 out inn tail vdd sg13_lv_pmos w=16u l=0.25u ng=4
xmtail tail pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* mirror with a diode shunt
xm3 nd nd vss vss sg13_lv_nmos w=18u l=0.5u ng=2
xm3s nd nd vss vss sg13_lv_nmos w=4.8u l=0.5u
xm4 out nd vss vss sg13_lv_nmos w=18u l=0.5u ng=2
* second stage and cascode
xm5 n2 out vss vss sg13_lv_nmos w=27u l=0.5u ng=3
xm6 ccol ncas n2 vss sg13_lv_nmos w=20u l=0.25u ng=2
* bias
xmb pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u m=2
xcb pbias vdd cap_cmim w=30u l=30u
.ends stage
