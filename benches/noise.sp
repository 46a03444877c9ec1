* input noise at 1.17 MHz

* supplies and pins; the trim code pins follow from the trim search
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcalp cal_p 0 0
vcaln cal_n 0 0
vcaldump cal_dump 0 {vdd}

* readout
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source
xload clk_cco 0 cparasitic c=10f

* thermopiles, noiseless: the row excludes their own noise
vsig emf tpcm dc 0 ac 1
rtpp emf tpp 8k noisy=0
rtpn tpcm tpn 8k noisy=0
