* core input noise at 1.17 MHz

* supply and enable
vdd vdd 0 {vdd}
ven en 0 {vdd}

* bias outputs: the trim DAC's 25-unit reference diode at ibias_dac, so that the core's bias
* sets it, and the calibration source's held at its 125 C level below vdd, 0.25 to 0.33 V down
xdac_reference ibias_dac ibias_dac vdd vdd sg13_lv_pmos w=25u l=8u ng=25
vcal ibias_cal 0 {vdd-0.3}

* trim DAC at code 32: its sources balance the core's mirror, whose output side sinks 32 LSBs
* more than the pair delivers; here a noiseless source into itrim, set after an operating point
* to the current of a copy of 32 of the DAC's units at the same gate, and the drain of the DAC's
* cascode with its wire on itrim
xunits_copy units_copy ibias_dac vdd vdd sg13_lv_pmos w=32u l=8u ng=32
vunits_copy units_copy 0 0.3
idac vdd itrim dc 0
xdac_load itrim 0 cparasitic c=5f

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
op
let units = vunits_copy#branch
alter idac dc = units
noise v(xcore.ccol) vsig lin 1 1.171875meg 1.171875meg 1
setplot noise1
let input_noise_nv = inoise_spectrum*1e9
print input_noise_nv
print all > contributions.txt
.endc
.end
