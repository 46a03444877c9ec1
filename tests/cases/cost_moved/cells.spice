* one buffer of two inverters
.subckt moved_buffer a y vdd vss
xp1 mid a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn1 mid a vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 y mid vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xn2 y mid vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
