# Conversion control logic

`yamber_phase_ctrl` runs the phase readout. It divides the 75 MHz clock by 64 into the 1.171875 MHz drive, generates F_DEM through a 3-bit phase DAC, counts the oscillator's edges up and down in the clk_cco domain with a hold around each F_DEM edge, closes the first-order sigma-delta loop, and turns a conversion into a phase in degrees. It also provides CAL_MODE for the calibration conversion and TRIM for the oscillator frequency search.

## Files

| File | Contents |
|---|---|
| `yamber_phase_ctrl.sv` | top level: drive period timing, phase DAC, modes, sequencer, decimation |
| `yamber_phase_counter.sv` | 8-bit up/hold/down counter with its half-cycle count, its synchronizers and the sample hand-over (clk_cco domain) |
| `yamber_phase_trim_counter.sv` | divide-by-4 and the saturating TRIM counter |
| `yamber_phase_divider.sv` | sequential restoring divider for the preset and the residue |
| `yamber_phase_sync.sv`, `yamber_phase_reset_sync.sv` | two-flop synchronizer (on either clock edge), reset synchronizer (optionally clocked only until its release) |
| `yamber_phase_clock_gate.sv` | latch-based clock gate, mapped to `sg13g2_lgcp_1` in synthesis |
| `yamber_phase_cosim.sv` | one-vector wrapper for ngspice's d_cosim |
| `Makefile` | `sim`, `reset`, `cosim`, `synth`, `power` |
| `../flow/` | the stock OpenROAD flow's script, settings, constraints and reports (section Flow) |

The testbenches are in `tb/` and the synthesis and power scripts in `syn/`.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| `clk` | in | 1 | 75 MHz clock; `start`, `cal_mode`, `trim_mode` and `log2_periods` are sampled on its rising edge |
| `rst_n` | in | 1 | asynchronous reset, active low; release is synchronized inside |
| `clk_cco` | in | 1 | level-shifted ring oscillator, 55 to 450 MHz in normal and calibration use, up to 1.2 GHz in TRIM |
| `start` | in | 1 | starts a conversion, or a TRIM measurement, when high while `busy` is low |
| `cal_mode` | in | 1 | CAL_MODE: drive pin at 37.5 MHz, calibration source switched, conversions are calibrations |
| `trim_mode` | in | 1 | TRIM; takes priority over `cal_mode` |
| `log2_periods` | in | 4 | p, with N = 2^p closed-loop periods a conversion; 2 to 10 |
| `trim` | in | 6 | trim DAC code from the microcontroller, held still while a conversion runs |
| `drive` | out | 1 | filter drive pin |
| `cal_p`, `cal_n` | out | 1 | calibration source switches into tpp and tpn, both low outside CAL_MODE |
| `cal_dump` | out | 1 | calibration source switch into tpcm, high outside CAL_MODE, in TRIM and in reset |
| `busy` | out | 1 | high from the clock after an accepted start until the conversion ends or aborts |
| `done` | out | 1 | high from the end of a conversion or TRIM measurement until the next start |
| `over` | out | 1 | the last conversion left the DAC range or read outside 11.25 to 90 degrees |
| `no_signal` | out | 1 | the probes differed by less than 5 counts (10 half counts), or a sample hand-over was missing |
| `bad_setting` | out | 1 | the last start was refused because p was outside 2 to 10 |
| `phase` | out | 16 | result in degrees x 256, two's complement |
| `freq_count` | out | 8 | clk_cco / 4 counted over one drive period, saturating at 255; 0 for a stopped ring |
| `code` | out | 6 | `trim` buffered, to the trim DAC's steering switches |
| `code_n` | out | 6 | `trim` inverted, to the trim DAC's steering switches |

Every output except `code` and `code_n` comes straight from a register in the `clk` domain. `code` and `code_n` are `trim` through one buffer or inverter a bit, so the trim DAC needs no gates of its own.

## One drive period

A 6-bit counter numbers the 64 clocks of the drive period (5.625 degrees a clock). Every pin and internal line below is a register, so all of them share one clock of latency and keep their relative timing. k is the period's phase DAC code and k' the previous period's.

| Clocks | Event |
|---|---|
| 0 to 31 | drive (normal mode) and the internal reference high; the reference's rising edge is the drive edge |
| 4 to 35 | `cal_p` high in CAL_MODE, `cal_n` low (22.5 degrees after the drive edge); `cal_dump` low throughout CAL_MODE |
| 0 to 12 + 2k' | counting down, the end of the previous code's down span (from 2k' - 9 for k' of 5 or more, its hold wrapping past clock 63) |
| 13 + 2k' to 22 + 2k | gap: the count holds, and the counter domain samples it once it has seen the gap open |
| 18 + 2k | F_DEM rises for code k, a phase of 101.25 + 11.25k degrees |
| 23 + 2k to 44 + 2k | counting up |
| 45 + 2k to 54 + 2k | hold around F_DEM's falling edge at 50 + 2k |
| 55 + 2k onwards | counting down, for 22 clocks, into the next period |
| 25 + 2k' | the sample is read, the period's increment taken and the loop updated |
| 50 | running count preset, in period 3 of a conversion only |
| 62 | next period's code loaded |
| 48 | `freq_count` updated in TRIM |

The count holds for 5 clocks (28.1 degrees) on either side of each F_DEM edge, and counts up for 22 clocks and down for 22 clocks, so between two samples the free-running counts cancel and each interval holds exactly one code's pattern, whatever code came before. The gap is the previous code's hold before F_DEM's rising edge, stretched or shortened to the new code's: it lasts 10 + 2(k - k') clocks. The next code, the preset's included, may fall by 3 at most, which keeps the gap 4 clocks or longer. A start sets both codes to the first probe, so period 0 opens with that code's down span, and its gap gives the first sample, which the period-0 read takes as the reference for period 1's increment. The sample is taken in the gap, where the count stands still, so the moment it is taken does not enter the count. The sample of one period reaches the `clk` domain after the next code has had to be chosen, so each period's code comes from the running count one period earlier: the loop has one period of delay, and its gain, 11.25 G/32 with G in whole counts a degree, must stay below 1. It is at most about 0.42, in the calibration at fast_cold (Kvco 170 MHz/mV) with 15 % more calibration current.

The three-level count weighs the filter's harmonic n by cos(28.1 n degrees)/n² against the square count's 1/n²: the third harmonic falls to a tenth, and the reading lies 0.32 degrees above the filter's phase at 35 degrees and 0.45 above it at 60 degrees, where the square count read 0.44 and 1.27 above it (`measure.etf.ideal_reading` with `hold` = 28.125). The calibration source's square wave reads its own phase, with no share of this kind.

Each edge of the count window is resolved to half a ring cycle: the window is sampled on both clk_cco edges, and where the falling-edge sample, taken half a cycle before the rising-edge one, differs from it, a 4-bit half count moves by one: against the count's sign where the window opens (the half cycle before the whole count's first edge did not count) and with it where it closes (the half cycle after its last edge did). A period's increment in half counts is twice the 8-bit count's increment plus the 4-bit half count's, each taken modulo its width between two samples, and the decimation uses it; the quantizer takes the whole count.

## Modes

| Mode | `drive` | `cal_p`, `cal_n` | `cal_dump` | clk_cco logic |
|---|---|---|---|---|
| normal | 1.17 MHz, high for clocks 0 to 31 | both low | high | up/hold/down counter while `busy`, otherwise gated off and reset |
| CAL_MODE | 37.5 MHz, toggling every clock | square wave from clock 4, and its complement | low | as normal |
| TRIM | 37.5 MHz | both low | high | divide-by-4 and TRIM counter only; the up/hold/down counter is gated off and reset |

Exactly one of `cal_p`, `cal_n` and `cal_dump` is high at any time. The three are registered together, so they change on the same clock edge, and `cal_dump` is high in reset.

The pins follow `cal_mode` and `trim_mode` at once, whether or not a conversion runs, so the filter keeps its self-heating. The internal 1.17 MHz reference keeps running in every mode and stays the timing reference.

## Conversion

A start is accepted when `start` is high, `busy` is low and p is in range. The settings are latched, `busy` rises, `done`, `over`, `no_signal` and `bad_setting` clear, and the oscillator domain leaves reset. The conversion then begins at the first drive edge at least 16 clocks later.

| Period | Code | Use |
|---|---|---|
| 0 | first probe a | settling; its gap gives the first sample |
| 1 | a | probe dS_a |
| 2 | a + 2 | probe dS_b |
| 3 | a + 2 | closed loop, counted, while the preset is worked out |
| 4 | the preset's code | closed loop, counted |
| 5 to N + 2 | C[7:5] of the period before last, falling by 3 at most | closed loop, counted |

The probe codes are 0 and 2 for a calibration and 2 and 4 otherwise. Each period's increment is read in the next period, at clock 25 + 2k': dS in whole counts and dH in half counts. At the read of period 3 the logic checks the probe split D = dH_a - dH_b in half counts. With |D| < 10 the conversion ends with `no_signal`, and with D <= -10 (the characteristic falls between the probes) or D > 255 it ends with `over`. Otherwise it divides 2 dH_a by D and presets the running count C to 32 (a + 1 + floor(2 dH_a / D)), the code boundary nearest the balance, clamped to the DAC range 0 to 224; that code is period 4's. Each closed-loop period adds its signed 8-bit whole increment to C (12 bits), its half-count increment to the residue R (14 bits), and its code to the code sum. A C outside 0 to 255, or an R beyond +-2047 half counts, ends the conversion with `over`.

After the last period the residue R, the closed-loop periods' increments in half counts, is divided by D, and

theta = 11.25 + (11.25 sum(k) + 22.5 R / D) / N degrees,

which is the architecture's 11.25 + (11.25/32)(32 sum(k) + r R)/N with r = 32 / (11.25 G) and G = D / 22.5, G and R both in half counts. A theta outside 11.25 to 90 degrees ends the conversion with `over`. Otherwise:

- a calibration stores theta_cal = theta and shows `phase` = theta_cal;
- a normal conversion shows `phase` = theta - theta_cal + 22.5.

Before any calibration theta_cal is 22.5 degrees, so `phase` is the raw theta. A conversion that ends with a flag leaves `phase` and theta_cal unchanged. `done` rises and `busy` falls in the same clock at the end of every conversion, flagged or not.

### Timing of a conversion

From the accepted start, a conversion takes up to 1.25 periods of arming, N + 3 periods, and up to 66 clocks for the last read (clock 25 + 2k'), the division and the result: up to 7.9 us for N = 4, 18.2 us for N = 16 and 878 us for N = 1024.

### Misuse

| Case | Result |
|---|---|
| `start` while `busy` | ignored |
| p outside 2 to 10 | `bad_setting` rises, `done`, `over` and `no_signal` clear, `busy` stays low, `phase` and theta_cal are kept |
| `cal_mode` or `trim_mode` changes while `busy` | abort: `busy` falls, `done` stays low, theta_cal and `phase` are kept |
| no hand-over from the clk_cco domain by clock 25 + 2k' of a period | `no_signal`, with `done`; a ring below about 40 MHz ends a conversion this way (the code pair cases run at 40 MHz and fail at 35 MHz) |

## TRIM

While `trim_mode` is high, the oscillator is divided by 4 and the quarter-rate edges are counted between two synchronized drive edges, one period (853.3 ns) apart. The result is handed to the `clk` domain by a toggle and loaded into `freq_count` at clock 48 of every period. A period with no hand-over loads 0, so a stopped ring reads 0. The count saturates at 255, which is reached at 1.2 GHz. 250 MHz reads 53 or 54.

A start in TRIM needs no valid p. It raises `busy`, and `done` rises once `freq_count` holds a window that began at least 16 clocks after the start (up to 3 periods, 2.6 us). You can also read `freq_count` without a start, since it is refreshed every period. Readings follow the ring down to about 15 MHz (checked at 12 and 20 MHz). A slower ring cannot deliver its hand-over by clock 48 and reads 0 or a wrong small count.

## Clock domains

| Domain | Clock | Contents |
|---|---|---|
| control | `clk` | everything except the blocks below |
| counter | `clk_cco`, gated by the conversion's run enable | synchronizers of the count window (on both edges) and the direction, 8-bit counter, half count, sample and toggle |
| TRIM | `clk_cco`, gated by TRIM, then divided by 4 | divide-by-4, reference synchronizer, window counter, result and toggle |

Only single-bit synchronizers cross between the domains: the count window (`count_enable`, on both ring edges) and the direction (`count_up`) into the counter domain, the reference into the TRIM domain, and the two toggles back into `clk`. The direction rises one clock before the up span opens (22 + 2k, in the gap, at least 3 clocks after the gap opened) and falls at F_DEM's falling edge, 5 clocks into the hold after the up span, so the two synchronizers never disagree while the count runs. The sample and TRIM result buses are read only after their toggle has passed its synchronizer, and they stay still for a whole period. Every clk_cco flop has an asynchronously asserted reset that is released by its own reset synchronizer. The domains' clock gates take their enables straight from `clk` registers, which is safe because each gated domain is held in reset whenever its enable changes.

The counter domain's synchronizers, half count and sample are clocked only around the changes of the two lines: a gate opens one `clk` period before each change (`sync_window`, a `clk` register that is not synchronized) and keeps open three periods after it, at least two ring cycles at 55 MHz, so the first flops take the new value inside it, and the domain's own `settling` term keeps it open until every stage and the half-count and sample logic hold the new value. While the window opens or closes, every flop behind that gate already holds its input, so a clipped clock pulse cannot change one. Its rising-edge flops then see about one ring edge in three. The reset synchronizers of the `clk` and counter domains are clocked only until their release has passed them.

In the counter domain the 8-bit counter is split into four 2-bit pairs, each stepping by one (up while the direction is high, down while it is low) on every edge of its own clock. The lowest pair's clock is the domain's clock gated by the synchronized count window. Each pair above it runs behind a clock gate that sits on the clock of the pair below and opens when that pair is at its end in the count's direction (3 counting up, 0 counting down), so a pair steps exactly when every pair below it is at its end, as in a plain 8-bit up/down counter that holds outside the window: the count is exact at every edge and the sample reads it as before. Each pair's logic is two gates deep, short enough for the counter domain's 1.8 ns budget, and each gate's enable comes from the flops of the pair on the gate's own clock, so the tree puts the gate's clock pin and those flops at about one arrival (section Flow). The upper gates see fewer edges as well: the gate of pair i clocks on one ring edge in 4^(i-1). Only the two divider flops run at 1.2 GHz.

## Power

Registers that change only at drive-period events or when their value changes are written with enables, and synthesis gates their clocks with `sg13g2_lgcp_1` cells, down to a single flop. The logic's power at the readout's power row is the routed logic's, from the sign-off's power bench (benches/power.py): it runs the flow, simulates a 16-period conversion on the routed netlist in Icarus (the cells' functional models), and OpenSTA reads the power of that netlist with its extracted parasitics and the VCD's activity on every pin, the clock trees' buffers included (benches/logic_power.tcl). `make power` gives the same estimate on the synthesised netlist, with no clock tree and no wires. Both are Liberty estimates on the typical Liberty (1.2 V, 25 C), not transistor simulations.

| Figure | Value | Run |
|---|---|---|
| cells, synthesised | 2100 (280 flip-flops, 40 clock gates), 32574 um^2 | `make -C rtl synth` on commit 0dcfd0f |
| logic power, synthesised netlist | 0.259 mW | `make -C rtl power` on commit 0dcfd0f |
| logic power, routed netlist with parasitics | 0.357 mW | power bench, `signoff sim signoff/yamber_phase.toml power --corner typical` on commit 0dcfd0f |

The routed figure by group (power bench's `power_group` lines, same run):

| Group | Cells | Power |
|---|---|---|
| registers | 280 | 0.137 mW |
| clock tree of clk | 13 sg13g2_buf_2 | 0.065 mW |
| clock tree of the counter domain's synchronizer clock | 3 sg13g2_buf_2, 2 inverters | 0.013 mW |
| 12 other clock trees, of 75 MHz register groups of 9 to 37 flops | | 0.002 mW |
| clock gates | 40 | about 0.08 mW |
| other cells | | about 0.05 mW |

Most of the flops see few clock edges. At clk_cco, during a conversion, only the lowest counter pair (behind the count window's gate) and the synchronizers' clock (open about a third of the time) run; the reset synchronizers stop once released; at 75 MHz only the drive period counter's lowest bit, the calibration switches' three registers and the clock gates' own inputs see every clock. A tree is built only on a clock net with more than 8 sinks (flow/pre_cts.tcl), so clk_cco and the counter domain's gated clocks of two to four sinks are driven by their port or gate directly: with a tree on every clock net, the routed logic read 0.431 mW (failure note "Logic power above its budget").

## Flow

`bash flow/run.sh [BUILD]` takes the logic through the stock OpenROAD flow in `$FLOW_HOME`, platform ihp-sg13g2, to a routed layout. Everything it writes goes under `BUILD` (default `build/flow`).

1. `make -C rtl synth`: the project's own synthesis, whose clock gates are `sg13g2_lgcp_1` cells (the platform keeps that cell out of its own synthesis). The flow takes the netlist as `SYNTH_NETLIST_FILES`.
2. The stock flow with `flow/config.mk` and `flow/constraint.sdc`, floorplan to final report: CORNERS = slow fast (1.08 V 125 C and 1.32 V -40 C Liberty), hold repaired with a 50 ps margin, clock trees of sg13g2_buf_1 and buf_2 with no dummy loads, built only on clock nets of more than 8 sinks and on the TRIM clocks (`flow/pre_cts.tcl`; a smaller net is driven by its port or clock gate), clusters of 8 sinks and a 100 um buffer distance (Liberty's fanout limit of 8) and no insertion delay (each clock gate's clock pin arrives with the flops on the same clock net, which the counter's chained pair gates need), tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a global-routing layer adjustment of 0.3, fillers without decaps, two threads. Before the pins are placed and again after global placement, `flow/cal_switches.tcl` builds cal_p, cal_n and cal_dump as three copies of one register (sg13g2_dfrbpq_2), port buffer (sg13g2_buf_2, kept from the repair) and port, side by side one register width (13.44 um) apart on the bottom edge, so the two switch drives have the same wires and loads (design review case R10; failure note "cal_p to cal_n skew 19.8 ps at the slow corner"). After the tree is built, `flow/post_cts.tcl` reads the constraints again with propagated clocks and repairs timing; timing is repaired again after global routing, with the whole constraints.
3. `flow/report.tcl`: the final database with its extracted parasitics, one Liberty corner a session (slow, then fast), the constraints with propagated clocks and the 5% derate. It writes `yp_timing_slow.rpt` and `yp_timing_fast.rpt` beside the flow's own reports: worst setup and hold slack over every check, check_setup, the cal_p/cal_n skew and the TRIM divider's pulse width and period checks.

`benches/flow.sh` runs it and prints the figures below as the command bench `flow` (`signoff sim signoff/yamber_phase.toml flow`); a missing report or a line it cannot parse stops it with a non-zero exit.

### Constraints

| Clock | Where | Period | Why |
|---|---|---|---|
| `clk` | port | 13.333 ns | 75 MHz control clock |
| `clk_cco` | port | 1.8 ns | counter domain, behind its clock gate: the ring reaches up to 555 MHz through the filter's signal |
| `clk_trim` | output of the TRIM clock gate | 0.8 ns | the first divider flop at up to 1.25 GHz; defined on the gate, it stops `clk_cco` there |
| `clk_trim_half`, `clk_trim_quarter` | root buffer after each divider flop | divide by 2 each | the second divider flop, then the divided TRIM domain (window counter, its synchronizer, result, toggle) |

Before the tree exists the divided clocks sit on the flops' outputs; from then on on the root buffers that `flow/post_cts.tcl` puts after them (failure note "Timing repair stopped on the divided TRIM clocks"). Uncertainty is 0.1 ns for setup on `clk` and `clk_cco`, 0.05 ns on the TRIM clocks and 0.05 ns for hold; the derate is 5% early and late on cells and nets. Inputs and outputs have 30% of the clk period, counted from the clock's arrival at the cal_p register once the tree is built, with a buf_4 driver and a 10 fF load; rst_n has no removal check (its release goes through the reset synchronizer).

Every crossing is listed; a path between the domains that is not listed is timed as if the clocks were related, and fails:

| Crossing | Constraint | Why |
|---|---|---|
| the count window (both edges) and the direction into the counter's synchronizers, reference into the TRIM synchronizer, the two toggles into clk | max delay 1.8 ns, data path only; no hold check | single-bit two-flop synchronizers; the bound keeps the window's and the direction's edges within one count of each other |
| sample and TRIM result buses into clk | max delay 13.333 ns, data path only; no hold check | read only after their toggle has crossed, at least two clk periods after they were launched with it; the bound is what keeps that margin |
| cco_run, trim_run and the clk reset into the ring domains' clock gates and resets | max delay 13.333 ns, data path only; no hold check | each domain is held in reset whenever its enable changes and releases through its own reset synchronizer |
| sync_window into the counter domain's synchronizer clock gate | max delay 13.333 ns, data path only; no hold check | it opens one clk period ahead of each line change and closes three after, while every gated flop holds its input |
| the counter domain's reset release into the window's falling-edge synchronizer | no recovery or removal check | those two flops sample an unsynchronized line anyway, and the domain's first sample follows the release by many ring cycles |
| TRIM reset release into the divided clocks | no removal check | the divider flops are in the same reset, so the divided clocks stand still until one TRIM period after the release; recovery stays timed |

### Figures

From the flow bench in the CI run of commit 8260032 (`signoff run signoff/yamber_phase.toml`), as printed by `benches/flow.sh`:

| Figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | Printed |
|---|---|---|---|
| setup slack, all checks | 0.096 ns | 0.479 ns | `setup_slack_ns = 0.0963` |
| hold slack, all checks | 0.165 ns | 0.039 ns | `hold_slack_ns = 0.0386` |
| setup slack with clk_cco's duty cycle at 0.36 and 0.64 | 0.096 ns | 0.376 ns | `counter_duty_setup_slack_ns = 0.0963` |
| routing violations | | | `route_violations = 0` |
| cal_p to cal_n skew | 0.5 ps | 1.1 ps | `cal_switch_skew_ps = 1.1` |
| TRIM divider pulse width / period slack, 1.2 GHz | 0.045 ns | 0.207 ns | `trim_pulse_slack_1200mhz_ns = 0.0449` |
| TRIM divider pulse width / period slack, 1.34 GHz | 0.014 ns | 0.175 ns | `trim_pulse_slack_1340mhz_ns = 0.0135` |
| freq_count of the routed netlist, 1.2 GHz | | | `trim_count_1200mhz = 255` |
| freq_count of the routed netlist, 1.34 GHz | | | `trim_count_1340mhz = 255` |

The flow's own multi-corner final report (`6_report.json`, both corners in one session) reads 0.060 ns setup and -0.195 ns hold; in one session a divided clock's latency mixes the corners, so the figures above come from one corner a session.

The skew is the larger difference between the arrivals of cal_p and cal_n at the ports, cal_p rising against cal_n falling and cal_p falling against cal_n rising, late against late and early against early (`flow/report.tcl`). At about 0.1 degree for 40 ps, 1.1 ps is about 0.003 degree. The two paths are copies of one another, so what is left is each cell pair's own rise/fall difference into the port's 10 fF, which dfrbpq_2 with buf_2 keeps within about 1 ps at both corners (failure note "cal_p to cal_n skew 19.8 ps at the slow corner").

The TRIM checks redefine clk_cco and the TRIM clock at 1.2 and 1.34 GHz with a high time of 0.36 and of 0.64 of the period (the ring's duty cycle reads 0.38 to 0.64 on the extracted core) and read every pulse width and period check on the TRIM clock gate, the two divider flops and the TRIM reset synchronizer; the worst is the first divider flop's low time at duty 0.64. The duty-cycle check reads the constraints again with clk_cco at 1.8 ns and a high time of 0.36 and of 0.64 of it, so the counter domain's one path from a falling-edge flop to a rising-edge flop gets the ring's shorter half. The count itself is a run of the routed netlist (`6_final.v`) on the cells' functional models with 100 ps register delays (`tb/yamber_phase_trim_gate_tb.sv`). It is not timed: Icarus cannot read the cells' specify blocks, so the flow's SDF cannot be annotated, and OpenSTA's pulse width and period checks stand in for the timing.

| Figure | Value |
|---|---|
| cells after routing | 2384, fillers aside: 280 flip-flops, 40 clock gates, 73 clock buffers |
| cell area after routing | 35150 um^2 in a core of 80695 um^2 (die 102634 um^2) |
| wall time of the flow script, two threads | 580 s in the CI run of commit 8260032 (`flow_seconds`; the stock flow 568 s) |

Not run: the flow's `make lvs` (fails as installed), its DRC, and a timed simulation with SDF.

## Testbenches

| Target | Bench | Prints |
|---|---|---|
| `make -C rtl sim` | `tb/yamber_phase_ctrl_tb.sv` with the readout model `model/yamber_phase_readout_model.sv` | one line a case, then `N passed, M failed` |
| `make -C rtl reset` | `tb/yamber_phase_reset_tb.sv`, clk_cco held still | `checked_output_bits = 45`, `unknown_outputs = N` |
| `make -C rtl cosim` | `tb/cosim_smoke.sp` in ngspice through d_cosim | `freq_count = N`, `cosim_check = 1` |
| `make -C rtl power` | `tb/yamber_phase_power_tb.sv` on the synthesized netlist with the readout model, then `syn/power.tcl` | `logic_power_mw = X` |
| `make model` | `model/yamber_phase_model_tb.sv`, the readout model with this logic, built by Verilator (model/README.md) | settings, edge record, conversions |

Each target fails when its tool or an input is missing or when its check fails. Build output goes to `rtl/build`, or to `BUILD=...`.

The logic bench's front end is the real-number readout model (model/README.md): the filter's three thermal sections driven by the `drive` pin, the calibration source's square wave from `cal_p` and `cal_n`, one lag for the gm stage, and the ring at f0 + Kvco y, with seeded white input noise. Each case sets the model from the loop gain G it is written for:

| Case's figure | Model setting |
|---|---|
| loop gain G, counts per degree | Kvco = G / (A (2/pi) T pi/180) with A = 0.65 mV, 150.9 MHz/mV at G = 0.93 |
| readout delay, 2.5 degrees | tau = tan(2.5 deg)/(2 pi f_drive) = 5.93 ns |
| calibration gain, 1.2 times the filter's | source amplitude 1.2 A = 0.78 mV, whose square wave's count slope is that of a sine of that peak |
| noise, 2.4 degrees rms a period | 22.6 nV/rtHz: white noise of density S, demodulated by a +-1 square over a period T, gives Kvco^2 S T/2 counts^2, so sqrt(S) = 2.4 A (2/pi) (pi/180) sqrt(2T) whatever the gain |
| stopped ring, TRIM at 0 Hz to 1.2 GHz | Kvco = 0 and f0 at the wanted frequency; a ring at or below 1 MHz stops |

The expected reading of a case is what an ideal decimation reads from the model's input: the falling zero of the count difference from the heater's odd harmonics through the three sections and the lag, each weighed by the three-level count's cos(28.125 n degrees)/n, less 90 degrees, as the filter model's ideal reading with the logic's hold does without the lag. The filter's harmonics move it from the phase plus the delay by 0.09 degrees at 20 degrees, 0.44 at 45 and 0.13 at 80, and the calibration source's square wave reads 25.00 degrees for 22.5 plus 2.5. A calibrated case expects its raw reading less the calibration's, plus 22.5. A case passes within 0.3 degrees plus three times the count's quantization, 0.33/(G sqrt(N)) a conversion (four window edges a period, each to half a ring cycle, 0.29 count rms, over the three-level count's slope of G cos(28.125 degrees)), and the seeded noise cases add 2.4 degrees rms a period, the architecture's input noise at 125 C, which the three-level count reads as 0.94 of that. Two cases hold the ring at 250 and at 55 MHz with no signal after the probes, force the next period's code through every pair of codes that the loop allows (a fall of 3 at most), and check that every period's increment is 0 within one half count. The bench also recomputes every completed conversion from the design's own per-period data and checks the result to two LSBs. At every clock it checks that `cal_dump` is the only switch on outside CAL_MODE, in TRIM and in reset, and off in CAL_MODE, and it checks `code` and `code_n` against six trim codes.

The bench prints `73 passed, 0 failed` and lists no miss (in the CI run of commit 8260032). "gain 0.75 45 deg N 16", a miss with the former sine front end (failure note "Idle pattern in a noiseless conversion"), reads 45.16 degrees against 45.44 +- 0.77. The power bench's 16-period conversion at 45 degrees reads 47.93 degrees on the routed netlist against the model's 47.94.

## Co-simulation in ngspice

`make -C rtl cosim` builds `build/cosim/yamber_phase_cosim.so` from the RTL with ngspice's `vlnggen` script and Verilator, then runs the smoke deck from that folder. The deck loads it with

```
.model control d_cosim simulation="./yamber_phase_cosim.so"
```

The wrapper `yamber_phase_cosim` has as few ports as it can, one input vector and the 33 outputs in two ports, because vlnggen reorders separate ports. d_cosim lists each vector from its most significant bit down, so the first node of each list is the highest bit. ngspice's Verilator shim reads a port's bits with a 32-bit shift, so output bit 32 (`drive`) is a port of its own, `digital_out_msb`, ahead of `digital_out[31:0]`. Verilator declares the 1-bit port first, and `make -C rtl cosim` checks that order in the generated port list, so the instance lists the 33 nodes in the order below. The wrapper ties `trim` to 0 and leaves `code` and `code_n` open; the transistor benches drive the trim DAC's code pins themselves.

| Input bit | Signal | Output bit | Signal |
|---|---|---|---|
| 9 | `clk` | 32 | `drive` |
| 8 | `clk_cco` | 31 | `cal_p` |
| 7 | `rst_n` | 30 | `cal_n` |
| 6 | `start` | 29 | `cal_dump` |
| 5 | `cal_mode` | 28 | `busy` |
| 4 | `trim_mode` | 27 | `done` |
| 3 to 0 | `log2_periods[3:0]` | 26 | `over` |
| | | 25 | `no_signal` |
| | | 24 | `bad_setting` |
| | | 23 to 8 | `phase[15:0]` |
| | | 7 to 0 | `freq_count[7:0]` |

An instance therefore reads

```
alogic [d_clk d_cco d_rst_n d_start d_cal d_trim d_p3 d_p2 d_p1 d_p0]
+ [d_drive d_cal_p d_cal_n d_cal_dump d_busy d_done d_over d_no_signal d_bad_setting
+ d_ph15 ... d_ph0 d_fc7 ... d_fc0] control
```

Give every adc_bridge and dac_bridge its rise, fall and delay, since the defaults are 1 ns. The Icarus route (`simulation="ivlng"`) is not used because it miscounted fast inputs on this machine (failure note "Icarus through d_cosim miscounted fast inputs").
