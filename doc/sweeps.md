# Sweeps outside the sign-off

Runs too long or too far from the specification's corners for CI. Each is a make target;
its results are recorded here as read from its run, failures too.

## Trim held over a 5 K change (`make trim-hold`)

Design review case 14: a trim made at one temperature does not hold far from it, so the
trim search and a calibration conversion run at start-up and after every 5 K change of
the die temperature (datasheet, Operation). The sweep (sweeps/trim_hold.toml, bench
benches/trim_hold.py) runs the trim search at 25 C on each of 8 mismatch samples at
typical, holds the code, and reads the ring in trim mode at 20, 25 and 30 C (0.3 to
0.4 us after a kick), extracted core, schematic trim DAC and calibration source.

Run: `signoff sim sweeps/trim_hold.toml trim_hold --corner typical` on the bench of
commit 591753d, 2026-12-21.

| Sample | Code | Search at 25 C | Held at 25 C | 5 K colder | 5 K warmer |
|---|---|---|---|---|---|
| 1 | 33 | 254.99 | 254.61 | 251.70 | 257.54 |
| 2 | 39 | 253.80 | 254.01 | 248.76 | 259.31 |
| 3 | 19 | 249.17 | 249.01 | 249.50 | 248.75 |
| 4 | 35 | 243.76 | 243.69 | 238.74 | 248.61 |
| 5 | 34 | 258.56 | 258.01 | 255.40 | 260.68 |
| 6 | 22 | 252.97 | 253.08 | 253.65 | 252.63 |
| 7 | 48 | 246.78 | 254.26 | 247.62 | 260.94 |
| 8 | 28 | 243.85 | 244.32 | 241.66 | 247.05 |

All in MHz. Every held reading stays within the trimmed frequency's 250 +/- 30 MHz: 238.7 to
260.9 MHz, the largest move 6.7 MHz for 5 K (sample 7, whose offset needs code 48). The
search's own reading at code 48 was 7.5 MHz below the settled ring at the same code and
temperature (design review case R9, the slow recovery after a trim step that stops the ring;
listed as trim_after_stall).

Not run: the slow and fast corners (the sign-off's mismatch samples run at typical only), and
the clk_cco extremes through the filter's signal at the held code.

## Drift after one calibration at 25 C (`make drift`)

The specification's stretch row: the readout's phase error from -40 to 125 C after one
calibration at 25 C. The sweep (sweeps/drift.toml, bench benches/drift.py) runs one die at the
typical process and 1.2 V at -40, 25 and 125 C (a .temp card in each deck): at each the trim
search runs afresh, as the trim rule asks, and core_response's reading of the filter at the
temperature law's phase gives the filter's delay; at 25 C the calibration source is read too.
A conversion at T after that one calibration reads the filter's delay at T less the
calibration's delay at 25 C. Extracted core, schematic trim DAC and calibration source.

Run: `signoff sim sweeps/drift.toml drift --corner typical` on the bench of commit 2ea59ab,
2026-12-21 (the bench's last edit before that commit only gathered its arithmetic into one line).

| Temperature | Filter phase | Filter delay | Error after the 25 C calibration |
|---|---|---|---|
| -40 C | 35.00 | 3.2374 | -0.3815 |
| 25 C | 44.88 | 3.6861 | +0.0672 |
| 125 C | 60.00 | 3.9430 | +0.3240 |

All in degrees; the calibration's delay at 25 C is 3.6189 degrees. The error moves by 0.4487
degrees from its value at 25 C (drift_deg, within the stretch row's 0.5 at this die), and is
at most 0.38 degrees. The readout's delay rises with temperature, about 0.0043 degrees a kelvin,
so a die calibrated once reads low when cold and high when hot; the trim rule's calibration
after every 5 K takes it out.

Not run: the slow and fast corners, whose process and supply would each need their own three
temperatures (the sign-off's corners pair each process with -40 and 125 C only), and mismatch.

## 4-period conversions from several starting points (`make conversion-starts`)

The specification's 4-period rows hold for every 4-period conversion, wherever it starts,
and the sign-off's conversion bench runs one starting point a corner. The sweep
(sweeps/conversion_starts.toml, bench benches/conversion.py with its setting start_clocks)
releases the logic's reset, and with it every start and drive edge, 0 to 10 clocks later
against the ring, which starts at time 0: each clock moves the drive edges by about 3.3 ring
cycles, so each run's calibration and conversion begin at another phase of the ring. Each run
is the bench's trim search, then a 4-period calibration conversion and a 4-period conversion
in one transient through the logic (d_cosim), extracted core, schematic trim DAC and
calibration source.

Run: `make conversion-starts` on commit c4a79cd, 2026-12-21 (the next commit, faba60b, keeps
the preset's code from falling by 4, which these runs do not reach).

| Corner, phase | start_clocks | Calibration | Conversion | Error |
|---|---|---|---|---|
| typical, 60 | 0 | 26.625 | 60.316 | 0.316 |
| typical, 60 | 2 | 26.250 | 60.703 | 0.703 |
| typical, 60 | 4 | 26.766 | 60.645 | 0.645 |
| typical, 60 | 6 | 26.625 | 60.316 | 0.316 |
| typical, 60 | 8 | 26.438 | 60.516 | 0.516 |
| typical, 60 | 10 | 26.766 | 60.195 | 0.195 |
| slow_hot, 35 | 0 | 27.461 | 35.352 | 0.352 |
| slow_hot, 35 | 2 | 26.801 | 35.074 | 0.074 |
| slow_hot, 35 | 4 | 27.133 | 34.742 | 0.258 |
| slow_hot, 35 | 6 | 27.461 | 35.352 | 0.352 |
| slow_hot, 35 | 8 | 26.719 | 35.344 | 0.344 |
| slow_hot, 35 | 10 | 27.133 | 34.742 | 0.258 |

All in degrees; the error is against the filter model's phase. Every run reads within 0.71
degrees, against the limit of 3: at most 0.70 at typical and 60 degrees (the filter's
harmonics in the three-level count take 0.45 of it on average) and 0.35 at slow_hot, where a
whole count is about 2.4 degrees. The model with the logic reads 300 noiseless pairs at each
corner's parameters within 1.95 degrees at 35 and 1.64 at 60 (model bench), so six starting
points sample the spread but not its tails.

Not run: the other corners at 35 degrees, and 60 degrees away from typical.

