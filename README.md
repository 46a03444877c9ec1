# yamber-phase

yamber-phase is the phase readout of a thermal-diffusivity temperature sensor, IP for a microcontroller on IHP SG13G2. An electro-thermal filter is driven at 1.171875 MHz and returns 1.3 mVpp from two 8 kΩ thermopiles, with a phase of 35 to 60 degrees over -40 to 125 °C. A VCO-based phase-domain sigma-delta modulator digitizes that phase, and a calibration conversion of a known 22.5 degree phase measures the readout's own delay, which is subtracted from every later conversion.

```
 75 MHz clk ─▶┌──────────── yamber_phase_ctrl (rtl/) ────────────┐── drive ──▶ filter (bench model)
              │ phase DAC ─ F_DEM ─▶ sync ─▶ 8-bit up/hold/down    │             │ tpp, tpn (8 kΩ each)
 trim[5:0] ──▶│ CAL_MODE, TRIM        (clocked by clk_cco)         │             │
              │ decimation ◀── sample and residue, toggle hand-over│             ▼
              └─ cal_p/n/dump ─┬─────────────────────▲────────────┘   ┌──────────────── core ─────────────────┐
                               ▼                     │ clk_cco        │ gm_stage ─ccol─▶ cco ─▶ level_shifter │
     code, code_n ─▶ trim_dac ─┼── itrim ──────────────────────────────▶ (bias, start-up, en)                │
                    cal_source ┴─ 80 nA into tpp or tpn, sets tpcm    └────────────────────────────────────────┘
```

The gm stage turns the thermopile voltage into the ring oscillator's current. Its first stage is a PMOS pair at 50 µA a side whose NMOS mirror load shunts 6 % of its width through a diode at the output, so its gain, about 8 with the drains' output conductance, is a ratio of transconductances. The trim DAC sources 0 to 63 LSBs into the first stage's output (itrim); the mirror's output side has nine fingers to its diode side's eight, so it sinks about 33 LSBs of 0.2 µA more than the pair delivers and code 32 leaves itrim near the diode's level. The second stage, an NMOS common-source device with an NMOS cascode, sinks about 85 µA from the ring's lower rail (ccol). A PMOS source mirrors a replica of the second stage, an eighth of its size whose gate sits on the mirror's diode node, and returns seven tenths of the second stage's current into ccol, so the ring's DC current is three tenths of the second stage's at every corner and only mismatch and offset are left to the trim. Two equal PMOS diodes halve ccol and a PMOS follower lifts the half to the cascode's gate, so the second stage and its cascode split ccol's room evenly over temperature. The three-stage ring (10/0.13 and 6.8/0.13 µm) runs near 250 MHz between vdd and ccol, and a differential amplifier referenced to a replica inverter, followed by tapered inverters, gives clk_cco. The logic counts clk_cco up while F_DEM is high and down while it is low, holds the count for 5 clocks of its 75 MHz clock on either side of each F_DEM edge, resolves each edge of that count window to half a ring cycle, and steps F_DEM's phase by 11.25 degrees from the counter's three MSBs. The analog blocks hold no gates: the logic drives each of the trim DAC's steering pairs with a code bit and its complement, and the calibration source's three switches (into tpp, into tpn, dumped to tpcm) from flops on one clock edge.

The [datasheet](doc/datasheet.md) gives the pins, the operation (trim search, calibration conversion, conversion) and the electrical characteristics with their plots.

The core (gm stage, ring and level shifter) is drawn by layout/core.tcl from the kit's Magic device generators, and every row that lists the core simulates its extracted netlist. The trim DAC and the calibration source stay schematic.

![Core layout](doc/core_layout.png)

## Results

The table is the one that `signoff run signoff/yamber_phase.toml` wrote in `.ci/run` on commit 8260032, run on 2026-12-22 in a fresh clone with an empty home (8 cores). Every row that lists the core simulates its extracted netlist (Magic's extraction of layout/core.tcl, parallel fingers merged, the layout's shorted dummies left out); the trim DAC and the calibration source are schematic, and the table's status column says "schematic" for that reason. The model's rows come from the real-number model with the logic, its parameters taken at each corner from the same transistors. The worst of all corners and samples is shown. The power rows add the logic's 0.357 mW, a Liberty estimate from OpenSTA on the routed netlist with its parasitics and clock trees and the activity of a conversion simulated on it, to the 0.388 mW simulated on the transistors. The drawn core's own configuration, `signoff run signoff/yamber_phase_core.toml`, ended SIGNOFF PASS in the same run (DRC clean, LVS matched, core input noise at most 14.07 nV/rtHz at slow_cold and 125 C, the planted layout fault caught).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Readout phase delay at 1.17 MHz, before calibration | at most 4 | 3.9592 | deg | slow_hot phase=60 | 3.4955 | 3.9592 | met on the schematic |
| Residual phase error after calibration, filter model against calibration source | at most 0.3 | 0.1144 | deg | fast_cold phase=60 | 0.003 | 0.1144 | met on the schematic |
| Residual phase error after calibration over mismatch samples, filter model at 35 degrees | at most 0.3 | 0.1004 | deg | typical phase=35 sample 2 | 0.0097 | 0.1004 | met on the schematic |
| Input noise at 1.17 MHz, thermopile excluded, 125 C (a .noise estimate) | at most 15 | 14.234 | nV/rtHz | slow_cold temp=125 | 12.402 | 14.234 | met on the schematic |
| Trimmed oscillator frequency | at least 220, at most 280 | 238.12 | MHz | fast_cold | 238.12 | 249.01 | met on the schematic |
| Trimmed oscillator frequency over mismatch samples | at least 220, at most 280 | 258.56 | MHz | typical sample 5 | 243.76 | 258.56 | met on the schematic |
| 4-period conversion less 4-period calibration conversion, error against the filter model's 35 degrees | at most 3 | 1.0273 | deg | fast_hot phase=35 | 0.2227 | 1.0273 | met on the schematic |
| 4-period conversion less 4-period calibration conversion, error against the filter model's 60 degrees | at most 3 | 0.3164 | deg | typical phase=60 | 0.3164 | 0.3164 | met on the schematic |
| Resolution at 1 kSa/s, thermopile noise included (model) | at most 0.6 | 0.5375 | C rms | slow_hot | 0.3854 | 0.5375 | met on the schematic |
| Resolution at 1 kSa/s, stretch goal (model) | at most 0.5 | 0.5375 | C rms | slow_hot | 0.3854 | 0.5375 | missed on the schematic (stretch) |
| Model against transistor readout phase delay | at most 0.15 | 0.052 | deg | typical | 0.0143 | 0.052 | met on the schematic |
| Readout phase error drift from -40 to 125 C after one calibration at 25 C | at most 0.5 |  | deg |  |  |  | not measured (stretch) |
| Readout power, heater excluded | at most 0.8 | 0.7452 | mW | typical | 0.7452 | 0.7452 | met on the schematic |
| Bias and oscillator settle after supply ramp and enable | at most 20 | 1.1383 | us | slow_cold | 0.4132 | 1.1383 | met on the schematic |
| Phase margin of the loop that holds the thermopile common mode, least over the modes | at least 45 | 72.799 | deg | slow_cold | 72.799 | 81.844 | met on the schematic |
| Self-checking logic bench around the model: failed checks | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Setup slack after routing, slow and fast corners, 5% derate | at least 0 | 0.0963 | ns | typical | 0.0963 | 0.0963 | met |
| Hold slack after routing, slow and fast corners, 5% derate | at least 0 | 0.0386 | ns | typical | 0.0386 | 0.0386 | met |
| Routing violations of the logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| Input pair drain-source voltage above saturation | at least 0.1 | 0.22791 | V | slow_cold phase=35 | 0.22791 | 0.3471 | met on the schematic |
| Tail source drain-source voltage above saturation | at least 0.1 | 0.11488 | V | slow_hot phase=35 | 0.11488 | 0.40523 | met on the schematic |
| Second-stage device drain-source voltage above saturation | at least 0.1 | 0.10049 | V | slow_hot phase=35 | 0.10049 | 0.29102 | met on the schematic |
| Second-stage cascode drain-source voltage above saturation | at least 0.1 | 0.10347 | V | slow_hot phase=35 | 0.10347 | 0.27928 | met on the schematic |
| Kvco at the trimmed code, from input steps on the transistors (model parameter) | at least 110, at most 220 | 65.974 | MHz/mV | slow_hot | 65.974 | 169.94 | missed on the schematic |
| Readout phase delay of the real-number model at the corner's filter phase, before calibration | at most 4 | 3.6365 | deg | typical | 3.6365 | 3.6365 | met on the schematic |
| Largest error of 300 noiseless 4-period conversions less 4-period calibrations, each pair from its own starting point, against the filter model's 35 degrees (model) | at most 3 | 2.2695 | deg | slow_hot | 0.8984 | 2.2695 | met on the schematic |
| Largest error of 300 noiseless 4-period conversions less 4-period calibrations, each pair from its own starting point, against the filter model's 60 degrees (model) | at most 3 | 1.4844 | deg | typical | 1.4844 | 1.4844 | met on the schematic |
| Noiseless 4-period pairs at 35 and 60 degrees that end with a flag, of 600 (model) | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| Conversions that end with a flag among 256 at 1 kSa/s with the thermopiles' noise (model) | at most 0 | 3 |  | slow_hot | 0 | 3 | missed on the schematic |
| Trimmed oscillator frequency with a -3 or +3 sigma input offset, the lower | at least 220, at most 280 | 147.86 | MHz | slow_cold | 147.86 | 250.05 | missed on the schematic |
| Trimmed oscillator frequency with a -3 or +3 sigma input offset, the higher | at least 220, at most 280 | 316.11 | MHz | fast_cold | 245.99 | 316.11 | missed on the schematic |
| Least clk_cco frequency through the filter's signal, trimmed with a 3 sigma input offset | at least 55 | 80.534 | MHz | slow_cold | 80.534 | 213.57 | met on the schematic |
| Greatest clk_cco frequency through the filter's signal, trimmed with a 3 sigma input offset (counter timed at 1.8 ns) | at most 555 | 405.78 | MHz | fast_cold | 290.75 | 405.78 | met on the schematic |
| Conversion with the filter's amplitude at 0 sets no_signal | at least 1 | 1 |  | typical amplitude=0 phase=35 | 1 | 1 | met on the schematic |
| Readout power with the logic as routed, its clock trees and parasitics included (Liberty estimate), heater excluded | at most 0.8 | 0.7452 | mW | typical | 0.7452 | 0.7452 | met on the schematic |
| freq_count of the routed netlist in TRIM with clk_cco at 1.2 GHz (saturating count) | at least 255, at most 255 | 255 |  | typical | 255 | 255 | met |
| freq_count of the routed netlist in TRIM with clk_cco at 1.34 GHz (code 63 at fast_hot) | at least 255, at most 255 | 255 |  | typical | 255 | 255 | met |
| Pulse width and period slack of the TRIM divider with clk_cco at 1.2 GHz, duty cycle 0.36 to 0.64, slow and fast corners | at least 0 | 0.0449 | ns | typical | 0.0449 | 0.0449 | met |
| Pulse width and period slack of the TRIM divider with clk_cco at 1.34 GHz, duty cycle 0.36 to 0.64, slow and fast corners | at least 0 | 0.0135 | ns | typical | 0.0135 | 0.0135 | met |
| Setup slack after routing with clk_cco's duty cycle at 0.36 and at 0.64 (the extracted ring reads 0.38 to 0.64), counter domain timed at 1.8 ns, slow and fast corners, 5% derate | at least 0 | 0.0963 | ns | typical | 0.0963 | 0.0963 | met |
| Skew between the cal_p and cal_n output ports after routing, the larger over the slow and fast corners (design review case R10: 10 ps keeps the calibration phase within the 0.03 degree that the residual budget gives switch timing) | at most 10 | 1.1 | ps | typical | 1.1 | 1.1 | met |

The readout's run ended SIGNOFF OPEN. Every transistor row of the specification is met at every corner, and so are the resolution (at most 0.538 °C rms, at slow_hot), the model's agreement with the transistors (at most 0.052 degrees), the 300 noiseless 4-period pairs a corner from their own starting points (at most 2.27 degrees, at slow_hot and 35 degrees), the readout power with the logic as routed (0.745 mW), the logic's bench (73 cases) and reset test, and the flow's slack (0.096 ns setup, 0.039 ns hold, 0.096 ns with clk_cco's duty at its extremes), routing (no violation) and the calibration switches' skew (1.1 ps). The three planted faults of this configuration were caught: the first stage's output shunt at a tenth of its width by the model's phase delay at typical, the trim DAC's MSB source at ten times its width by the readout power, and freq_count left out of its register's reset by the reset test. What failed is on the pending list, with its reasons and what was tried:

- Kvco at typical, slow_hot and fast_hot (107.8, 66.0 and 101.9 MHz/mV), and the model's conversions that end with no_signal (3 of 256 at slow_hot);
- the two offset rows: with a 3-sigma input offset the trim range falls short at the cold corners (147.9 MHz at code 63 with -3 sigma at slow_cold, 316.1 MHz at code 0 with +3 sigma at fast_cold).

The thinnest rows met are the phase delay at slow_hot (3.959 of 4 degrees), the second stage's headroom at slow_hot (0.1005 of 0.1 V), the TRIM divider's pulse width at 1.34 GHz (0.014 ns) and the readout power (0.745 of 0.8 mW). The stretch rows: the resolution's 0.5 °C is missed at the hot corners (0.538 at slow_hot, 0.519 at fast_hot; 0.385 to 0.423 elsewhere), and the drift is not in the sign-off; the sweep `make drift` reads 0.449 degrees on a typical die against its 0.5 ("Sweeps outside the sign-off", in doc/).

Rows not yet met and parts not yet built are listed, with their reasons, in `signoff/pending`, which CI prints after every run.

## Getting started

You need the tools of the machine this IP is developed on: ngspice 45 with the SG13G2 models under `$PDK_ROOT`, Magic, Netgen and KLayout, Icarus Verilog, Verilator, Yosys, OpenSTA (`sta`), Python 3 with NumPy, pytest and matplotlib, and `signoff`, the sign-off command. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item is on the pending list.

Run the whole readout at the typical corner on the filter model at 35 degrees (trim search, then a calibration conversion and a 4-period conversion through the logic) and print what it reads:

    make demo

`signoff sim` prints a bench's figures only when the bench ends, so `make demo` follows the benches' own logs in their run folders while they run: the trim search's steps, the calibration conversion and conversion it starts, and the readings, with the elapsed time every five minutes. It then prints signoff's result and exits with its status. After the build it takes about 23 minutes: 1,375 s on commit 9a92416, with both conversions held to two cores of the 8-core machine, where the amplitude 0 case ended after 6 minutes and the case at 35 degrees ran 23 minutes in all. It read calibration 26.8008 degrees and conversion 35.5430 degrees, an error of 0.543 degrees, as in the sign-off.

Run the tests of the project's own code (measurement code, logic bench and reset test):

    make test

Draw the core and extract it before any simulation that uses the core (`make extract`: Magic writes build/layout/core.gds, and layout/merge_fingers.py merges the extraction's parallel fingers and leaves out its dummies, whose four terminals share one rail, in build/layout/core_extracted.spice, which the benches simulate):

    make extract

`make demo` also runs the same conversion with the filter's amplitude at 0, which must set no_signal, beside the first, since `signoff sim` runs every case of the bench's rows.

Build the real-number model of the readout with the logic (Verilator; the model bench runs it five times a sign-off, about a minute and a half a corner for 256 conversions of 1024 periods and 600 short pairs):

    make model

Run the sweep that holds a trim code over a 5 K change of the die temperature on 8 mismatch samples (outside the sign-off; about 15 minutes on 8 cores; its results are recorded in "Sweeps outside the sign-off", in doc/), and the one that reads the readout's phase error at -40, 25 and 125 °C after one calibration at 25 °C on a typical die (about 15 minutes):

    make trim-hold
    make drift

Run the transistor conversion pair (calibration, then a 4-period conversion, through the logic) from six starting points, at 60 degrees at typical and at 35 degrees at slow_hot (outside the sign-off; each run is a transistor conversion through d_cosim, about 90 minutes for the twelve on the 8-core machine with other work running; results in "Sweeps outside the sign-off"):

    make conversion-starts

Draw the datasheet's plots in doc/plots from a sign-off run folder, naming the run's commit in each plot (`SKIP=histogram` for a run without the model bench):

    make plots RUN=build/signoff/yamber_phase COMMIT=<commit>

`make signoff` runs the whole check, as CI does (`.ci/run`), and `make cost` then counts its transistor-microseconds.

## Operation

Trim the ring after start-up, after every 5 K change of the die temperature and after any change of vdd, then run a calibration conversion. A trim made at one temperature does not hold at another: the gm stage's offset stays in volts while Kvco falls with temperature, so a code found at 25 °C can leave the ring far from 250 MHz at -40 °C. The trim search sets each bit from the MSB, keeps it while freq_count reads at or below 250 MHz, and takes one more measurement to keep the nearer of two codes. freq_count reads 0 both for a stopped ring and for a ring faster than the level shifter follows: a 0 at a code above one that ran counts as too fast, a 0 below one that ran as too slow, and when the first code reads 0 the search measures code 0 once to tell the two apart (measure/trim.py).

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

The logic, its bench and its flow are described in the logic's own README (rtl/, "Conversion control logic"), and the real-number model in model/'s ("Real-number model of the readout").

## Simulation time

The budget is counted in transistor-microseconds: every transient's simulated time times the MOS devices in its netlist, summed over the sign-off, the planted faults' runs included, with a run through d_cosim counted 1.67 times. That factor is the CPU time of the 15.04 µs conversion at typical through d_cosim against a plain transient of the same netlist whose PWL sources replay the logic's pins, both run side by side with nothing else on the 8-core machine (1,306 s against 780 s); ngspice takes about 1.55 times the timepoints once any event-driven instance is in a circuit. `make cost` prints the count from the run folders of the last `signoff run`, and `.ci/run` prints it after the sign-off.

For the CI run of commit 8260032 it printed 28,485 against the budget of 30,000 (and the 20,000 aimed at): conversion 15,203, core_response 6,449, model 2,316 (five corners and the planted fault's run at typical), offset 1,719, startup 1,288, trim 846, power 342 (with its planted fault's run), noise 322. The conversions grew by 0.3 µs each, for the three-level count's later read and longer division. A readout netlist holds 92 MOS devices: 52 in the extracted core, whose 8 dummies with all four terminals on one rail are left out of the simulated netlist (layout/merge_fingers.py), 24 in the trim DAC and 16 in the calibration source. The previous CI run, of commit 74d3909, counted 28,929 without the model; the room for the model's 2,316 came from those dummies (8 of 100 devices), a start-up record of 2.8 µs after a 0.3 µs supply ramp (4 µs before), and records that end 20 ns past their last period (50 ns before). The real-number model's own runs add CPU but no transistors: about a minute and a half a corner for 256 conversions of 1,024 periods and the 600 short pairs.

That CI run (`.ci/run` in a fresh clone with an empty home, from install through the tests) took 3,254 s on 8 cores, 3,141 s of it the two sign-offs, and 20,832 s of CPU (20,649 user, 183 system); builds and a synthesis of the logic ran beside it for its first 20 minutes. The logic's flow runs three times in it, on two threads each: in the flow bench (580 s), in the power bench and in the power bench's planted fault, which read the routed logic's power. On a machine with 2 cores the same CPU time alone takes at least 174 minutes, against the 120 that CI allows, so the sign-off does not fit the standard machine (signoff/pending).

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | SPICE subcircuits: gm_stage, cco, level_shifter, core, trim_dac, cal_source |
| layout/ | Magic Tcl script of the core, the finger-merging generator of its simulated netlist, and the layout plot |
| rtl/, tb/, syn/ | conversion control logic, its bench (on the real-number model) and reset test, synthesis and power estimate |
| flow/ | the logic through the kit's stock OpenROAD flow: configuration, constraints, clock-tree choice and reports (benches/flow.sh and benches/power.py run it) |
| model/ | real-number model of the readout and the model bench with the logic, built by Verilator (`make model`) |
| benches/ | ngspice decks and command benches of the sign-off configuration; benches/blocks/ has block benches |
| sweeps/ | configurations of sweeps outside the sign-off (`make trim-hold`, `make drift`, `make conversion-starts`), recorded in doc/sweeps.md |
| measure/ | measurement code: edge times, demodulated phase, trim search, settling, step response, the model's output, the routed logic's power report |
| tests/ | tests of the measurement code; tests/cases/ holds inputs written here |
| signoff/ | configurations of the readout and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet and its plots (doc/plots.py), design review table and failure notes |
