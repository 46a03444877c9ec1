calibration source steering charge and square wave

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../analog/gm_stage.spice
.include ../../analog/cco.spice
.include ../../analog/level_shifter.spice
.include ../../analog/core.spice
.include ../../analog/trim_dac.spice
.include ../../analog/cal_source.spice
.param vdd=1.2
.temp 25
.param period=853.3333n edge=100p
.option method=gear reltol=1e-4

* supply, and the core as the bias and the load on tpp and tpn, trim code 32, ring running
vsupply vdd 0 {vdd}
xcore vdd 0 en tpp_node tpn_node itrim ibias_dac ibias_cal clk_cco core
xwire clk_cco 0 cparasitic c=10f
.ic v(xcore.ring1)=0.9 v(xcore.ring2)=0.7
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
vcode0_n code0_n 0 {vdd}
vcode1_n code1_n 0 {vdd}
vcode2_n code2_n 0 {vdd}
vcode3_n code3_n 0 {vdd}
vcode4_n code4_n 0 {vdd}
vcode5_n code5_n 0 0

* calibration mode: complementary 1.17 MHz drive with 100 ps edges through 500 Ohm, dump held off
ven en 0 {vdd}
vdrive_p drive_p 0 pulse(0 {vdd} 100n {edge} {edge} {period/2-edge} {period})
vdrive_n drive_n 0 pulse({vdd} 0 100n {edge} {edge} {period/2-edge} {period})
rdrive_p drive_p cal_p 500
rdrive_n drive_n cal_n 500
vcal_dump cal_dump 0 0

xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source

* thermopiles, sensed at the block's pins
vsense_p tpp tpp_node 0
vsense_n tpn tpn_node 0
rthermopile_p tpp_node tpcm 8k
rthermopile_n tpn_node tpcm 8k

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
* what moves the calibration phase is the charge into tpp less the charge into tpn at the same
* edge: at the edge where cal_p rises cal_n falls, and the reverse; a charge common to both
* goes to tpcm's loop
let diff_p_rising_fc = rise_p_fc - fall_n_fc
let diff_p_falling_fc = fall_p_fc - rise_n_fc
let diff_edge_charge_fc = abs(diff_p_rising_fc)
if abs(diff_p_falling_fc) > diff_edge_charge_fc
  let diff_edge_charge_fc = abs(diff_p_falling_fc)
end
let cal_p_na = ion_p * 1e9
let cal_n_na = ion_n * 1e9
let square_high_mv = vhigh * 1e3
let square_low_mv = vlow * 1e3
let square_amplitude_mv = (vhigh - vlow) / 2 * 1e3
print cal_p_na cal_n_na rise_p_fc fall_p_fc rise_n_fc fall_n_fc cycle_p_fc cycle_n_fc edge_charge_fc diff_p_rising_fc diff_p_falling_fc diff_edge_charge_fc square_high_mv square_low_mv square_amplitude_mv
.endc

.end
