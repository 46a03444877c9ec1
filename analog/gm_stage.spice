* gm stage

.subckt gm_stage vdd vss en inp inn itrim ibias_dac ibias_cal ibias_ls ccol

* constant-gm bias
* beta multiplier: 10 uA a branch, K = 8, rsil sets gm = 1/R; long devices for matching
* the PMOS side is twice as wide as it needs to be, so that the tail keeps 0.1 V above
* saturation at slow_hot, where tpcm sits near 0.28 V
* rsil of 21 segments of 52 um, about 15 kOhm
xmb1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u
xmb2 pbias nbias nsrc vss sg13_lv_nmos w=16u l=1u ng=2
xrb nsrc vss vss rsil w=0.5u l=52u b=20
xmb3 nbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmb4 pbias pbias vdd vdd sg13_lv_pmos w=8u l=2u ng=2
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
* 96/0.25 in 24 fingers: 24 um2 a device for flicker, weak inversion at 50 uA for thermal noise;
* a longer gate at the same area loses a quarter of gm
* tail 10x the bias branch, 100 uA
xmtail tail pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=20
xm1 nd inp tail vdd sg13_lv_pmos w=96u l=0.25u ng=24
xm2 itrim inn tail vdd sg13_lv_pmos w=96u l=0.25u ng=24

* mirror load with diode shunt
* the first-stage output is the itrim pin, where the trim DAC's sources enter
* 94% mirrored, 6% diode: a ratio of transconductances that holds over temperature; with
* the drains' output conductance the gain is about 8 (operating points at slow_hot and
* fast_hot), where a 16% shunt gave about 4; the narrow shunt carries less than its width's
* share, and the gain's time constant at itrim fits the delay at fast_hot now that the trim
* DAC no longer loads itrim with a slow sink
* trim centre: the output side has nine fingers to the diode side's eight, so it sinks an eighth
* more than the pair delivers, about 33 LSBs, and code 32 leaves itrim near the diode's level;
* the tail and the LSB both come from the constant-gm bias, so the centre follows the LSB, and
* its current comes out of the pair's, not the supply. Equal fingers, because a wider finger
* carries more current a micron. A sink in the DAC had too little room below itrim at fast_hot,
* and a source into the diode raised the second stage's current and the power
* 0.5 um gates, as the second stage's, so that its current follows the mirror's over corners
xm3 nd nd vss vss sg13_lv_nmos w=38.4u l=0.5u ng=8
xm3s nd nd vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1
xm4 itrim nd vss vss sg13_lv_nmos w=43.2u l=0.5u ng=9
xm4s itrim itrim vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1

* second stage
* 1.6x the mirror's width: about 85 uA at typical, 3.3 times the ring's current at code 32
* the cascode runs in weak inversion, so it needs only about 4 U_T above saturation under ccol
xm5 n2 itrim vss vss sg13_lv_nmos w=64u l=0.5u ng=8
xm6 ccol ncas n2 vss sg13_lv_nmos w=80u l=0.25u ng=8

* source into ccol from a replica of the second stage
* an eighth of the second stage and its cascode, its gate on the mirror's diode, which sits
* where itrim sits at the trim centre with no offset; the PMOS mirror returns 5.6 times the
* replica's current, so the ring's DC current is three tenths of the second stage's at every
* corner and only mismatch and offset are left to the trim; 3 um fingers in the diode against
* 2.8 um in the source
* Kvco is the first-stage gain times the second stage's gm times the ring's frequency over the
* current it needs; a smaller ring needs less, but its wiring, about 17 fF a node once drawn,
* does not shrink with it, and a smaller ring needs more voltage under the room of ccol
xm5r nrep nd vss vss sg13_lv_nmos w=8u l=0.5u ng=1
xm6r prep ncas nrep vss sg13_lv_nmos w=10u l=0.25u ng=1
xmpr prep prep vdd vdd sg13_lv_pmos w=3u l=1u ng=1
xmsrc ccol prep vdd vdd sg13_lv_pmos w=16.8u l=1u ng=6

* cascode gate from ccol's room
* two equal PMOS diodes, each in its own well, halve ccol; a PMOS follower lifts the half by
* about the cascode's gate-source voltage, so the second stage and its cascode split ccol's room
* evenly over temperature, where a gate bias from vss rises with U_T and overruns the cascode's
* share at 125 C; the diodes draw well under a microamp from ccol
xmh1 half half ccol ccol sg13_lv_pmos w=1u l=2u
xmh2 vss vss half half sg13_lv_pmos w=1u l=2u
xmf vss half ncas ncas sg13_lv_pmos w=12u l=0.5u
xmfs ncas pbias vdd vdd sg13_lv_pmos w=1.6u l=2u
.ends gm_stage
