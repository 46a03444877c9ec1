# yamber-phase

yamber-phase is the phase readout of a thermal-diffusivity temperature sensor, IP for a microcontroller on IHP SG13G2. An electro-thermal filter is driven at 1.171875 MHz and returns 1.3 mVpp from two 8 kΩ thermopiles, with a phase of 35 to 60 degrees over -40 to 125 °C. A VCO-based phase-domain sigma-delta modulator digitizes that phase, and a calibration conversion of a known 22.5 degree phase measures the readout's own delay, which is subtracted from every later conversion.

```
 75 MHz clk ─▶┌──────────── yamber_phase_ctrl (rtl/) ────────────┐── drive ──▶ filter (bench model)
              │ phase DAC ─ F_DEM ─▶ sync ─▶ 8-bit up/down counter │             │ tpp, tpn (8 kΩ each)
              │ CAL_MODE, TRIM        (clocked by clk_cco)         │             │
              │ decimation ◀── sample and residue, toggle hand-over│             ▼
              └── cal_p/cal_n ─┬─────────────────────▲────────────┘   ┌──────────────── core ─────────────────┐
                               ▼                     │ clk_cco        │ gm_stage ─ccol─▶ cco ─▶ level_shifter │
        trim[5:0] ─▶ trim_dac ─┼── itrim ──────────────────────────────▶ (bias, start-up, en)                │
                    cal_source ┴─ 80 nA into tpp or tpn, sets tpcm    └────────────────────────────────────────┘
```

The gm stage turns the thermopile voltage into the ring oscillator's current. Its first stage is a PMOS pair at 50 µA a side whose NMOS mirror load shunts 6 % of its width through a diode at the output, so its gain, about 8 with the drains' output conductance, is a ratio of transconductances. The trim DAC sources 0 to 63 LSBs into the first stage's output (itrim); the mirror's output side has nine fingers to its diode side's eight, so it sinks about 33 LSBs of 0.2 µA more than the pair delivers and code 32 leaves itrim near the diode's level. The second stage, an NMOS common-source device with an NMOS cascode, sinks about 85 µA from the ring's lower rail (ccol). A PMOS source mirrors a replica of the second stage, an eighth of its size whose gate sits on the mirror's diode node, and returns seven tenths of the second stage's current into ccol, so the ring's DC current is three tenths of the second stage's at every corner and only mismatch and offset are left to the trim. Two equal PMOS diodes halve ccol and a PMOS follower lifts the half to the cascode's gate, so the second stage and its cascode split ccol's room evenly over temperature. The three-stage ring (10/0.13 and 6.8/0.13 µm) runs near 250 MHz between vdd and ccol, and a differential amplifier referenced to a replica inverter, followed by tapered inverters, gives clk_cco. The logic counts clk_cco up while F_DEM is high and down while it is low, and steps F_DEM's phase by 11.25 degrees from the counter's three MSBs.

The core (gm stage, ring and level shifter) is drawn by layout/core.tcl from the kit's Magic device generators, and every row that lists the core simulates its extracted netlist. The trim DAC and the calibration source stay schematic.

![Core layout](doc/core_layout.png)

## Results

The table is the one that `signoff run signoff/yamber_phase.toml` wrote in `.ci/run` on commit b481082, run on 2026-12-20 in a fresh clone (8 cores). Every row that lists the core simulates its extracted netlist (Magic's extraction of layout/core.tcl, parallel fingers merged); the trim DAC and the calibration source are schematic, and the table's status column says "schematic" for that reason. The worst of all corners and samples is shown. The power row adds the logic's 0.40 mW, a Liberty estimate from OpenSTA on the synthesised netlist, to 0.40 mW simulated on the transistors.

That run ended SIGNOFF FAIL. The 4-period conversion at 35 degrees read 4.06 degrees off at slow_hot, over its limit of 3 degrees, because Kvco at the slow corners is about 40 MHz/mV (failure note "Kvco at the slow corners too low for the 4-period conversion"); this row was met by the earlier design and is not on the pending list. The planted pair-width fault did not apply in that run, because its patch had been written before the last change of gm_stage.spice; the patch was renewed afterwards. The drawn core's own configuration, `signoff run signoff/yamber_phase_core.toml`, ended SIGNOFF PASS in the same run (DRC clean, LVS matched, core input noise at most 14.06 nV/rtHz at 125 C on the extracted core, planted layout fault caught).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Readout phase delay at 1.17 MHz, before calibration | at most 4 | 3.7036 | deg | fast_hot phase=35 | 2.438 | 3.7036 | met on the schematic |
| Residual phase error after calibration, filter model against calibration source | at most 0.3 | 0.1053 | deg | slow_cold phase=60 | 0.0001 | 0.1053 | met on the schematic |
| Residual phase error after calibration over mismatch samples, filter model at 35 degrees | at most 0.3 | 0.0753 | deg | typical phase=35 sample 2 | 0.0091 | 0.0753 | met on the schematic |
| Input noise at 1.17 MHz, thermopile excluded, 125 C (a .noise estimate) | at most 15 | 14.76 | nV/rtHz | slow_cold temp=125 | 12.721 | 14.76 | met on the schematic |
| Trimmed oscillator frequency | at least 220, at most 280 | 239.53 | MHz | fast_hot | 239.53 | 253.28 | met on the schematic |
| Trimmed oscillator frequency over mismatch samples | at least 220, at most 280 | 258.19 | MHz | typical sample 5 | 245.03 | 258.19 | met on the schematic |
| 4-period conversion less 4-period calibration conversion, error against the filter model's 35 degrees | at most 3 | 4.0625 | deg | slow_hot phase=35 | 1 | 4.0625 | missed on the schematic |
| 4-period conversion less 4-period calibration conversion, error against the filter model's 60 degrees | at most 3 | 1.875 | deg | typical phase=60 | 1.875 | 1.875 | met on the schematic |
| Resolution at 1 kSa/s, thermopile noise included (model) | at most 0.6 |  | C rms |  |  |  | not measured |
| Resolution at 1 kSa/s, stretch goal (model) | at most 0.5 |  | C rms |  |  |  | not measured (stretch) |
| Model against transistor readout phase delay | at most 0.15 |  | deg |  |  |  | not measured |
| Readout phase error drift from -40 to 125 C after one calibration at 25 C | at most 0.5 |  | deg |  |  |  | not measured (stretch) |
| Readout power, heater excluded | at most 0.8 | 0.7997 | mW | typical | 0.7997 | 0.7997 | met on the schematic |
| Bias and oscillator settle after supply ramp and enable | at most 20 | 2.5158 | us | slow_hot | 1.0428 | 2.5158 | met on the schematic |
| Phase margin of the loop that holds the thermopile common mode, least over the modes | at least 45 | 72.873 | deg | slow_cold | 72.873 | 81.868 | met on the schematic |
| Self-checking logic bench around the model: failed checks | at most 0 | 1 |  | typical | 1 | 1 | missed |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Setup slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Hold slack after routing, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic | at most 0 |  |  |  |  |  | not measured |
| Input pair drain-source voltage above saturation | at least 0.1 | 0.23505 | V | slow_cold | 0.23505 | 0.35566 | met on the schematic |
| Tail source drain-source voltage above saturation | at least 0.1 | 0.11048 | V | slow_hot | 0.11048 | 0.40167 | met on the schematic |
| Second-stage device drain-source voltage above saturation | at least 0.1 | 0.11281 | V | slow_hot | 0.11281 | 0.29675 | met on the schematic |
| Second-stage cascode drain-source voltage above saturation | at least 0.1 | 0.11018 | V | slow_hot | 0.11018 | 0.28246 | met on the schematic |
| Trimmed oscillator frequency with a -3 or +3 sigma input offset, the lower | at least 220, at most 280 | 0 | MHz | slow_cold | 0 | 247.74 | missed on the schematic |
| Trimmed oscillator frequency with a -3 or +3 sigma input offset, the higher | at least 220, at most 280 | 235.94 | MHz | slow_cold | 235.94 | 259.33 | met on the schematic |
| Least clk_cco frequency through the filter's signal, trimmed with a 3 sigma input offset | at least 55 | 0 | MHz | slow_cold | 0 | 226.25 | missed on the schematic |
| Greatest clk_cco frequency through the filter's signal, trimmed with a 3 sigma input offset (counter timed at 1.8 ns) | at most 555 | 309.36 | MHz | fast_cold | 254.95 | 309.36 | met on the schematic |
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

Trim the ring after start-up and after every 5 K change of the die temperature, then run a calibration conversion. A trim made at one temperature does not hold at another: the gm stage's offset stays in volts while Kvco falls with temperature, so a code found at 25 °C can leave the ring far from 250 MHz at -40 °C. The trim search sets each bit from the MSB, keeps it while freq_count reads at or below 250 MHz, and takes a seventh measurement to keep the nearer of two codes.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | enables the bias; low turns the readout off |
| tpp, tpn | in | thermopile ends, the gm stage's inputs |
| tpcm | out | thermopile common mode, held by the calibration source |
| code0 to code5 | in | trim code; 32 adds nothing, higher codes raise the frequency |
| clk, rst_n | in | 75 MHz clock, reset |
| start, cal_mode, trim_mode, log2_periods[3:0] | in | conversion control, latched at start |
| drive | out | heater drive, 1.17 MHz (37.5 MHz in calibration and trim) |
| busy, done, over, no_signal, bad_setting | out | status |
| phase[15:0] | out | degrees × 256 |
| freq_count[7:0] | out | ring frequency in TRIM, clk_cco / 4 over a drive period, saturating at 255 |

The logic is described in `rtl/README.md`.

## Simulation time

The budget is counted in transistor-microseconds: every transient's simulated time times the MOS devices in its netlist, summed over the sign-off, with a run through d_cosim counted 1.76 times (its CPU time per simulated microsecond against a plain transient of the same netlist, both at typical and side by side). `make cost` prints the count from the run folders of the last `signoff run`. For the run of commit b481082 it printed 50,723: conversion 24,332, core_response 14,062, startup 4,795, offset 3,043, trim 1,925, headroom 1,522, noise 740, power 304. That is over the budget of 30,000 (signoff/pending); a readout netlist holds 141 MOS devices, 60 of them in the extracted core.

That CI run (`.ci/run` in a fresh clone, from install to the end of the readout's sign-off) took 3,340 s on 8 cores with every core busy; it stopped there because the sign-off failed, so the tests did not run in it. The longest single runs are the conversions through the logic, about 25 minutes each under that load. A machine with 2 cores would need about three times as long, past the 120 minutes that CI allows.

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
