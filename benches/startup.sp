* start-up after supply ramp and enable

* supply ramps over 0.5 us, enable rises 0.5 us after it
vdd vdd 0 pwl(0 0 0.5u {vdd})
ven en_source 0 pwl(0 0 1u 0 1.0001u {vdd})
ren en_source en 200
vcalp cal_p 0 0
vcaln cal_n 0 0
vdrive drive_source 0 pulse(0 {vdd} 0 100p 100p 13.2333n 26.6667n)
rdrive drive_source drive 200

* trim code 32
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 pwl(0 0 0.5u {vdd})

* readout and filter model
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5 itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n tpp tpn tpcm cal_source
xetf drive tpp tpn tpcm etf phase=35
.include "$ROOT/benches/etf_model.spice"
xwire clk_cco 0 cparasitic c=10f

.save v(clk_cco) v(xcore.xgm.pbias) v(xcore.xgm.nbias) v(vdd) v(en)
.control
* no uic: the operating point at zero supply holds the filter model's heater average at its
* mean duty, as after a long run; uic would start its 100 us self-heating from zero
* 7 us leaves 2 us of record after settling 4 us after enable, the latest seen
tran 100p 7u
wrdata startup.txt v(clk_cco) v(xcore.xgm.pbias) v(en)
.endc
.end
