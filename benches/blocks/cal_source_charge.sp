calibration source steering charge and square wave

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/cal_source.spice
.param vdd=1.2
.temp 25
.param period=853.3333n edge=100p
.option method=gear reltol=1e-4

* supply and bias
* ideal sinks for the core's constant-gm bias, 2 uA and 80 uA at 25 C, proportional to absolute temperature
vsupply vdd 0 {vdd}
bbias ibias_cal 0 i={2u*(temper+273.15)/298.15}
btail_bias tail_gate 0 i={80u*(temper+273.15)/298.15}

* calibration mode: complementary 1.17 MHz drive with 100 ps edges through 500 Ohm
ven en 0 {vdd}
vdrive_p drive_p 0 pulse(0 {vdd} 100n {edge} {edge} {period/2-edge} {period})
vdrive_n drive_n 0 pulse({vdd} 0 100n {edge} {edge} {period/2-edge} {period})
rdrive_p drive_p cal_p 500
rdrive_n drive_n cal_n 500

xcal vdd 0 ibias_cal en cal_p cal_n tpp tpn tpcm cal_source

* thermopiles, sensed at the block's pins
vsense_p tpp tpp_node 0
vsense_n tpn tpn_node 0
rthermopile_p tpp_node tpcm 8k
rthermopile_n tpn_node tpcm 8k

* gm stage first stage as the load on tpp and tpn
xtail_diode tail_gate tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xtail tail tail_gate vdd vdd sg13_lv_pmos w=16u l=1u ng=4
xpair_p drain_p tpp_node tail vdd sg13_lv_pmos w=32u l=0.5u ng=8
xpair_n drain_n tpn_node tail vdd sg13_lv_pmos w=32u l=0.5u ng=8
xmirror_diode drain_p drain_p 0 0 sg13_lv_nmos w=8u l=1u ng=2
xmirror_out drain_n drain_p 0 0 sg13_lv_nmos w=8u l=1u ng=2

* second stage stand-in
* an ideal follower holds the mirror output at the diode's level, as the closed loop does at balance
eloop drain_n_hold 0 drain_p 0 1
rloop drain_n_hold drain_n 1

.control
set num_threads=1
save vsense_p#branch vsense_n#branch tpp_node tpn_node tpcm cal_p cal_n
tran 5p 2.7u 0 20p
echo "transient done"

* third period: cal_p rises at 1806.717 ns and falls at 2233.383 ns
let half = 426.6667e-9
meas tran ion_p avg vsense_p#branch from=2020n to=2230n
meas tran ion_n avg vsense_n#branch from=2450n to=2656n
meas tran qon_p integ vsense_p#branch from=1806.717n to=2233.383n
meas tran qoff_p integ vsense_p#branch from=2233.383n to=2660.05n
meas tran qon_n integ vsense_n#branch from=2233.383n to=2660.05n
meas tran qoff_n integ vsense_n#branch from=1806.717n to=2233.383n
let differential = v(tpp_node) - v(tpn_node)
meas tran vhigh avg differential from=2020n to=2230n
meas tran vlow avg differential from=2450n to=2656n

* charge against the ideal square wave, each edge and each cycle
let rise_p_fc = (qon_p - ion_p * half) * 1e15
let fall_p_fc = qoff_p * 1e15
let rise_n_fc = (qon_n - ion_n * half) * 1e15
let fall_n_fc = qoff_n * 1e15
let cycle_p_fc = rise_p_fc + fall_p_fc
let cycle_n_fc = rise_n_fc + fall_n_fc
let edge_charge_fc = abs(rise_p_fc)
if abs(fall_p_fc) > edge_charge_fc
  let edge_charge_fc = abs(fall_p_fc)
end
if abs(rise_n_fc) > edge_charge_fc
  let edge_charge_fc = abs(rise_n_fc)
end
if abs(fall_n_fc) > edge_charge_fc
  let edge_charge_fc = abs(fall_n_fc)
end
let cal_p_na = ion_p * 1e9
let cal_n_na = ion_n * 1e9
let square_high_mv = vhigh * 1e3
let square_low_mv = vlow * 1e3
let square_amplitude_mv = (vhigh - vlow) / 2 * 1e3
print cal_p_na cal_n_na rise_p_fc fall_p_fc rise_n_fc fall_n_fc cycle_p_fc cycle_n_fc edge_charge_fc square_high_mv square_low_mv square_amplitude_mv
.endc

.end
