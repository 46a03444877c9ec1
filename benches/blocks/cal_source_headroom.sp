first stage headroom on the calibration source's tpcm

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/gm_stage.spice
.include ../../analog/cco.spice
.include ../../analog/level_shifter.spice
.include ../../analog/core.spice
.include ../../analog/trim_dac.spice
.include ../../analog/cal_source.spice
.param vdd=1.2
.temp 25
.option method=gear reltol=1e-4

* supply, normal mode, trim code 32
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vcal_p cal_p 0 0
vcal_n cal_n 0 0
vcal_dump cal_dump 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vcode0_n code0_n 0 {vdd}
vcode1_n code1_n 0 {vdd}
vcode2_n code2_n 0 {vdd}
vcode3_n code3_n 0 {vdd}
vcode4_n code4_n 0 {vdd}
vcode5_n code5_n 0 0

* readout on the thermopiles
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source
xwire clk_cco 0 cparasitic c=10f
rthermopile_p tpp tpcm 8k
rthermopile_n tpn tpcm 8k

.control
set num_threads=1
op

* margins above the model's saturation voltage
let sat_pair1 = abs(@n.xcore.xgm.xm1.nsg13_lv_pmos[vdss])
let sat_pair2 = abs(@n.xcore.xgm.xm2.nsg13_lv_pmos[vdss])
let sat_tail = abs(@n.xcore.xgm.xmtail.nsg13_lv_pmos[vdss])
let sat_follower = abs(@n.xcal.xfollower.nsg13_lv_nmos[vdss])
let pair1 = v(xcore.xgm.tail) - v(xcore.xgm.nd) - sat_pair1
let pair2 = v(xcore.xgm.tail) - v(itrim) - sat_pair2
let pair_margin = (pair1 lt pair2) * pair1 + (pair1 ge pair2) * pair2
let tail_margin = v(vdd) - v(xcore.xgm.tail) - sat_tail
let follower_margin = v(xcal.follow) - v(tpcm) - sat_follower
let tpcm_v = v(tpcm)
let tail_v = v(xcore.xgm.tail)
print tpcm_v tail_v pair_margin tail_margin follower_margin
.endc

.end
