* headroom of the gm stage

* supplies and pins, trim code 32, normal mode
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcalp cal_p 0 0
vcaln cal_n 0 0
vdrive drive_source 0 pulse(0 {vdd} 0 100p 100p 426.57n 853.33n)
rdrive drive_source drive 200
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}

* readout and filter model
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5 itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n tpp tpn tpcm cal_source
xetf drive tpp tpn tpcm etf phase=35
.include "$ROOT/benches/etf_model.spice"
xwire clk_cco 0 cparasitic c=10f
.ic v(xcore.ring1)=0.9 v(xcore.ring2)=0.7

.control
* saturation voltages at the operating point
op
let sat_pair1 = abs(@n.xcore.xgm.xm1.nsg13_lv_pmos[vdss])
let sat_pair2 = abs(@n.xcore.xgm.xm2.nsg13_lv_pmos[vdss])
let sat_tail = abs(@n.xcore.xgm.xmtail.nsg13_lv_pmos[vdss])
let sat_stage2 = abs(@n.xcore.xgm.xm5.nsg13_lv_nmos[vdss])
let sat_cascode = abs(@n.xcore.xgm.xm6.nsg13_lv_nmos[vdss])
let pair1 = v(xcore.xgm.tail) - v(xcore.xgm.nd) - sat_pair1
let pair2 = v(xcore.xgm.tail) - v(itrim) - sat_pair2
let pair_margin = (pair1 lt pair2) * pair1 + (pair1 ge pair2) * pair2
let tail_margin = v(vdd) - v(xcore.xgm.tail) - sat_tail
print v(tpcm) pair_margin tail_margin

* second stage with the ring running
tran 100p 300n
meas tran column avg v(xcore.ccol) from=150n to=300n
meas tran source2 avg v(xcore.xgm.n2) from=150n to=300n
let stage2_margin = source2 - op1.sat_stage2
let cascode_margin = column - source2 - op1.sat_cascode
print stage2_margin cascode_margin
.endc
.end
