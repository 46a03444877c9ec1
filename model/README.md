# Real-number model of the readout

`yamber_phase_readout_model` stands for everything between the logic's pins and clk_cco: the electro-thermal filter and its thermopiles, the calibration source, the gm stage and the ring with its level shifter. It reads the logic's `drive`, `cal_p` and `cal_n` and returns `clk_cco`. The model bench `yamber_phase_model_tb` puts it with `yamber_phase_ctrl`; the logic bench in tb/ uses it as its front end.

| File | Contents |
|---|---|
| `yamber_phase_readout_model.sv` | the model |
| `yamber_phase_model_tb.sv` | model bench: the model, the logic, the settings from plusargs, the edge record and the conversions |
| `Makefile` | the Verilator binary `build/model/yamber_phase_model` (`make model` at the top), `agree`, `speed` |

The model runs in Icarus and in Verilator 5 (`--binary --timing`) with the same results: `make -C model agree` runs a short noisy record and four conversions in both and compares every line and every edge time.

## Equations

Time is in seconds, voltages at the gm stage's differential input.

**Filter.** The heater is (drive/vdd)^2, 1 while the drive pin is high and 0 while it is low. Three equal thermal sections follow it, x1' = (h - x1)/tau_th, x2' = (x1 - x2)/tau_th, x3' = (x2 - x3)/tau_th, each with tau_th = tan(phi/3)/(2 pi f_drive), so the chain lags phi at f_drive = 75 MHz/64. Between two drive edges the heater is constant, and with s = (t - t_edge)/tau_th and d_i = x_i - h the chain's exact solution is

d1 = d1(0) e^-s,  d2 = (d2(0) + d1(0) s) e^-s,  d3 = (d3(0) + d2(0) s + d1(0) s^2/2) e^-s.

The model holds the state at the last drive edge and evaluates this at any time, so the filter has no sampling delay. The differential emf is

v_f = A_pp pi / (4 cos^3(phi/3)) (x3 - 1/2),

whose fundamental is A_pp peak to peak: a 0/1 square wave's fundamental is 4/pi peak to peak and the chain passes cos^3(phi/3) of it. The mean 1/2 is the heater's duty. The chain starts at that mean and reaches its periodic state within a drive period. In CAL_MODE and TRIM the drive pin toggles at 37.5 MHz, and the same chain turns that into a signal of a few microvolts about zero. A change of phi or A_pp takes effect at the next drive edge.

**Calibration source.** v_c = +A_c while `cal_p` is high, -A_c while `cal_n` is high, 0 when both are low.

**Input.** u = v_f + v_c + v_n.

**Noise.** v_n is white with the one-sided density S = noise_v_rthz^2, the readout's and the thermopiles' input noise together. It is held for each half cycle of clk_cco, one Gaussian sample of variance S/(2 dt) a half cycle, dt being the half cycle's first estimate; a held sample of that variance has the density S at low frequency. The samples come from xorshift64 seeded through splitmix64 and Marsaglia's polar form of Box-Muller, written in the model, so every simulator draws the same sequence. A new value of `seed` restarts it.

**gm stage.** One first-order lag, y' = (u - y)/tau, for the gm stage's and the input network's delay. Over a step of length h with u held, y(h) = u + (y(0) - u) e^(-h/tau), exactly. The filter's part of u is taken at the step's midpoint. A drive or calibration edge inside a half cycle ends a step there, so the square waves enter at their own edge times.

**Ring.** The ring's phase in cycles grows at f = f0 + Kvco y:

cycles(h) = f0 h + Kvco (u h + (y(0) - u) tau (1 - e^(-h/tau))).

The next half-cycle edge is where the phase has grown by 0.5. A first guess h0 = 0.5/f(0) gives the mean frequency over h0, and the edge is placed at 0.5 over that mean. At the edge the model takes the phase the ring really made over the step, with every edge inside it, and carries the difference from 0.5 into the next half cycle, so no phase is lost however the edge was placed. Edges fall on whole femtoseconds, the model's own rounding. A ring at or below 1 MHz is stopped: clk_cco holds, the phase stays, and the model looks again every nanosecond.

## Settings

All are real variables of the model, written by a bench (the model bench takes them from plusargs).

| Setting | Plusarg | Meaning | Source of the value |
|---|---|---|---|
| `f0_hz` | `+f0_hz` | free-running frequency at the trimmed code, the filter's offset included | the model bench (benches/model.py): the line through clk_cco's edges at the trimmed code with the input at rest, in the transient that follows the trim search |
| `kvco_hz_per_v` | `+kvco_hz_per_v` | differential input to frequency | the model bench: the slope of the ring's frequency over input steps of ±0.3 mV through the thermopile resistance (the architecture plans 110 to 220 MHz/mV) |
| `tau_s` | `+tau_s` | lag of the gm stage and the input network | the model bench: the mean of the steps' group delays, where the lines through clk_cco's edges before and after each step cross |
| `noise_v_rthz` | `+noise_v_rthz` | one-sided input-referred white noise, readout and thermopiles | the model bench: .noise at 1.17 MHz at the trimmed code, thermopiles noiseless, with 4kT of their 16 kOhm at the corner's temperature added |
| `seed` | `+seed` | noise sequence | fixed by the bench |
| `filter_phase_deg` | `+phase_deg` | filter phase phi at f_drive, 0 to 270 | the temperature law, 35 deg at -40 C to 60 deg at 125 C |
| `filter_amplitude_vpp` | `+filter_amplitude_vpp` | fundamental of the differential emf, peak to peak | 1.3 mVpp, the filter's specification |
| `cal_amplitude_v` | `+cal_amplitude_v` | the calibration source's square wave at the input, each way | 80 nA into 8 kOhm, 0.64 mV, the source's nominal current (its phase, not its amplitude, sets the calibration) |

The logic bench maps its loop gain G (counts per degree) to Kvco by G = Kvco A (2/pi) T pi/180 with A = 0.65 mV, the architecture's figure, and forces a ring (TRIM at 0 Hz to 1.2 GHz, a stopped ring) with `kvco_hz_per_v` = 0 and `f0_hz` the wanted frequency.

## Model bench

    make model
    build/model/yamber_phase_model +f0_hz=250e6 +kvco_hz_per_v=150e9 +tau_s=9.5e-9 +phase_deg=35 \
      [+noise_v_rthz=24e-9] [+seed=1] [+cal_amplitude_v=0.64e-3] [+filter_amplitude_vpp=1.3e-3] \
      [+edges_file=path] [+edge_periods=3] [+conversions=K] [+log2_periods=10] [+pairs=K] [+f0_spread_hz=0]

`+f0_hz`, `+kvco_hz_per_v`, `+tau_s` and `+phase_deg` are required, and at least one of `+edges_file`, `+conversions` and `+pairs`; the others default to the values shown. Each value must be a whole number in decimal or exponent form. A missing required plusarg, a value that does not parse, a setting out of range, a file that cannot be written or a conversion that does not end within N + 8 periods of its start stops the run with a non-zero exit.

Every run first prints its settings as `setting name = value`. The logic's clock is 75 MHz, `trim` is tied to 0, and reset is released after ten clocks.

**Edges** (`+edges_file=path`): with the noise off, in normal mode, the bench waits 8 drive rising edges and then one more, r0, and writes

- to `path`: the time of every clk_cco rising edge from r0 to 100 ns after r(P+1), in seconds, `%.15e`, one a line, nothing else;
- to `path.drive`: the drive pin's rising edges r1 to r(P+1), P + 1 lines in the same format;

with P = `edge_periods`. r1 is the reading's reference, a whole drive period after the record starts, and prints as `edges_reference_s`; the mean period from r1 to r(P+1) prints as `edges_period_s` and the number of clk_cco edges as `edges_count`. The model's readout phase is `measure.phase.demodulated_phase(edges, period, r1, P)`, read against `measure.etf.ideal_reading(phase)`. The drive pin changes on the 75 MHz clock's rising edge with no delay in the logic, and the filter is driven from that pin. If conversions follow, the noise is turned back on after the record.

**Conversions** (`+conversions=K`): one calibration conversion in CAL_MODE (two drive periods after entering it), then, two periods after leaving it, K normal conversions back to back, each with N = 2^`log2_periods` (1024 by default, 1 kSa/s). It prints

    calibration = 26.51171875
    conversion 1 = 48.39453125
    ...
    conversion K = 48.31640625
    conversions_run = K
    failed_conversions = 0

with `phase`/256 in degrees, `%.8f`, exact. A normal conversion shows theta - theta_cal + 22.5. A conversion that ends with `over` or `no_signal` prints `conversion i failed: over 1 no_signal 0` (or `calibration failed: ...`) in place of its value, and counts in `failed_conversions`; the run still ends with exit 0, since a flag is a result of the readout, which the model bench counts.

**Pairs** (`+pairs=K`): K pairs of a calibration conversion and a normal conversion, each of N = 2^`log2_periods`, each pair from its own starting point. Before each pair the bench moves the ring's f0 by a draw within +-`f0_spread_hz`; it then enters CAL_MODE, waits two drive edges and 0 to 63 more clocks, converts, leaves CAL_MODE, waits two drive edges and 0 to 63 clocks, and converts again. The clocks waited decide where in the ring's cycle each conversion begins. The draws are xorshift32 seeded from `seed`, the same in every simulator, and the noise is as set (the model bench sets it to 0). Each pair prints

    pair 1 = 26.25000000 35.31250000 f0 offset 1200 Hz

the calibration and the conversion (theta - theta_cal + 22.5), or `pair i failed: f0 offset ... Hz calibration over o no_signal n conversion over o no_signal n` when either ended with a flag, then `pairs_run = K`.

## Speed

`make -C model speed` runs one corner of the model bench: the calibration and 256 conversions of N = 1024 (225 ms simulated) at f0 = 250 MHz, Kvco = 150 MHz/mV, tau = 9.5 ns, 24 nV/rtHz, 47.5 degrees. On one core of the 8-core machine, with the logic of commit 8260032 and nothing else running, it took 90.4 s of wall time, the same in CPU time: the three-level counter's gated clocks (the count window, the synchronizers' window, the falling-edge stage) add events beside the ring's edges, and the same bench with the square count of commit cb34fae took 39 to 48 s. Five corners take about 8 minutes of CPU, the 300 pairs at two phases a few seconds each. Icarus runs the same bench about 100 times slower. That run reads:

| Figure | Value |
|---|---|
| calibration | 26.480 deg |
| mean of 256 conversions | 47.977 deg, for a filter at 47.5 deg |
| the filter's harmonics in the three-level count | +0.461 deg (`measure.etf.ideal_reading(47.5, hold=LOGIC_HOLD_DEG)` = 47.961) |
| rms of the 256 conversions | 0.082 deg |

Verilator's `--timing` scheduler costs about 145 ns an event before any logic (a bare 75 MHz clock and a 250 MHz toggle run at 10.7 ms/s on the same machine, 21 s for 225 ms), and the clk_cco edges and the counter domain's gated clocks make most of the events. The bench waits on `done` alone, with a once-a-period watchdog, where a `wait` in a `fork ... join_any` with a time-out was resumed by the scheduler at every event, and the model's runtime and code are compiled at -O3 in place of Verilator's default -Os.

## What the model leaves out

- Kvco is linear: the ring's curvature and the gm stage's compression over the input's +-1.5 mV are not modelled.
- The noise is white at the density given, the .noise figure at 1.17 MHz; the gm stage's 1/f noise, which rises below its corner, is not shaped in.
- The calibration source is an ideal square wave: the switches' charge injection, the current's settling at each edge and the tpcm loop are left out, as is the source's amplitude error (a bench sets `cal_amplitude_v`).
- The gm stage is one pole: the input network, the first stage, the ccol node, the ring and the level shifter are lumped into tau, their group delay read from input steps, which gives their phase at 1.17 MHz within the model bench's delay_error_deg but not their response at the filter's harmonics or at the calibration source's edges.
- The filter's offset (0.3 mV in the bench model) is part of f0, and its slow self-heating term is not modelled; the heater's duty is 0.5 in every mode.
- The ring's duty is 50 %, and it starts and stops at once, with no start-up.
