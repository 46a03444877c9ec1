first stage headroom on the calibration source's tpcm

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/cal_source.spice
.param vdd=1.2
.temp 25

* supply and bias
* ideal sinks for the core's constant-gm bias, 2 uA and 80 uA at 25 C, proportional to absolute temperature
vsupply vdd 0 {vdd}
bbias ibias_cal 0 i={2u*(temper+273.15)/298.15}
btail_bias tail_gate 0 i={80u*(temper+273.15)/298.15}

* normal mode
ven en 0 {vdd}
vcal_p cal_p 0 0
vcal_n cal_n 0 0

xcal vdd 0 ibias_cal en cal_p cal_n tpp tpn tpcm cal_source

* thermopiles
rthermopile_p tpp tpcm 8k
rthermopile_n tpn tpcm 8k

* gm stage first stage at its drawn sizes
xtail_diode tail_gate tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xtail tail tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xpair_p drain_p tpp tail vdd sg13_lv_pmos w=32u l=0.5u ng=8
xpair_n drain_n tpn tail vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmirror_diode drain_p drain_p 0 0 sg13_lv_nmos w=8u l=1u ng=2
xmirror_out drain_n drain_p 0 0 sg13_lv_nmos w=8u l=1u ng=2

* second stage stand-in
* an ideal follower holds the mirror output at the diode's level, as the closed loop does at balance
eloop drain_n_hold 0 drain_p 0 1
rloop drain_n_hold drain_n 1

.control
set num_threads=1
save all @n.xpair_p.nsg13_lv_pmos[vsat] @n.xpair_n.nsg13_lv_pmos[vsat] @n.xtail.nsg13_lv_pmos[vsat] @n.xmirror_out.nsg13_lv_nmos[vsat]
op
let pair_margin = @n.xpair_p.nsg13_lv_pmos[vsat]
if @n.xpair_n.nsg13_lv_pmos[vsat] < pair_margin
  let pair_margin = @n.xpair_n.nsg13_lv_pmos[vsat]
end
let tail_margin = @n.xtail.nsg13_lv_pmos[vsat]
let mirror_margin = @n.xmirror_out.nsg13_lv_nmos[vsat]
let tpcm_v = v(tpcm)
let tail_v = v(tail)
let least_margin = pair_margin
if tail_margin < least_margin
  let least_margin = tail_margin
end
print tpcm_v tail_v pair_margin tail_margin mirror_margin least_margin
.endc

.end
