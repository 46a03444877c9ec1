* gm stage

.subckt gm_stage vdd vss en inp inn itrim ibias_dac ibias_cal ibias_ls ccol

* constant-gm bias
* beta multiplier: 10 uA a branch, K = 8, rsil sets gm = 1/R; long devices for matching
* rsil of 21 segments of 52 um, about 15 kOhm
xmb1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u
xmb2 pbias nbias nsrc vss sg13_lv_nmos w=16u l=1u ng=2
xrb nsrc vss vss rsil w=0.5u l=52u b=20
xmb3 nbias pbias vdd vdd sg13_lv_pmos w=4u l=2u
xmb4 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u
* start-up: pulls pbias low until nbias rises
* the 0.15/10 pull-up is weak, so xms2 takes nst low once the loop carries current
xms1 nst vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xms2 nst nbias vss vss sg13_lv_nmos w=2u l=0.5u
xms3 pbias nst vss vss sg13_lv_nmos w=0.5u l=0.5u
* bias filter: 1 pF against supply noise on the gates
xcb pbias vdd cap_cmim w=30u l=30u
* enable: off holds pbias at vdd and nbias at vss; minimum switches, they carry no current when on
xmen1 pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xinv1 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv2 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmen2 nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmen3 nst enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias outputs
* trim DAC reference 5 uA, calibration source reference 2 uA, level shifter 30 uA, by width from xmb1
xmo1 ibias_dac nbias vss vss sg13_lv_nmos w=1u l=1u
xmo2 ibias_cal nbias vss vss sg13_lv_nmos w=0.4u l=1u
xmo3 ibias_ls nbias vss vss sg13_lv_nmos w=6u l=1u

* input pair
* 80/0.25 in 20 fingers: 20 um2 a device for flicker, weak inversion at 50 uA for thermal noise
* tail 10x the bias branch, 100 uA
xmtail tail pbias vdd vdd sg13_lv_pmos w=40u l=2u ng=5
xm1 nd inp tail vdd sg13_lv_pmos w=80u l=0.25u ng=20
xm2 itrim inn tail vdd sg13_lv_pmos w=80u l=0.25u ng=20

* mirror load with diode shunt
* the first-stage output is the itrim pin, where the trim current enters
* 88% mirrored, 12% diode at the output: A1 = gm1 (1.88) / (2 (gm_shunt + gds)), about 10,
* a ratio of transconductances that holds over temperature
xm3 nd nd vss vss sg13_lv_nmos w=8.8u l=1u ng=1
xm3s nd nd vss vss sg13_lv_nmos w=1.2u l=1u ng=1
xm4 itrim nd vss vss sg13_lv_nmos w=8.8u l=1u ng=1
xm4s itrim itrim vss vss sg13_lv_nmos w=1.2u l=1u ng=1
xc1 itrim vss cparasitic c=5f
xc2 nd vss cparasitic c=5f

* second stage
* 1.6x the mirror's width at its gate voltage: about 80 uA, cascoded to keep the ring's rail stiff
xm5 n2 itrim vss vss sg13_lv_nmos w=16u l=1u ng=2
xm6 ccol ncas n2 vss sg13_lv_nmos w=10u l=0.5u ng=2
xc3 n2 vss cparasitic c=3f

* cascode bias: 10 uA into a long diode, which splits ccol's room between the second stage and its cascode
xmc1 ncas pbias vdd vdd sg13_lv_pmos w=4u l=2u
xmc2 ncas ncas vss vss sg13_lv_nmos w=0.8u l=4u

* excess-current source into ccol
* 7x the bias, about 70 uA: the ring takes the rest of the second stage's current,
* so the whole small-signal current of the second stage goes into the ring
xmsrc ccol pbias vdd vdd sg13_lv_pmos w=28u l=2u ng=2
xc4 ccol vss cparasitic c=5f
.ends gm_stage
