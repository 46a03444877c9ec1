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
