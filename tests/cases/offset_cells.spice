* cells for the input offset tests

.subckt stage vdd vss inp inn out
* pair
xm1 nd inp tail vdd sg13_lv_pmos w=80u l=0.25u ng=20
xm2 out inn tail vdd sg13_lv_pmos
+ w=80u l=0.25u ng=20
* mirror and shunts
xm3 nd nd vss vss sg13_lv_nmos w=8.8u l=1u
xm3s nd nd vss vss sg13_lv_nmos w=1.2u l=1u
xm4 out nd vss vss sg13_lv_nmos w=8.8u l=1u ng=1 m=2
xm4s out out vss vss sg13_lv_nmos w=1.2e-6 l=1e-6
xbad out out vss vss sg13_lv_nmos w=1.2x l=1u
xnosize out out vss vss sg13_lv_nmos l=1u
xr out vss vss rsil w=0.5u l=52u b=20
.ends stage

.subckt top vdd vss inp inn out
xstage vdd vss inp inn out stage
.ends top
