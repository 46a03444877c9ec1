# yamber-phase

yamber-phase is the phase readout of a thermal-diffusivity temperature sensor, IP for a microcontroller on IHP SG13G2. An electro-thermal filter is driven at 1.171875 MHz and returns 1.3 mVpp from two 8 kΩ thermopiles, with a phase of 35 to 60 degrees over -40 to 125 °C. A VCO-based phase-domain sigma-delta modulator digitizes that phase, and a calibration conversion of a known 22.5 degree phase measures the readout's own delay, which is subtracted from every later conversion.

```
 75 MHz clk ─▶┌──────────── yamber_phase_ctrl (rtl/) ────────────┐── drive ──▶ filter (bench model)
              │ phase DAC ─ F_DEM ─▶ sync ─▶ 8-bit up/down counter │             │ tpp, tpn (8 kΩ each)
 trim[5:0] ──▶│ CAL_MODE, TRIM        (clocked by clk_cco)         │             │
              │ decimation ◀── sample and residue, toggle hand-over│             ▼
              └─ cal_p/n/dump ─┬─────────────────────▲────────────┘   ┌──────────────── core ─────────────────┐
                               ▼                     │ clk_cco        │ gm_stage ─ccol─▶ cco ─▶ level_shifter │
     code, code_n ─▶ trim_dac ─┼── itrim ──────────────────────────────▶ (bias, start-up, en)                │
                    cal_source ┴─ 80 nA into tpp or tpn, sets tpcm    └────────────────────────────────────────┘
```

The gm stage turns the thermopile voltage into the ring oscillator's current. Its first stage is a PMOS pair at 50 µA a side whose NMOS mirror load shunts 6 % of its width through a diode at the output, so its gain, about 8 with the drains' output conductance, is a ratio of transconductances. The trim DAC sources 0 to 63 LSBs into the first stage's output (itrim); the mirror's output side has nine fingers to its diode side's eight, so it sinks about 33 LSBs of 0.2 µA more than the pair delivers and code 32 leaves itrim near the diode's level. The second stage, an NMOS common-source device with an NMOS cascode, sinks about 85 µA from the ring's lower rail (ccol). A PMOS source mirrors a replica of the second stage, an eighth of its size whose gate sits on the mirror's diode node, and returns seven tenths of the second stage's current into ccol, so the ring's DC current is three tenths of the second stage's at every corner and only mismatch and offset are left to the trim. Two equal PMOS diodes halve ccol and a PMOS follower lifts the half to the cascode's gate, so the second stage and its cascode split ccol's room evenly over temperature. The three-stage ring (10/0.13 and 6.8/0.13 µm) runs near 250 MHz between vdd and ccol, and a differential amplifier referenced to a replica inverter, followed by tapered inverters, gives clk_cco. The logic counts clk_cco up while F_DEM is high and down while it is low, and steps F_DEM's phase by 11.25 degrees from the counter's three MSBs. The analog blocks hold no gates: the logic drives each of the trim DAC's steering pairs with a code bit and its complement, and the calibration source's three switches (into tpp, into tpn, dumped to tpcm) from flops on one clock edge.

The core (gm stage, ring and level shifter) is drawn by layout/core.tcl from the kit's Magic device generators, and every row that lists the core simulates its extracted netlist. The trim DAC and the calibration source stay schematic.

![Core layout](doc/core_layout.png)

## Results

The table is the one that `signoff run signoff/yamber_phase.toml` wrote in `.ci/run` on commit aa27e05, run on 2026-12-20 in a fresh clone (8 cores). Every row that lists the core simulates its extracted netlist (Magic's extraction of layout/core.tcl, parallel fingers merged); the trim DAC and the calibration source are schematic, and the table's status column says "schematic" for that reason. The worst of all corners and samples is shown. The power row adds the logic's 0.40 mW, a Liberty estimate from OpenSTA on the synthesised netlist, to the power simulated on the transistors. The drawn core's own configuration, `signoff run signoff/yamber_phase_core.toml`, ended SIGNOFF PASS in the same run (DRC clean, LVS matched, the planted layout fault caught).

That run ended SIGNOFF FAIL, with no value for the phase delay and residual rows: at slow_cold and 60 degrees the trim search of core_response stepped from code 32 to 48, where the ring ran near the level shifter's limit and clk_cco read 244 MHz, then to 56, where clk_cco stopped (failure note "Trim search past the level shifter at slow_cold"). Every other run of those rows met its limit (phase delay 3.48 to 3.92 degrees, worst at slow_hot; residual at most 0.10 degrees). The 4-period conversion rows, which the run before missed at slow_hot, were met at every corner (worst 1.81 degrees at slow_hot). The planted pair-width fault was caught.

Commit ea65f80 came after that run: the trim LSB went from 0.29 to 0.2 µA, the mirror's centre from seven fingers against six to nine against eight, the ring's share of the second stage's current from a quarter to three tenths and the tail from 105 to 100 µA. The whole sign-off has not been run on it. Single runs of `signoff sim` on its extracted core: the 4-period conversion at 35 degrees reads 1.56 degrees off at slow_hot; trim search at slow_cold steps to code 48 at 416 MHz and trims to code 36; phase delay 3.96 degrees at slow_hot (limit 4), and at slow_cold, the corner that failed in the CI run, 3.65 and 3.68 degrees at 35 and 60 degrees with residuals of 0.083 and 0.062 (trim code 36 for both); headroom of the second stage 0.1005 V and of its cascode 0.1035 V at slow_hot; readout power 0.7857 mW at typical; trimmed frequency 241.3 to 255.8 MHz over the 8 mismatch samples at typical (codes 15 to 50); core input noise 13.9 nV/rtHz at most (yamber_phase_core, all passed).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Readout phase delay at 1.17 MHz, before calibration | at most 4 |  | deg |  |  |  | not measured |
| Residual phase error after calibration, filter model against calibration source | at most 0.3 |  | deg |  |  |  | not measured |
| Residual phase error after calibration over mismatch samples, filter model at 35 degrees | at most 0.3 | 0.0695 | deg | typical phase=35 sample 1 | 0.0018 | 0.0695 | met on the schematic |
| Input noise at 1.17 MHz, thermopile excluded, 125 C (a .noise estimate) | at most 15 | 14.239 | nV/rtHz | slow_cold temp=125 | 12.447 | 14.239 | met on the schematic |
| Trimmed oscillator frequency | at least 220, at most 280 | 260.52 | MHz | fast_hot | 239.95 | 260.52 | met on the schematic |
| Trimmed oscillator frequency over mismatch samples | at least 220, at most 280 | 261.35 | MHz | typical sample 4 | 246.75 | 261.35 | met on the schematic |
| 4-period conversion less 4-period calibration conversion, error against the filter model's 35 degrees | at most 3 | 1.8125 | deg | slow_hot phase=35 | 0.2383 | 1.8125 | met on the schematic |
| 4-period conversion less 4-period calibration conversion, error against the filter model's 60 degrees | at most 3 | 0.1484 | deg | typical phase=60 | 0.1484 | 0.1484 | met on the schematic |
| Resolution at 1 kSa/s, thermopile noise included (model) | at most 0.6 |  | C rms |  |  |  | not measured |
| Resolution at 1 kSa/s, stretch goal (model) | at most 0.5 |  | C rms |  |  |  | not measured (stretch) |
| Model against transistor readout phase delay | at most 0.15 |  | deg |  |  |  | not measured |
| Readout phase error drift from -40 to 125 C after one calibration at 25 C | at most 0.5 |  | deg |  |  |  | not measured (stretch) |
| Readout power, heater excluded | at most 0.8 | 0.7991 | mW | typical | 0.7991 | 0.7991 | met on the schematic |
| Bias and oscillator settle after supply ramp and enable | at most 20 | 1.6619 | us | slow_cold | 0.6183 | 1.6619 | met on the schematic |
| Phase margin of the loop that holds the thermopile common mode, least over the modes | at least 45 | 72.786 | deg | slow_cold | 72.786 | 81.839 | met on the schematic |
| Self-checking logic bench around the model: failed checks | at most 0 | 1 |  | typical | 1 | 1 | missed |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Setup slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic | at most 0 |  |  |  |  |  | not measured |
| Input pair drain-source voltage above saturation | at least 0.1 | 0.22984 | V | slow_cold | 0.22984 | 0.35085 | met on the schematic |
| Tail source drain-source voltage above saturation | at least 0.1 | 0.11262 | V | slow_hot | 0.11262 | 0.4034 | met on the schematic |
| Second-stage device drain-source voltage above saturation | at least 0.1 | 0.10109 | V | slow_hot | 0.10109 | 0.29038 | met on the schematic |
| Second-stage cascode drain-source voltage above saturation | at least 0.1 | 0.10457 | V | slow_hot | 0.10457 | 0.27912 | met on the schematic |
| Trimmed oscillator frequency with a -3 or +3 sigma input offset, the lower | at least 220, at most 280 | 0 | MHz | slow_cold | 0 | 257.96 | missed on the schematic |
| Trimmed oscillator frequency with a -3 or +3 sigma input offset, the higher | at least 220, at most 280 | 232.23 | MHz | fast_cold | 232.23 | 261.74 | met on the schematic |
| Least clk_cco frequency through the filter's signal, trimmed with a 3 sigma input offset | at least 55 | 0 | MHz | slow_cold | 0 | 220.61 | missed on the schematic |
| Greatest clk_cco frequency through the filter's signal, trimmed with a 3 sigma input offset (counter timed at 1.8 ns) | at most 555 | 324.56 | MHz | fast_cold | 293.23 | 324.56 | met on the schematic |
| Conversion with the filter's amplitude at 0 sets no_signal | at least 1 | 1 |  | typical amplitude=0 phase=35 | 1 | 1 | met on the schematic |

Rows not yet met and parts not yet built are listed, with their reasons, in `signoff/pending`, which CI prints after every run.

## Getting started

You need the tools of the machine this IP is developed on: ngspice 45 with the SG13G2 models under `$PDK_ROOT`, Magic, Netgen and KLayout, Icarus Verilog, Verilator, Yosys, OpenSTA (`sta`), Python 3 with NumPy and pytest, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list.

Run the whole readout at the typical corner on the filter model at 35 degrees (trim search, then a calibration conversion and a 4-period conversion through the logic) and print what it reads:

    make demo

Run the tests of the project's own code (measurement code, logic bench and reset test):

    make test

Draw the core and extract it before any simulation that uses the core (`make extract`: Magic writes build/layout/core.gds, and layout/merge_fingers.py merges the extraction's parallel fingers into build/layout/core_extracted.spice, which the benches simulate):

    make extract

`make demo` also runs the same conversion with the filter's amplitude at 0, which must set no_signal. `make signoff` runs the whole check, as CI does (`.ci/run`), and `make cost` then counts its transistor-microseconds.

## Operation

Trim the ring after start-up and after every 5 K change of the die temperature, then run a calibration conversion. A trim made at one temperature does not hold at another: the gm stage's offset stays in volts while Kvco falls with temperature, so a code found at 25 °C can leave the ring far from 250 MHz at -40 °C. The trim search sets each bit from the MSB, keeps it while freq_count reads at or below 250 MHz, and takes one more measurement to keep the nearer of two codes. freq_count reads 0 both for a stopped ring and for a ring faster than the level shifter follows: a 0 at a code above one that ran counts as too fast, a 0 below one that ran as too slow, and when the first code reads 0 the search measures code 0 once to tell the two apart (measure/trim.py).

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | enables the bias; low turns the readout off |
| tpp, tpn | in | thermopile ends, the gm stage's inputs |
| tpcm | out | thermopile common mode, held by the calibration source |
| trim[5:0] | in | trim code, into the logic, which drives the DAC's switches with each bit and its complement; 32 adds nothing, higher codes raise the frequency |
| clk, rst_n | in | 75 MHz clock, reset |
| start, cal_mode, trim_mode, log2_periods[3:0] | in | conversion control, latched at start |
| drive | out | heater drive, 1.17 MHz (37.5 MHz in calibration and trim) |
| busy, done, over, no_signal, bad_setting | out | status |
| phase[15:0] | out | degrees × 256 |
| freq_count[7:0] | out | ring frequency in TRIM, clk_cco / 4 over a drive period, saturating at 255 |

The logic is described in `rtl/README.md`.

## Simulation time

The budget is counted in transistor-microseconds: every transient's simulated time times the MOS devices in its netlist, summed over the sign-off, with a run through d_cosim counted 1.76 times (its CPU time per simulated microsecond against a plain transient of the same netlist, both at typical and side by side). `make cost` prints the count from the run folders of the last `signoff run`. For the run of commit aa27e05 it printed 49,220: conversion 23,469, core_response 13,150, startup 4,620, offset 2,935, trim 1,856, headroom 1,468, noise 1,428 (the planted fault's runs included), power 294. That is over the budget of 30,000 (signoff/pending); a readout netlist holds 136 MOS devices, 61 of them in the extracted core. (The count was taken after the run, with the path of the run's temporary copy of the project pointed at the clone, because `.ci/run` stops at a failed sign-off before `make cost`.)

That CI run (`.ci/run` in a fresh clone, from install to the end of the readout's sign-off) took 3,826 s on 8 cores; it stopped there because the sign-off failed, so the tests did not run in it (`make test-python` was run on its own: 148 tests passed; `make test-rtl` was not rerun, and the RTL did not change). The longest single runs are the conversions through the logic, about 25 minutes each under that load. A machine with 2 cores would need about three times as long, past the 120 minutes that CI allows.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | SPICE subcircuits: gm_stage, cco, level_shifter, core, trim_dac, cal_source |
| layout/ | Magic Tcl script of the core, the finger-merging generator of its simulated netlist, and the layout plot |
| rtl/, tb/, syn/ | conversion control logic, its bench and reset test, synthesis and power estimate |
| benches/ | ngspice decks and command benches of the sign-off configuration; benches/blocks/ has block benches |
| measure/ | measurement code: edge times, demodulated phase, trim search, settling |
| tests/ | tests of the measurement code; tests/cases/ holds inputs written here |
| signoff/ | configurations of the readout and of the drawn core, the locked limits and the pending list |
| doc/ | design review table and failure notes |
