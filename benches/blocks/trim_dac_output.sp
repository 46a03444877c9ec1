trim DAC output impedance and noise

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../analog/trim_dac.spice
.param vdd=1.2
.temp 25

* supply and bias
* ideal sink for the core's constant-gm bias, 5 uA at 25 C and proportional to absolute temperature
vsupply vdd 0 {vdd}
bbias ibias_dac 0 i={5u*(temper+273.15)/298.15}

* core node at 0.42 V through a noiseless 1 kOhm sense resistor
* the resistor is far below the output impedance, so v(itrim) noise over 1 kOhm is the output current noise
vnode node 0 dc 0.42 ac 1
rsense node itrim 1k noisy=0

* code pins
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
set lowest_rout_dc = 1e30
set lowest_rout_drive = 1e30
set highest_cout = 0
set highest_noise = 0
foreach code 0 8 16 31 32 33 48 63
  alter vcode dc=$code

* admittance at 1 kHz and at the 1.17 MHz drive
  ac lin 1 1e3 1e3
  let rout = 1 / real(-vnode#branch)
  echo "code $code: rout at 1 kHz $&rout Ohm"
  if rout < $lowest_rout_dc
    set lowest_rout_dc = "$&rout"
  end
  ac lin 1 1.171875e6 1.171875e6
  let rout = 1 / real(-vnode#branch)
  let cout = imag(-vnode#branch) / (2 * pi * 1.171875e6)
  echo "code $code: rout at 1.17 MHz $&rout Ohm, cout $&cout F"
  if rout < $lowest_rout_drive
    set lowest_rout_drive = "$&rout"
  end
  if cout > $highest_cout
    set highest_cout = "$&cout"
  end

* output current noise at the drive frequency
  noise v(itrim) vnode lin 1 1.171875e6 1.171875e6
  let current_noise = onoise_spectrum / 1e3
  echo "code $code: current noise $&current_noise A/rtHz"
  if current_noise > $highest_noise
    set highest_noise = "$&current_noise"
  end
end

* figures, worst over the codes
let rout_dc_mohm = $lowest_rout_dc / 1e6
let rout_drive_mohm = $lowest_rout_drive / 1e6
let cout_ff = $highest_cout * 1e15
let noise_pa = $highest_noise * 1e12
let noise_input_nv = $highest_noise / 1.2e-3 * 1e9
print rout_dc_mohm rout_drive_mohm cout_ff noise_pa noise_input_nv
.endc

.end
