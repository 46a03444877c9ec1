* electro-thermal filter thermopile noise

.include ../etf_model.spice

.param vdd=1.2
.param period={1/1.171875meg}
.temp 125

* drive
vdrive source 0 pulse(0 {vdd} 10n 100p 100p {period/2 - 100p} {period}) ac 1
rdrive source drive 50
cdrive drive 0 5f

* thermopile common mode
vcm tpcm 0 0.35

* filters with and without thermopile noise
xnoisy drive pnoisy nnoisy tpcm etf phase=-1
xquiet drive pquiet nquiet tpcm etf phase=-1 noisy=0

.control
set num_threads=1

* noise of both thermopiles at 1.17 MHz
* Expect sqrt(4 k T 16k), 18.75 nV/rtHz at 125 C, and nothing with noisy=0.
noise v(pnoisy, nnoisy) vdrive lin 1 1.171875meg 1.171875meg
let etf_noise_nv = 1e9*onoise_spectrum
print etf_noise_nv
noise v(pquiet, nquiet) vdrive lin 1 1.171875meg 1.171875meg
let etf_quiet_noise_nv = 1e9*onoise_spectrum
print etf_quiet_noise_nv
.endc

.end
