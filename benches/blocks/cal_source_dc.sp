calibration source currents in each mode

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
.option method=gear reltol=1e-4

* supply, and the core's constant-gm bias as the sink at ibias_cal, trim code 32
vsupply vdd 0 {vdd}
xcore vdd 0 en tpp_node tpn_node itrim ibias_dac ibias_core clk_cco core
vsense_bias ibias_cal ibias_core 0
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
xwire clk_cco 0 cparasitic c=10f

* control pins, set by mode parameters
.param enable=1 select_p=0 select_n=0
ven en 0 {vdd*enable}
vcal_p cal_p 0 {vdd*select_p}
vcal_n cal_n 0 {vdd*select_n}
vcal_dump cal_dump 0 {vdd*(1-select_p)*(1-select_n)}

* thermopiles, 8 kOhm each, with current sense at the block's pins; the core's input pair beyond
vsense_p tpp tpp_node 0
vsense_n tpn tpn_node 0
rthermopile_p tpp_node tpcm 8k
rthermopile_n tpn_node tpcm 8k

* tpcm impedance probe, a unit ac current
itest 0 tpcm dc 0 ac 1

* the block's own supply, sensed apart from the core's
vsense_supply vdd vdd_cal 0
xcal vdd_cal 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source

.control
set num_threads=1

* p mode
alterparam select_p=1
alterparam select_n=0
reset
op
let p_tpp = vsense_p#branch
let p_tpn = vsense_n#branch
let p_tpcm = v(tpcm)
let p_supply = vsense_supply#branch
echo "p mode: tpp $&p_tpp A, tpn $&p_tpn A, tpcm $&p_tpcm V, supply $&p_supply A"
set p_tpp = "$&p_tpp"
set p_tpn = "$&p_tpn"
set p_tpcm = "$&p_tpcm"
set p_supply = "$&p_supply"

* n mode
alterparam select_p=0
alterparam select_n=1
reset
op
let n_tpp = vsense_p#branch
let n_tpn = vsense_n#branch
let n_tpcm = v(tpcm)
let n_supply = vsense_supply#branch
echo "n mode: tpp $&n_tpp A, tpn $&n_tpn A, tpcm $&n_tpcm V, supply $&n_supply A"
set n_tpp = "$&n_tpp"
set n_tpn = "$&n_tpn"
set n_tpcm = "$&n_tpcm"
set n_supply = "$&n_supply"

* normal mode, current dumped into tpcm
alterparam select_p=0
alterparam select_n=0
reset
op
let normal_tpp = vsense_p#branch
let normal_tpn = vsense_n#branch
let normal_tpcm = v(tpcm)
let normal_headroom = v(xcal.follow) - v(tpcm)
let normal_bias = vsense_bias#branch
let normal_supply = vsense_supply#branch
echo "normal mode: tpp $&normal_tpp A, tpn $&normal_tpn A, tpcm $&normal_tpcm V, supply $&normal_supply A"
set normal_tpp = "$&normal_tpp"
set normal_tpn = "$&normal_tpn"
set normal_tpcm = "$&normal_tpcm"
set normal_supply = "$&normal_supply"
set normal_headroom = "$&normal_headroom"
set normal_bias = "$&normal_bias"

* tpcm impedance in normal mode
ac lin 1 1e3 1e3
let impedance = abs(v(tpcm))
set tpcm_ohm_dc = "$&impedance"
ac lin 1 1.171875e6 1.171875e6
let impedance = abs(v(tpcm))
set tpcm_ohm_drive = "$&impedance"

* disabled, with cal_p high
alterparam enable=0
alterparam select_p=1
reset
op
let off_tpp = vsense_p#branch
let off_tpn = vsense_n#branch
echo "disabled: tpp $&off_tpp A, tpn $&off_tpn A"
set off_tpp = "$&off_tpp"
set off_tpn = "$&off_tpn"

* figures
let cal_p_na = $p_tpp * 1e9
let cal_n_na = $n_tpn * 1e9
let cal_low_na = cal_p_na
if cal_n_na < cal_low_na
  let cal_low_na = cal_n_na
end
let cal_high_na = cal_p_na
if cal_n_na > cal_high_na
  let cal_high_na = cal_n_na
end
let idle_side_na = abs($p_tpn) * 1e9
if abs($n_tpp) * 1e9 > idle_side_na
  let idle_side_na = abs($n_tpp) * 1e9
end
let normal_leak_na = abs($normal_tpp) * 1e9
if abs($normal_tpn) * 1e9 > normal_leak_na
  let normal_leak_na = abs($normal_tpn) * 1e9
end
let disabled_leak_na = abs($off_tpp) * 1e9
if abs($off_tpn) * 1e9 > disabled_leak_na
  let disabled_leak_na = abs($off_tpn) * 1e9
end
let tpcm_v = $normal_tpcm
let follower_headroom_v = $normal_headroom
let bias_ua = $normal_bias * 1e6
let tpcm_mode_shift_mv = abs($p_tpcm - $normal_tpcm) * 1e3
if abs($n_tpcm - $normal_tpcm) * 1e3 > tpcm_mode_shift_mv
  let tpcm_mode_shift_mv = abs($n_tpcm - $normal_tpcm) * 1e3
end
let supply_ua = $normal_supply * 1e6
let supply_mode_shift_na = abs($p_supply - $normal_supply) * 1e9
if abs($n_supply - $normal_supply) * 1e9 > supply_mode_shift_na
  let supply_mode_shift_na = abs($n_supply - $normal_supply) * 1e9
end
let tpcm_kohm_dc = $tpcm_ohm_dc / 1e3
let tpcm_kohm_drive = $tpcm_ohm_drive / 1e3
print bias_ua cal_p_na cal_n_na cal_low_na cal_high_na idle_side_na normal_leak_na disabled_leak_na tpcm_v follower_headroom_v tpcm_mode_shift_mv supply_ua supply_mode_shift_na tpcm_kohm_dc tpcm_kohm_drive
.endc

.end
