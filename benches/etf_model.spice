* electro-thermal filter model

.subckt etf drive tpp tpn tpcm phase=35 amplitude=1.3m rtp=8k fdrive=1.171875meg
+ offset=0.3m vdrive={vdd} duty=0.5 theat=100u noisy=1

* temperature law
.param law_slope={25/(pwr(398.15, 0.98) - pwr(233.15, 0.98))}
.param law_intercept={35 - law_slope*pwr(233.15, 0.98)}

* thermal node scale
.param cthermal=1n

* lag of each of three sections
* A phase below zero selects the temperature law phi = a + b * T^0.98 (T in kelvin)
* through 35 deg at -40 C and 60 deg at 125 C. It reads temper in this B-source, not in
* a .param, so it follows .temp and "option temp" without re-parsing.
blag lag 0 v = ((phase < 0) ? (law_intercept + law_slope*pwr(temper + 273.15, 0.98)) : phase)*pi/540

* heater power
* Hold the heater at its mean duty in the operating point, as after a long run, so the
* thermal nodes and the average start settled. The chain still settles from its mean
* to the periodic state within the drive's first period, so read from the second on.
bheat heat 0 v = (time > 0) ? pwr(min(max(v(drive)/vdrive, 0), 1), 2) : duty

* thermal low-pass chain
* Each section has tau = tan(lag)/(2 pi fdrive), so three give exactly phase at fdrive.
* The floor on lag keeps the first operating-point iteration, with lag still 0, finite.
bsection1 0 thermal1 i = cthermal*(v(heat) - v(thermal1))*2*pi*fdrive/tan(max(v(lag), 1u))
cthermal1 thermal1 0 {cthermal}
bsection2 0 thermal2 i = cthermal*(v(thermal1) - v(thermal2))*2*pi*fdrive/tan(max(v(lag), 1u))
cthermal2 thermal2 0 {cthermal}
bsection3 0 thermal3 i = cthermal*(v(thermal2) - v(thermal3))*2*pi*fdrive/tan(max(v(lag), 1u))
cthermal3 thermal3 0 {cthermal}

* heater power averaged by two sections of theat and a notch at fdrive
* The notch removes the fundamental exactly, so the DC self-heating term adds nothing
* to the fundamental's phase or amplitude. Keep theat long, as the die's own heating
* is, so the term drifts too little over a few periods to move a reading. It settles
* to 1 percent of a change of duty in 7 * theat. Avoid a delay line here, because
* ngspice's line costs time that grows with the square of the run.
bslow1 0 slow1 i = cthermal*(v(heat) - v(slow1))/theat
cslow1 slow1 0 {cthermal}
bslow2 0 slow2 i = cthermal*(v(slow1) - v(slow2))/theat
cslow2 slow2 0 {cthermal}
bband 0 band i = cthermal*2*pi*fdrive*(v(slow2) - v(low) - v(band))
cband band 0 {cthermal}
blow 0 low i = cthermal*2*pi*fdrive*v(band)
clow low 0 {cthermal}
baverage average 0 v = v(slow2) - v(band)

* differential signal in millivolts
* Remove the chain's mean, then scale its fundamental, 4/pi * cos^3(lag) peak-to-peak
* for a 0/1 heater, to amplitude, and add offset per 50 percent of heater duty.
bsignal signal 0 v = 1k*(amplitude*pi/(4*pwr(cos(v(lag)), 3))*(v(thermal3) - v(average)) + 2*offset*v(average))

* thermopiles
* Set noisy=0 for a .noise run that excludes the thermopiles.
bemfp emfp tpcm v = 0.5m*v(signal)
rtpp emfp tpp {rtp} noisy={noisy}
bemfn emfn tpcm v = -0.5m*v(signal)
rtpn emfn tpn {rtp} noisy={noisy}

.ends etf
