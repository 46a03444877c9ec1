* electro-thermal filter response

.include ../etf_model.spice

.param vdd=1.2
.param period={1/1.171875meg}
.param edge=100p
.param start=10n

* drive at 1.17 MHz and at 37.5 MHz
* The 50 ohm source and 5 fF gate load move the edge by 0.25 ps, 1e-4 deg.
vdrive source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
rdrive source drive 50
cdrive drive 0 5f
vfast sourcefast 0 pulse(0 {vdd} {start} {edge} {edge} {period/64 - edge} {period/32})
rfast sourcefast drivefast 50
cfast drivefast 0 5f

* thermopile common mode
vcm tpcm 0 0.35

* filters
* Outputs are left open, so the figures are the model's own EMF. The last two start
* with the heater off (duty=0) and a self-heating time of 1 us, so the offset that
* builds up settles within the run.
xphase35 drive p35 n35 tpcm etf phase=35
xphase60 drive p60 n60 tpcm etf phase=60
xlaw drive plaw nlaw tpcm etf phase=-1
xheat drive pheat nheat tpcm etf phase=35 duty=0 theat=1u
xheatfast drivefast pfast nfast tpcm etf phase=35 duty=0 theat=1u

.control
set num_threads=1

* window of two periods after two settling periods
* Sample 4096 points a period and stop one sample short, so each mean is an exact
* Fourier bin. The window starts at a drive edge's 50 percent point.
let t_period = 1/1.171875e6
let t_step = t_period/4096
let t_start = 10e-9 + 50e-12 + 2*t_period
let t_stop = t_start + 2*t_period - t_step
let omega = 2*pi*1.171875e6

* typical temperature
option temp=25
tran $&t_step $&t_stop $&t_start 0.2n
linearize v(p35) v(n35) v(p60) v(n60) v(plaw) v(nlaw)
let angle = omega*(time - t_start)

* fundamental at 35 and 60 deg
let signal = v(p35) - v(n35)
let in_phase = 2*mean(signal*sin(angle))
let quadrature = 2*mean(signal*cos(angle))
let etf_phase35_deg = atan(-quadrature/in_phase)*180/pi
let etf_amplitude35_mvpp = 2e3*sqrt(in_phase^2 + quadrature^2)
let etf_offset_mv = 1e3*mean(signal)
let signal = v(p60) - v(n60)
let in_phase = 2*mean(signal*sin(angle))
let quadrature = 2*mean(signal*cos(angle))
let etf_phase60_deg = atan(-quadrature/in_phase)*180/pi
let etf_amplitude60_mvpp = 2e3*sqrt(in_phase^2 + quadrature^2)
print etf_phase35_deg etf_amplitude35_mvpp etf_phase60_deg etf_amplitude60_mvpp
print etf_offset_mv

* third harmonic at 35 deg, relative to the fundamental
let signal = v(p35) - v(n35)
let in_phase = 2*mean(signal*sin(3*angle))
let quadrature = 2*mean(signal*cos(3*angle))
let etf_third35_ratio = 2e3*sqrt(in_phase^2 + quadrature^2)/etf_amplitude35_mvpp
print etf_third35_ratio

* temperature law at 25 C
let signal = v(plaw) - v(nlaw)
let in_phase = 2*mean(signal*sin(angle))
let quadrature = 2*mean(signal*cos(angle))
let etf_law_phase_25c_deg = atan(-quadrature/in_phase)*180/pi
let etf_law_amplitude_25c_mvpp = 2e3*sqrt(in_phase^2 + quadrature^2)
print etf_law_phase_25c_deg etf_law_amplitude_25c_mvpp

* temperature law at -40 C
option temp=-40
tran $&t_step $&t_stop $&t_start 0.2n
linearize v(plaw) v(nlaw)
let angle = omega*(time - t_start)
let signal = v(plaw) - v(nlaw)
let in_phase = 2*mean(signal*sin(angle))
let quadrature = 2*mean(signal*cos(angle))
let etf_law_phase_m40c_deg = atan(-quadrature/in_phase)*180/pi
let etf_law_amplitude_m40c_mvpp = 2e3*sqrt(in_phase^2 + quadrature^2)
print etf_law_phase_m40c_deg etf_law_amplitude_m40c_mvpp

* temperature law at 125 C
option temp=125
tran $&t_step $&t_stop $&t_start 0.2n
linearize v(plaw) v(nlaw)
let angle = omega*(time - t_start)
let signal = v(plaw) - v(nlaw)
let in_phase = 2*mean(signal*sin(angle))
let quadrature = 2*mean(signal*cos(angle))
let etf_law_phase_125c_deg = atan(-quadrature/in_phase)*180/pi
let etf_law_amplitude_125c_mvpp = 2e3*sqrt(in_phase^2 + quadrature^2)
print etf_law_phase_125c_deg etf_law_amplitude_125c_mvpp

* offsets 14 us after a cold start, at 1.17 and 37.5 MHz
* Squared edges shorten each heat pulse by a third of the edge time, so the offset at
* 37.5 MHz settles 0.25 percent below the one at 1.17 MHz.
option temp=25
let t_step = t_period/2048
let t_start = 10e-9 + 50e-12 + 16*t_period
let t_stop = t_start + 4*t_period - t_step
tran $&t_step $&t_stop $&t_start 0.5n
linearize v(pheat) v(nheat) v(pfast) v(nfast)
let angle = omega*(time - t_start)
let signal = v(pheat) - v(nheat)
let etf_heated_offset_mv = 1e3*mean(signal)
let signal = v(pfast) - v(nfast)
let etf_heated_fast_offset_mv = 1e3*mean(signal)
let in_phase = 2*mean(signal*sin(32*angle))
let quadrature = 2*mean(signal*cos(32*angle))
let etf_fast_amplitude_uvpp = 2e6*sqrt(in_phase^2 + quadrature^2)
print etf_heated_offset_mv etf_heated_fast_offset_mv etf_fast_amplitude_uvpp
.endc

.end
