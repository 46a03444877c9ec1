# yamber-phase datasheet

yamber-phase is the phase readout of a thermal-diffusivity temperature sensor, IP for a microcontroller on IHP SG13G2. You drive an electro-thermal filter at 1.171875 MHz from the IP's `drive` pin and connect its two 8 kΩ thermopiles to `tpp` and `tpn`. The filter returns 1.3 mVpp with a phase of 35 to 60 degrees over -40 to 125 °C, and a VCO-based phase-domain sigma-delta modulator turns that phase into a 16-bit result in degrees. A calibration conversion of a known 22.5 degree phase, made by an 80 nA source switched between the two thermopile ends, measures the readout's own delay, and the logic subtracts it from every later conversion.

The IP has three analog blocks and one logic block. The core (gm stage, ring oscillator and level shifter) is drawn, and its figures below come from its extracted layout. The trim DAC and the calibration source are schematics. The logic, `yamber_phase_ctrl`, is synthesisable SystemVerilog.

## Block diagram

```
   clk (75 MHz), rst_n, start, cal_mode, trim_mode, log2_periods[3:0], trim[5:0]
                                        ▼
   ┌──────────────────────────── yamber_phase_ctrl (logic) ─────────────────────────────┐
   │ drive period timing, phase DAC (F_DEM, 11.25 deg a code)                           ├─ drive ─▶ filter heater
   │ 8-bit up/hold/down counter and TRIM counter in the clk_cco domain                  ├─▶ phase, freq_count
   │ decimation, theta_cal, flags                                                       ├─▶ busy, done, flags
   └─────┬────────────────────────────────────▲─────────────────────────────────────┬───┘
         │ code[5:0], code_n[5:0]             │ clk_cco                             │ cal_p, cal_n,
         ▼                                    │                                     ▼ cal_dump
   ┌─ trim_dac ──┐           ┌──────────────── core ─────────────────┐            ┌─ cal_source ─┐
   │ 6 bits,     ├─ itrim ──▶│ gm_stage ─ ccol ─▶ cco ─▶             │            │ 80 nA into   │
   │ 0.2 uA LSB  │◀──────────┤ level shifter, bias, enable           ├───────────▶│ tpp or tpn,  │
   └─────────────┘ ibias_dac └───────▲──────────▲────────────────────┘ ibias_cal  │ holds tpcm   │
                                     │ inp      │ inn                             └──┬────┬────┬─┘
                                     │          │                                    │tpp │tpn │tpcm
   filter thermopiles, 8 kΩ each ────┴──────────┴────────────────────────────────────┴────┴────┘
```

The gm stage turns the thermopile voltage into the ring's current on its lower rail, ccol, and the ring runs near 250 MHz. The level shifter gives a full-swing clk_cco. The logic counts clk_cco up while F_DEM is high and down while it is low, and holds the count for 5 clocks of the 75 MHz clock (28.1 degrees) on either side of each F_DEM edge. It steps F_DEM's phase by 11.25 degrees from the counter's three MSBs, which closes a first-order loop on the filter's phase.

![Core layout](core_layout.png)

*Core layout, as the Magic script layout/core.tcl of commit aa27e05 draws it from the kit's device generators, plotted by layout/core_png.py in the kit's layer colours.*

## Pins

All levels are referred to one supply, vdd, of 1.08 to 1.32 V, which the analog blocks and the logic share.

### Core

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |
| en | in | CMOS | high enables the bias; low holds the bias and the ring off |
| inp, inn | in | at tpcm, about 0.2 to 0.3 V (0.28 V at slow_hot) | gm stage inputs, to tpp and tpn |
| itrim | in/out | analog current node | first stage's output, where the trim DAC's current enters |
| ibias_dac | out | current sink, 5 uA | bias for the trim DAC's reference |
| ibias_cal | out | current sink, about 2 uA (1.4 to 3.3 uA over the corners) | bias for the calibration source's reference |
| clk_cco | out | CMOS, vdd | ring oscillator, level-shifted: 55 to 450 MHz in conversions, up to 1.2 GHz in TRIM |

### Trim DAC

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |
| ibias_dac | in | current, from the core | reference, 0.2 uA a LSB |
| code0 to code5 | in | CMOS, from the logic's `code` | gates of the PMOS dump switches: a clear bit dumps that bit's current to vss |
| code0_n to code5_n | in | CMOS, from the logic's `code_n` | gates of the PMOS steering switches: a set bit, whose complement is low, steers that bit's current into itrim |
| itrim | out | current | 0 to 63 LSBs into the core's itrim; code 32 leaves the ring near its centre and higher codes raise the frequency |

### Calibration source

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | supply and ground |
| ibias_cal | in | current, from the core | reference |
| en | in | CMOS | high enables the 80 nA source |
| cal_p, cal_n, cal_dump | in | CMOS, from the logic's flops | steer 80 nA into tpp, into tpn, or to tpcm; exactly one is high |
| tpp, tpn | out | current into the thermopile ends | 80 nA ± 15 % square wave in CAL_MODE, 1.3 mVpp across the 8 kΩ thermopiles |
| tpcm | out | about 0.2 to 0.3 V (0.28 V at slow_hot) | thermopile common mode, held by a flipped voltage follower |

### Logic

The logic's ports, all CMOS at vdd. `yamber_phase_ctrl` is described in full in the logic's README.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | in | 1 | 75 MHz clock; start, cal_mode, trim_mode and log2_periods are sampled on its rising edge |
| rst_n | in | 1 | asynchronous reset, active low, released synchronously |
| clk_cco | in | 1 | from the core |
| start | in | 1 | starts a conversion, or a TRIM measurement, when high while busy is low |
| cal_mode | in | 1 | CAL_MODE: conversions are calibrations |
| trim_mode | in | 1 | TRIM: freq_count measures the ring; takes priority over cal_mode |
| log2_periods | in | 4 | p, with N = 2^p closed-loop periods a conversion, 2 to 10 |
| trim | in | 6 | trim code, held still while a conversion runs |
| drive | out | 1 | filter heater drive: 1.17 MHz, or 37.5 MHz in CAL_MODE and TRIM |
| cal_p, cal_n, cal_dump | out | 1 each | to the calibration source |
| code, code_n | out | 6 each | trim through a buffer and an inverter, to the trim DAC |
| busy | out | 1 | high from an accepted start until the conversion ends or aborts |
| done | out | 1 | high from the end of a conversion or TRIM measurement until the next start |
| over | out | 1 | the last conversion left the DAC range or read outside 11.25 to 90 degrees |
| no_signal | out | 1 | the probes differed by less than 5 counts, or a sample hand-over was missing |
| bad_setting | out | 1 | the last start was refused because p was outside 2 to 10 |
| phase | out | 16 | result in degrees × 256, two's complement |
| freq_count | out | 8 | clk_cco / 4 counted over one drive period, saturating at 255; 0 for a stopped ring |

## Operation

### Supply, enable and reset

Apply vdd, then raise en. The constant-gm bias starts by itself, and after the supply ramp and enable the bias and the ring settle within 1.2 µs at every corner (start-up row below). Hold rst_n low until clk runs. In reset, cal_dump is high, so the calibration current goes to tpcm and not into the thermopiles.

### Trim search

The ring's free-running frequency depends on the gm stage's offset, so you must trim it to 250 MHz before the first conversion:

1. Set trim_mode high. The drive pin runs at 37.5 MHz, which keeps the filter's self-heating, and the calibration current is dumped.
2. Set trim to 32 (the MSB alone), pulse start, and wait for done. done rises once freq_count holds a full drive period that began after the start, at most 2.6 µs later.
3. Read freq_count. The ring's frequency is 4 × freq_count × 1.171875 MHz, so 250 MHz reads 53 or 54. Keep the bit when the reading is at or below 250 MHz.
4. Repeat for each lower bit (six measurements in all), then measure the code one above the result and keep whichever of the two codes reads nearer to 250 MHz, the lower on a tie. The search takes seven measurements, at most about 18 µs.

freq_count reads 0 both for a stopped ring and for one faster than the level shifter follows. A 0 at a code above one that ran means too fast, and a 0 below one that ran means too slow. When the first measurement reads 0, measure code 0 once: if it runs, the 0 was a fast ring. The search then takes eight measurements.

The sign-off's benches run this search on the transistors at every corner and read the ring's frequency from clk_cco's edges. The search lands within 238 to 249 MHz at the five corners (trim plot below).

### Calibration conversion

Set trim_mode low and cal_mode high, set log2_periods, and pulse start. In CAL_MODE the drive pin runs at 37.5 MHz, and cal_p and cal_n switch the 80 nA source between tpp and tpn 22.5 degrees after each drive edge of the internal 1.17 MHz reference. The conversion measures that known phase plus the readout's delay, stores it as theta_cal, and shows it on phase. Clear cal_mode only after done, since a mode change while busy aborts the conversion and keeps the previous theta_cal.

### Conversion

Set cal_mode and trim_mode low, set p (log2_periods, 2 to 10), and pulse start while busy is low. A conversion takes one settling period, two open-loop probe periods that measure the loop's gain, and N = 2^p closed-loop periods. From the start to done it takes up to 7.9 µs for N = 4, 18.2 µs for N = 16 and 878 µs for N = 1024 (1.14 kSa/s). The logic then shows

phase = theta - theta_cal + 22.5 degrees

in degrees × 256, where theta is this conversion's raw phase. phase is the filter's phase as the three-level count reads it, which for the bench model lies above the phase of the filter's fundamental by 0.32 degrees at 35 degrees and 0.45 degrees at 60 degrees (measure.etf.ideal_reading with the logic's hold of 28.125 degrees), a share that the filter sets and calibration does not remove, so map phase to temperature through that reading. Before any calibration theta_cal is 22.5 degrees, so phase is the raw theta. done rises and busy falls in the same clock at the end of every conversion. A conversion that ends with over or no_signal leaves phase and theta_cal unchanged, so read the flags with every result.

| Case | Result |
|---|---|
| start while busy | ignored |
| p outside 2 to 10 | bad_setting rises, done, over and no_signal clear, busy stays low, phase and theta_cal are kept |
| cal_mode or trim_mode changes while busy | abort: busy falls, done stays low, theta_cal and phase are kept |
| filter's signal missing or too weak | no_signal with done |
| phase outside 11.25 to 90 degrees, delay included | over with done |

### When to trim and calibrate

Run the trim search, then a calibration conversion, at start-up, after every change of the die temperature of 5 K or more, and after any change of vdd. A code found at one temperature does not hold at another: the gm stage's offset stays in volts while Kvco falls with temperature, so a code found at 25 °C can leave the ring far from 250 MHz at -40 °C, where the filter's signal can stall it every period (design review, case 14). The readout's delay also moves with temperature, and the calibration conversion takes it out again. Over 8 mismatch samples at typical, a code trimmed at 25 °C and held at 20 and 30 °C keeps the ring at 238.7 to 260.9 MHz, inside 250 ± 30 MHz, the largest move 6.7 MHz for 5 K (sweep `make trim-hold` on commit 591753d, extracted core; "Sweeps outside the sign-off"). The slow and fast corners were not run for it.

## Electrical characteristics

Unless a row says otherwise, every figure comes from the signoff run of commit 8260032 (configuration yamber_phase, CI run of 2026-12-22 in a fresh clone), over five corners:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.2 V | 25 °C | typical |
| slow_cold | ss | 1.08 V | -40 °C | wcs |
| slow_hot | ss | 1.08 V | 125 °C | wcs |
| fast_cold | ff | 1.32 V | -40 °C | bcs |
| fast_hot | ff | 1.32 V | 125 °C | bcs |

The filter is a bench model with 8 kΩ thermopiles and 1.3 mVpp at 35 or 60 degrees, and every logic pin reaches the analog blocks through 200 Ω with 100 ps edges. "Readout" in the From column means the extracted core with the schematic trim DAC and calibration source. Least and greatest are over the corners and phases that the row lists. The conversion rows run the logic through ngspice's d_cosim.

### Readout

| Parameter | Conditions | Least | Typical | Greatest | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| Phase delay at 1.17 MHz, before calibration | every corner, 35 and 60 deg | 3.496 | 3.677, 3.717 | 3.959 (slow_hot, 60 deg) | at most 4 | deg | readout |
| Residual phase error after calibration | every corner, 35 and 60 deg; the delay to the filter less the delay to the calibration source, the harmonics' share excluded | 0.003 | 0.050, 0.090 | 0.114 (fast_cold, 60 deg) | at most 0.3 | deg | readout |
| Residual phase error after calibration, mismatch | typical, 35 deg, 4 samples; the delay to the filter less the delay to the calibration source, the harmonics' share excluded | 0.010 | | 0.100 | at most 0.3 | deg | readout |
| Input noise at 1.17 MHz, thermopile excluded, a .noise estimate | every corner, 125 °C | 12.40 | 13.27 | 14.23 (slow corners) | at most 15 | nV/√Hz | readout |
| Trimmed oscillator frequency | every corner | 238.1 (fast_cold) | 247.8 | 249.0 | 220 to 280 | MHz | readout |
| Trimmed oscillator frequency, mismatch | typical, 8 samples | 243.8 | | 258.6 | 220 to 280 | MHz | readout |
| Trimmed frequency with a -3 σ or +3 σ input offset, the lower of the two | every corner | 147.9 (slow_cold) | 243.4 | 250.0 | 220 to 280 | MHz | readout, **missed** |
| Trimmed frequency with a -3 σ or +3 σ input offset, the higher of the two | every corner | 246.0 | 246.0 | 316.1 (fast_cold) | 220 to 280 | MHz | readout, **missed** |
| Least clk_cco through the filter's signal, trimmed with a 3 σ offset | every corner | 80.5 (slow_cold) | 183.6 | 213.6 | at least 55 | MHz | readout |
| Greatest clk_cco through the filter's signal, trimmed with a 3 σ offset | every corner | 290.8 | 304.6 | 405.8 (fast_cold) | at most 555 | MHz | readout |
| 4-period conversion less 4-period calibration, error against the filter's phase | every corner, 35 deg, one starting point | 0.223 | 0.223 | 1.027 (fast_hot) | at most 3 | deg | readout and logic |
| The same at 60 deg | typical, 60 deg, one starting point | | 0.316 | | at most 3 | deg | readout and logic |
| The same from six starting points | typical at 60 deg, slow_hot at 35 deg | 0.074 | 0.195 to 0.703 | 0.703 (typical) | at most 3 | deg | readout and logic, sweep `make conversion-starts` on commit c4a79cd |
| no_signal with the filter's amplitude at 0 | typical | | set | | set | | readout and logic |
| Readout power, heater excluded | typical, 1.2 V | | 0.745 | | at most 0.8 | mW | 0.388 mW on the transistors, plus the logic's 0.357 mW, a Liberty estimate from OpenSTA on the routed netlist with its parasitics and clock trees |
| Bias and oscillator settling after a 0.3 µs supply ramp and enable | every corner | 0.413 | 0.737 | 1.138 (slow_cold) | at most 20 | µs | readout |
| Phase margin of the loop that holds tpcm, least over the modes | every corner | 72.8 (slow_cold) | 77.1 | 81.8 | at least 45 | deg | readout |
| Input pair drain-source voltage above saturation | every corner, 35 deg | 0.228 (slow_cold) | 0.282 | 0.347 | at least 0.1 | V | readout |
| Tail source drain-source voltage above saturation | every corner, 35 deg | 0.115 (slow_hot) | 0.265 | 0.405 | at least 0.1 | V | readout |
| Second-stage device drain-source voltage above saturation | every corner, 35 deg | 0.1005 (slow_hot) | 0.203 | 0.291 | at least 0.1 | V | readout |
| Second-stage cascode drain-source voltage above saturation | every corner, 35 deg | 0.103 (slow_hot) | 0.184 | 0.279 | at least 0.1 | V | readout |

The drawn core's own configuration (yamber_phase_core, same run) reads the core's input noise at 125 °C at 12.45 to 14.07 nV/√Hz and passes DRC and LVS; the core is 20,756 µm².

### Model

The real-number model (model/, SystemVerilog, run with the logic in Verilator) takes its parameters at each corner from one transient of the three blocks: after the trim search, the filter's input steps by ±0.3 mV through its thermopile resistance, and the lines through clk_cco's edges before and after each step give the free-running frequency f0, Kvco and the readout's group delay τ; .noise at the trimmed code gives the readout's input noise, to which the thermopiles' 4kT·16 kΩ at the corner's temperature is added as a seeded white sequence. The same transient then drives the filter at 1.17 MHz for three periods, the phase delay the model is held to. The model runs with the logic for one calibration and 256 conversions of N = 1024 periods (1 kSa/s) with the filter at the temperature law's phase for the corner's temperature, and for 300 noiseless pairs of a 4-period calibration and a 4-period conversion at 35 and at 60 degrees, each pair started after its own wait of 0 to 63 clocks with the ring's f0 moved by up to 5 MHz.

| Parameter | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Unit | From |
|---|---|---|---|---|---|---|---|---|
| Filter phase (law) | 44.88 | 35 | 60 | 35 | 60 | | deg | bench |
| Kvco at the trimmed code | 107.8 | 110.2 | 66.0 | 169.9 | 101.9 | 110 to 220 (plan; **missed** at three corners) | MHz/mV | readout, input steps |
| Group delay τ | 8.63 | 8.67 | 9.37 | 8.24 | 8.66 | | ns | readout, input steps |
| Readout input noise at the corner's temperature | 10.71 | 9.39 | 14.23 | 8.47 | 12.40 | | nV/√Hz | readout, .noise estimate |
| Thermopile noise, 4kT·16 kΩ | 16.23 | 14.35 | 18.76 | 14.35 | 18.76 | | nV/√Hz | calculated |
| Phase delay, three periods of the filter | 3.689 | 3.678 | 3.949 | 3.492 | 3.678 | at most 4 | deg | readout |
| Phase delay of the model | 3.637 | 3.656 | 3.934 | 3.476 | 3.638 | at most 4 (typical) | deg | model |
| Model against transistors | 0.052 | 0.022 | 0.014 | 0.017 | 0.039 | at most 0.15 | deg | model and readout |
| Resolution, rms of 256 conversions at 1 kSa/s | 0.423 | 0.385 | 0.538 | 0.388 | 0.519 | at most 0.6 (stretch 0.5, **missed** at the hot corners) | °C rms | model |
| Conversions that ended with a flag, of 256 | 0 | 0 | **3** | 0 | 0 | 0 (**missed** at slow_hot) | | model |
| Largest error of 300 noiseless 4-period pairs (calibration, then conversion) from their own starting points, 35 deg | 1.215 | 1.273 | 2.270 | 0.898 | 1.465 | at most 3 | deg | model |
| The same at 60 deg | 1.484 | 1.422 | 2.438 | 0.961 | 1.391 | at most 3 (typical) | deg | model |
| Pairs that ended with a flag, of 600 | 0 | 0 | 0 | 0 | 0 | 0 | | model |

The resolution is the conversions' rms over the temperature law's local slope (0.1508 to 0.1524 °/K). The three-level count with its half-cycle window edges leaves about 0.29 count rms of quantization a period, and counts the filter's fundamental at cos(28.1°) of the square count's slope, so at 125 °C the thermopiles' and the readout's noise set most of the 0.54 °C at slow_hot. The flagged conversions end with no_signal: at slow_hot the probes' split from one period each sits near its 10-half-count threshold against the 125 °C noise (design review, case R12).

The drift of the readout's phase error from -40 to 125 °C after one calibration at 25 °C (stretch row, at most 0.5 degrees) is not in the sign-off, since it needs the readout's delay at three temperatures of one die. The sweep `make drift` (commit 2ea59ab, extracted core) reads it on a typical die: the error after the 25 °C calibration is -0.38 degrees at -40 °C, +0.07 at 25 °C and +0.32 at 125 °C, a drift of 0.449 degrees; the slow and fast dies were not run.

### Logic

| Parameter | Conditions | Value | Limit | Unit | From |
|---|---|---|---|---|---|
| Failed checks of the self-checking logic bench | Icarus, the model as front end | 0 (73 cases passed) | at most 0 | | logic |
| Outputs unknown after reset | Icarus, clk_cco held still | 0 of 45 output bits | at most 0 | | logic |
| Setup slack after routing | slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners, 5 % derate | 0.096 (slow corner) | at least 0 | ns | flow |
| Hold slack after routing | the same | 0.039 (fast corner) | at least 0 | ns | flow |
| Setup slack with clk_cco's duty cycle at 0.36 and 0.64 | the same, counter domain at 1.8 ns | 0.096 | at least 0 | ns | flow |
| Routing violations | | 0 | at most 0 | | flow |
| Skew between cal_p and cal_n at their ports | the same | 1.1 | at most 10 (design review R10) | ps | flow |
| freq_count with clk_cco at 1.2 and 1.34 GHz | routed netlist, the cells' functional models | 255 at both | 255 | | flow |
| TRIM divider's pulse width and period slack at 1.2 and 1.34 GHz | both corners, duty cycles 0.36 and 0.64 | 0.045 at 1.2 GHz, 0.014 at 1.34 GHz | at least 0 | ns | flow |
| Logic cells and area after routing | | 35,150 (design area after routing, 44 % of the core area) | | µm² | flow |
| Logic power, one 16-period conversion | routed netlist with its parasitics and clock trees, typical Liberty, 1.2 V, 25 °C | 0.357 | | mW | power bench, a Liberty estimate from OpenSTA |

The logic's flow is flow/run.sh through the kit's stock OpenROAD flow (platform ihp-sg13g2): the clk_cco counter domain timed at 1.8 ns, the TRIM divide-by-4 at 0.8 ns, clk at 13.33 ns, every crossing a single-bit synchronizer or a bus read after its toggle has crossed, clock trees of sg13g2_buf_1 and buf_2 only on clock nets of more than 8 sinks. Beside the analog core, the logic takes 35,150 µm² against the drawn core's 20,756 µm² (the trim DAC and the calibration source are not drawn), and 0.357 mW against the transistors' 0.388 mW at typical: registers 0.137 mW, the clk tree 0.065, the other clock trees 0.015, the clock gates 0.096 and the rest 0.044. Most flops see few clock edges: the counter domain's synchronizers are clocked only around the changes of their lines, and registers load only when they change.

### Limits not met and open items

These stand on the sign-off's pending list, with their reasons and what was tried. No limit has been relaxed for them.

| Item | Figure | Limit or aim | State |
|---|---|---|---|
| Resolution at the hot corners, stretch | 0.538 °C rms at slow_hot, 0.519 at fast_hot (model) | 0.5 °C rms (stretch; 0.6 met) | missed: the thermopiles' and readout's noise set most of it at 125 °C |
| Kvco | 66.0 MHz/mV at slow_hot, 101.9 at fast_hot, 107.8 at typical | 110 to 220 MHz/mV (plan) | missed at three corners: the ring's share of the second stage's current is held fixed over temperature |
| Conversions ending with no_signal | 3 of 256 at slow_hot (model) | none | missed: at slow_hot the probes' split, one period each, sits near its threshold of 10 half counts against the 125 °C noise (design review, case R12) |
| Trimmed frequency with a -3 σ input offset at slow_cold | 147.9 MHz at code 63 | 220 to 280 MHz | missed: needs about code 70. The DAC's LSB follows the bias current, which falls at the cold corners while the pair's gm does not, so the range in millivolts is short there, and the centre moves with process |
| Trimmed frequency with a +3 σ input offset at fast_cold | 316.1 MHz at code 0 | 220 to 280 MHz | missed: needs about two codes below 0, same cause |
| Phase delay margin before drawing | 3.959 deg at slow_hot, 60 deg | 3.5 deg | not kept; the limit of 4 deg is met |
| Input noise margin before drawing | 14.23 nV/√Hz at the slow corners | 14 nV/√Hz | not kept; the limit of 15 is met |
| Calibration current with resistor and transistor corners crossed | 54.8 to 109.5 nA | 80 nA ± 15 % | outside, at crossings outside the locked corners; the residual at 35 deg still reads 0.098 and 0.029 deg at both -40 °C extremes |
| clk_cco duty cycle at the trimmed code | 0.38 at fast_hot, 0.64 at slow_cold | 40 to 60 % | outside; the TRIM divider's pulse widths meet at duty cycles of 0.36 and 0.64 in the flow |
| Trim after a step that stops the ring | readings up to 11.7 MHz high at ss, -40 °C; 7.5 MHz low at code 48 in the trim-hold sweep | within 250 ± 30 MHz | within the limit, but the search can keep a code one off |
| freq_count at 1.2 and 1.34 GHz | 255 on the routed netlist's functional models | | no SDF timing simulation; OpenSTA's pulse width and period checks stand in |
| Drift from -40 to 125 °C after one calibration at 25 °C | 0.449 deg on a typical die (sweep `make drift`) | 0.5 deg (stretch) | outside the sign-off's budget; the slow and fast dies not run |
| CI on the standard 2-core machine | 20,832 s of CPU for the CI run of commit 8260032 (54 minutes on 8 cores): at least 174 minutes on 2 cores | 120 minutes | does not fit |

## Plots

![Phase delay and residual](plots/phase.png)

*Phase delay before calibration and residual after it, at every corner with the filter at 35 and 60 degrees. Signoff run of commit 8260032, extracted core with the schematic trim DAC and calibration source.*

![Input noise sources](plots/noise.png)

*Largest input noise sources at the worst corner, 125 °C, with their flicker parts, as the noise bench lists them. Signoff run of commit 8260032, extracted core with the schematic trim DAC, a .noise estimate.*

![Trim search](plots/trim.png)

*Codes measured by the trim search at each corner, and the code kept. Signoff run of commit 8260032, extracted core with the schematic trim DAC and calibration source.*

![Headroom](plots/headroom.png)

*Drain-source voltage above saturation of the gm stage's pair, tail, second stage and cascode, over whole drive periods of the running ring. Signoff run of commit 8260032, extracted core.*

![Conversion histogram](plots/histogram.png)

*The model's 256 conversions of N = 1024 at 1 kSa/s at its worst corner, slow_hot, with the thermopiles' and the readout's noise; the 3 that ended with no_signal give no result. Signoff run of commit 8260032, the model with the logic, its parameters from the extracted core.*

Each plot is made by `make plots RUN=<run folder> COMMIT=<commit>` and names its run and commit in its footer and in its PNG text. With `SKIP=histogram` the script leaves out the model's histogram for a run that has no model bench. A run that lacks a row or holds a line that the script cannot read makes it fail, and no plot is drawn from it.
