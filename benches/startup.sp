* start-up after supply ramp and enable

* supply ramps over 0.3 us, enable rises 0.1 us after it
vdd vdd 0 pwl(0 0 0.3u {vdd})
ven en_source 0 pwl(0 0 0.4u 0 0.4001u {vdd})
ren en_source en 200
vcalp cal_p 0 0
vcaln cal_n 0 0
vcaldump cal_dump 0 pwl(0 0 0.3u {vdd})
vdrive drive_source 0 pulse(0 {vdd} 0 100p 100p 13.2333n 26.6667n)
rdrive drive_source drive 200

* trim code 32
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 pwl(0 0 0.3u {vdd})
vcode0_n code0_n 0 pwl(0 0 0.3u {vdd})
vcode1_n code1_n 0 pwl(0 0 0.3u {vdd})
vcode2_n code2_n 0 pwl(0 0 0.3u {vdd})
vcode3_n code3_n 0 pwl(0 0 0.3u {vdd})
vcode4_n code4_n 0 pwl(0 0 0.3u {vdd})
vcode5_n code5_n 0 0

* readout and filter model
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source
xetf drive tpp tpn tpcm etf phase=35
.include "$ROOT/benches/etf_model.spice"
xwire clk_cco 0 cparasitic c=10f

.save v(clk_cco) v(xcore.xgm.pbias) v(xcore.xgm.nbias) v(vdd) v(en)
.control
* no uic: the operating point at zero supply holds the filter model's heater average at its
* mean duty, as after a long run; uic would start its 100 us self-heating from zero
* 2.8 us leaves 1.24 us of record after settling 1.16 us after enable, the latest over the corners
* (slow_cold, signoff sim of the start-up bench with the enable at 0.6 us); the measurement fails
* a record that ends less than 1 us after settling, and the final value is the average of the
* record's last 0.8 us
tran 100p 2.8u
wrdata startup.txt v(clk_cco) v(xcore.xgm.pbias) v(en)
.endc
.end
