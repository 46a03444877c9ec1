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

The gm stage turns the thermopile voltage into the ring oscillator's current. Its first stage is a PMOS pair whose load mirrors 88 % of the current and shunts the rest through a diode, so its gain of about 10 is a ratio of transconductances. The second stage sinks about 76 µA through a cascode from the ring's lower rail (ccol), and a PMOS source returns all but the ring's 10 µA, so the whole small-signal current of the second stage reaches the ring. The three-stage ring runs near 250 MHz between vdd and ccol, and a differential amplifier referenced to a replica inverter, followed by tapered inverters, gives clk_cco. The logic counts clk_cco up while F_DEM is high and down while it is low, and steps F_DEM's phase by 11.25 degrees from the counter's three MSBs.

## Results

The table is from `signoff run signoff/yamber_phase.toml` on this commit's parent tree (RESULTS_RUN). Every figure is on the schematic (transistors with estimated wire loads), at the corner named; no block is drawn yet.

RESULTS_TABLE

Rows not yet met and parts not yet built are listed, with their reasons, in `signoff/pending`, which CI prints after every run.

## Getting started

You need the tools of the machine this IP is developed on: ngspice 45 with the SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Verilator, Yosys, OpenSTA (`sta`), Python 3 with NumPy and pytest, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list.

Run the whole readout at the typical corner on the filter model at 35 degrees (trim search, then a calibration conversion and a 4-period conversion through the logic) and print what it reads:

    make demo

Run the tests of the project's own code (measurement code, logic bench and reset test):

    make test

`make signoff` runs the whole check, as CI does (`.ci/run`).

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

TIMING_TEXT

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | SPICE subcircuits: gm_stage, cco, level_shifter, core, trim_dac, cal_source |
| rtl/, tb/, syn/ | conversion control logic, its bench and reset test, synthesis and power estimate |
| benches/ | ngspice decks and command benches of the sign-off configuration; benches/blocks/ has block benches |
| measure/ | measurement code: edge times, demodulated phase, trim search, settling |
| tests/ | tests of the measurement code; tests/cases/ holds inputs written here |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | design review table and failure notes |
