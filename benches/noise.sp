* input noise at 1.17 MHz

* supplies and pins
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcalp cal_p 0 0
vcaln cal_n 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 {vdd}

* readout
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5 itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n tpp tpn tpcm cal_source
xload clk_cco 0 cparasitic c=10f

* thermopiles, noiseless: the row excludes their own noise
vsig emf tpcm dc 0 ac 1
rtpp emf tpp 8k noisy=0
rtpn tpcm tpn 8k noisy=0

.control
noise v(xcore.ccol) vsig lin 1 1.171875meg 1.171875meg 1
setplot noise1
let input_noise_nv = inoise_spectrum*1e9
print input_noise_nv
print all > contributions.txt
.endc
.end
