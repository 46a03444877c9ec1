core transient of 1 us, for timing

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/gm_stage.spice
.include ../../analog/cco.spice
.include ../../analog/level_shifter.spice
.include ../../analog/core.spice
.include ../../analog/trim_dac.spice
.include ../../analog/cal_source.spice
.include ../../benches/etf_model.spice
.param vdd=1.2
.temp 25
.option method=gear reltol=1e-3

* supply, enable, drive and trim code 32
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdrive drive_source 0 pulse(0 {vdd} 0 100p 100p 426.57n 853.33n)
rdrive drive_source drive 200
vcalp cal_p 0 0
vcaln cal_n 0 0
vcaldump cal_dump 0 {vdd}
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

* readout and filter model
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source
xetf drive tpp tpn tpcm etf phase=35
xwire clk_cco 0 cparasitic c=10f
.ic v(xcore.ring1)=0.9 v(xcore.ring2)=0.7

.save v(clk_cco)
.control
set num_threads=1
tran 100p 1u
meas tran edges_counted trig v(clk_cco) val=0.6 rise=1 targ v(clk_cco) val=0.6 rise=101
let mean_mhz = 100 / edges_counted / 1e6
print mean_mhz
rusage totaltime
.endc
.end
