trim DAC code sweep

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../analog/trim_dac.spice
.param vdd=1.2
.temp 25

* supply and bias
* ideal sink for the core's constant-gm bias, 5 uA at 25 C and proportional to absolute temperature
vsupply vdd 0 {vdd}
bbias ibias_dac 0 i={5u*(temper+273.15)/298.15}

* core node held at its level
vnode itrim 0 0.42

* code pins from one swept code value, logic levels 0 and vdd
vcode code 0 0
bcode0 code0 0 v={vdd*(floor(v(code)+0.5) - 2*floor((floor(v(code)+0.5))/2))}
bcode1 code1 0 v={vdd*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))}
bcode2 code2 0 v={vdd*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))}
bcode3 code3 0 v={vdd*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))}
bcode4 code4 0 v={vdd*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))}
bcode5 code5 0 v={vdd*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))}
bcode0_n code0_n 0 v={vdd}-v(code0)
bcode1_n code1_n 0 v={vdd}-v(code1)
bcode2_n code2_n 0 v={vdd}-v(code2)
bcode3_n code3_n 0 v={vdd}-v(code3)
bcode4_n code4_n 0 v={vdd}-v(code4)
bcode5_n code5_n 0 v={vdd}-v(code5)

xdac vdd 0 ibias_dac code0 code1 code2 code3 code4 code5
+ code0_n code1_n code2_n code3_n code4_n code5_n itrim trim_dac

.control
set num_threads=1

* sweep every code at 0.42, 0.30 and 0.60 V
dc vcode 0 63 1
echo "swept at 0.42 V"
alter vnode dc=0.30
dc vcode 0 63 1
echo "swept at 0.30 V"
alter vnode dc=0.60
dc vcode 0 63 1
echo "swept at 0.60 V"

* figures at the 0.42 V node
setplot dc1
let current = vnode#branch
let low_current = dc2.vnode#branch
let high_current = dc3.vnode#branch
let lsb = (current[63] - current[0]) / 63
let steps = (current[1,63] - current[0,62]) / lsb
let code32_lsb = current[32] / lsb
let dnl_max_lsb = vecmax(abs(steps - 1))
let smallest_step_lsb = vecmin(steps)
let monotonic = smallest_step_lsb > 0
let compliance_low = vecmax(abs(low_current - current)) / lsb
let compliance_high = vecmax(abs(high_current - current)) / lsb
let compliance_lsb = compliance_low
if compliance_high > compliance_low
  let compliance_lsb = compliance_high
end
let lsb_ua = lsb * 1e6
let full_source_ua = current[63] * 1e6
let code0_ua = current[0] * 1e6
let supply_code32_ua = -vsupply#branch[32] * 1e6
print lsb_ua code32_lsb dnl_max_lsb smallest_step_lsb monotonic compliance_low compliance_high compliance_lsb full_source_ua code0_ua supply_code32_ua
.endc

.end
