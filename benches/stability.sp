tpcm loop stability

* supplies and pins, trim code 32, drive held low
.param select_p=0
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcalp cal_p_source 0 {vdd*select_p}
rcalp cal_p_source cal_p 200
vcaln cal_n_source 0 0
rcaln cal_n_source cal_n 200
vcaldump cal_dump_source 0 {vdd*(1-select_p)}
rcaldump cal_dump_source cal_dump 200
vdrive drive_source 0 0
rdrive drive_source drive 200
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

* readout, with the filter model's 8 kOhm thermopiles and the core's input pair on tpcm
xcore vdd 0 en tpp tpn itrim ibias_dac ibias_cal clk_cco core
xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac
xcal vdd 0 ibias_cal en cal_p cal_n cal_dump tpp tpn tpcm cal_source
xetf drive tpp tpn tpcm etf phase=35
.include "$ROOT/benches/etf_model.spice"
xwire clk_cco 0 cparasitic c=10f

* loop break at the shunt's gate, the follower's output
* The shunt's gm is cancelled by an equal source, fed through a copy of the gate's ac voltage only,
* and a test source of the same gm stands in for it, so the operating point stays and the
* follower's output keeps its own load. Loop gain is -v(follow) / v(test).
.param shunt_gm=0
ecopy gate_copy 0 xcal.follow 0 1
cblock gate_copy gate_ac 1e3
rblock gate_ac 0 1
gcancel 0 tpcm gate_ac 0 {shunt_gm}
vtest test 0 dc 0 ac 1
gtest tpcm 0 test 0 {shunt_gm}

.control
set num_threads=1
* normal mode, then calibration mode with the current in tpp
foreach mode 0 1
  alterparam select_p=$mode
  alterparam shunt_gm=0
  reset
  op
  let gm = @n.xcal.xshunt.nsg13_lv_nmos[gm]
  let headroom = v(xcal.follow) - v(tpcm)
  echo "mode $mode: tpcm $&v(tpcm) V, follower drain-source $&headroom V, shunt gm $&gm S"
  alterparam select_p=$mode
  alterparam shunt_gm=$&gm
  reset
  ac dec 40 10 10g
  let loop = -v(xcal.follow) / v(test)
  let loop_db = db(loop)
  let loop_deg = cph(loop) * 180 / pi
  meas ac crossing when loop_db=0 fall=1
  meas ac crossing_deg find loop_deg when loop_db=0 fall=1
  meas ac low_db find loop_db at=100
  let margin = 180 + crossing_deg
  set margin_$mode = "$&margin"
  set gain_$mode = "$&low_db"
  set crossing_$mode = "$&crossing"
end

* figures, least margin over the modes
let normal_margin_deg = $margin_0
let cal_margin_deg = $margin_1
let phase_margin_deg = min(normal_margin_deg, cal_margin_deg)
let loop_gain_db = min($gain_0, $gain_1)
let crossing_mhz = max($crossing_0, $crossing_1) / 1e6
print normal_margin_deg cal_margin_deg phase_margin_deg loop_gain_db crossing_mhz
.endc
.end
