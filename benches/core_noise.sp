* core input noise at 1.17 MHz

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias outputs held at their 125 C levels below vdd
* the trim DAC's reference sits 0.37 to 0.45 V down and the calibration source's 0.25 to 0.33 V
vdac ibias_dac 0 {vdd-0.41}
vcal ibias_cal 0 {vdd-0.3}

* trim DAC at code 32: equal source and sink, so no net current,
* and the drains of its two cascodes with their wire on itrim
xdac_load itrim 0 cparasitic c=8f

* core and the counter's clock input
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xclock_load clk_cco 0 cparasitic c=10f

* thermopiles, noiseless: the row excludes their own noise
vcm tpcm 0 0.25
vsig emf tpcm dc 0 ac 1
rtpp emf tpp 8k noisy=0
rtpn tpcm tpn 8k noisy=0

.control
set num_threads=1
noise v(xcore.ccol) vsig lin 1 1.171875meg 1.171875meg 1
setplot noise1
let input_noise_nv = inoise_spectrum*1e9
print input_noise_nv
print all > contributions.txt
.endc
.end
