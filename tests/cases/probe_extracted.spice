* core, extracted by Magic
.subckt core vdd vss inp inn out
X0 xgm_tail inp xgm_nd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X1 xgm_nd inp xgm_tail vdd sg13_lv_pmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X2 xgm_tail inp xgm_nd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X3 xgm_tail inp xgm_nd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X4 out inn xgm_tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0 m=2
X5 out inn xgm_tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X6 out inn xgm_tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.25u pre_layout=0
X7 vdd xgm_pbias xgm_tail vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X8 xgm_tail xgm_pbias vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X9 xgm_nd xgm_nd vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X10 xgm_nd xgm_nd vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X11 vss xgm_nd xgm_nd vss sg13_lv_nmos ad=1.632p pd=10.28u as=1.632p ps=10.28u w=4.8u l=0.5u pre_layout=0
X12 out xgm_nd vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X13 out xgm_nd vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X14 xgm_n2 out vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X15 vss out xgm_n2 vss sg13_lv_nmos ad=1.71p pd=9.38u as=3.06p ps=18.68u w=9u l=0.5u pre_layout=0
X16 xgm_n2 out vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X17 ccol xgm_ncas xgm_n2 vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
X18 ccol xgm_ncas xgm_n2 vss sg13_lv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.25u pre_layout=0
X19 xgm_pbias xgm_pbias vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X20 xgm_pbias xgm_pbias vdd vdd sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=2u pre_layout=0
X21 xgm_pbias vdd cap_cmim l=30u w=30u
X22 ccol vss rppd l=2u w=1u
X23 vss vss vss vss sg13_lv_nmos ad=3.06p pd=18.68u as=0 ps=0 w=9u l=0.5u pre_layout=0
C0 xgm_n2 vss 1.2e-15
C1 xgm_nd out 3.1e-16
.ends core
