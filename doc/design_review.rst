Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it, working
concrete cases through it by hand. A second review of the architecture added cases 14 and 15,
and a review of the first landing, with block simulations at the slow and fast corners, added
cases 16 to 23.
Each row gives the failing case, its severity, the fix (or the reason for none) and the
test or run that covers it. The last column says whether that test or run is built now.

.. list-table::
   :header-rows: 1
   :widths: 4 8 30 30 20 8

   * - #
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Built
   * - 1
     - serious
     - In weak inversion the first-stage gain and the ring's current gain each go as 1/T,
       so Kvco goes as 1/T². G falls to 0.52 count/° at slow_hot, where resolution
       reaches 0.60 to 0.63 °C, and clk_cco peaks near 500 MHz at fast_cold.
     - The second stage sinks several times the ring current and a PMOS source into
       ccol carries the excess. The first stage's load is a partial mirror with a diode
       shunt, so its gain is a ratio of transconductances and no longer goes as 1/T.
       The counter domain is timed at 1.8 ns. The ring's own current gain still rises at
       the fast and cold corners: Kvco is about 176 MHz/mV at typical (core sweep with
       ideal bias pins, -1 to +1 mV), and at fast_cold the calibration source's 1.3 mVpp
       swings the ring from about 19 to 458 MHz (core_response, fast_cold).
     - Model bench, kvco_mhz_per_mv at every corner (project row kvco): 107.8 MHz/mV at
       typical, 110.2 at slow_cold, 66.0 at slow_hot, 169.9 at fast_cold and 101.9 at
       fast_hot (CI runs of commits 3f4f9be and 845d0ae). The replica-mirrored source of case 14 holds
       the ring's share of the second stage's current fixed, so Kvco falls at the hot
       corners; the row misses at three corners and is listed (kvco).
     - yes; missed
   * - 2
     - serious
     - The delay budget left out the Miller capacitance that a first-stage gain of 20 or
       more puts at the input, and the first-stage pole: 3.7 to 4.2° typical, 6.5 to
       7.4° at the slow corners.
     - First-stage gain about 10, set by the diode shunt. Delay budgeted with loaded
       nodes; 2.6 to 3.7° over the corners on the schematic (signoff run of commit
       64b4e27).
     - core_response phase_delay at every corner (locked row).
     - yes
   * - 3
     - serious
     - The kit's PMOS flicker noise needs 71 µm² per input device for 4 nV/√Hz, which costs
       0.5 pF and 1.7° of delay.
     - 20 µm² per device (80/0.25 in 20 fingers, weak inversion at 50 µA a side for
       thermal noise): 13.0 to 14.2 nV/√Hz over the corners (signoff run of commit
       64b4e27).
     - noise bench at 125 C (locked row), with its largest contributions printed.
     - yes
   * - 4
     - serious
     - The PMOS pair enters triode at 125 C unless tpcm rises to 0.32 to 0.38 V, while at
       ss, 1.08 V and -40 C tpcm must stay under 0.36 V.
     - The window turned out narrower than the case assumed: at 0.30 V the tail would lose
       its margin at typical. tpcm is held by a flipped voltage follower in the calibration
       source at 0.2 to 0.3 V, which splits the first stage's room between pair and tail,
       and its current is the same in every mode. The second stage and its cascode share
       what the ring leaves below ccol, which is too little at the slow corners.
     - headroom, read in core_response's filter run (project rows headroom_pair, _tail, _stage2,
       _cascode).
     - yes
   * - 5
     - serious
     - Charge injection of the calibration switches, 0.08 to 0.16 fC per edge, makes
       θ_cal read 0.4 to 0.8° late.
     - The 80 nA is steered by NMOS switches into tpp, tpn or tpcm, with half-width
       antiphase dummies on tpp and tpn (the steering node stays within a millivolt of
       tpcm, so it needs no cascode). The block bench reads up to 0.031 fC into one side at
       fast_cold, most of it common to tpp and tpn; their difference, which moves the
       calibration phase, is at most 0.0066 fC at any edge and corner (failure note
       "Calibration source: switch charge into tpp and tpn"); the residual row is met at
       every corner.
     - core_response residual with the transistor calibration source and real
       cal_p/cal_n edges (locked row).
     - yes
   * - 6
     - serious
     - A fixed residue gain with Kvco from 75 to 279 MHz/mV gives 2.4 to 5° of error in
       a 4-period conversion.
     - Two open-loop probe periods 22.5° apart measure G and the balance; the running
       count is preset at the nearest code boundary.
     - conversion bench (locked rows conversion_35 and conversion_60); logic bench cases
       with G from 0.5 to 1.5 count/°.
     - yes
   * - 7
     - serious
     - freq_count wrapped at 600 MHz, a stopped ring left a stale count, and a one-sided
       6-step search ended far from target.
     - In TRIM, clk_cco ÷ 4 is counted over a drive period into a saturating count
       cleared every window; the search takes a seventh measurement and keeps the nearer
       code.
     - trim bench over 8 mismatch samples (locked row); logic bench cases at 0 Hz and
       1 GHz; trim search tests.
     - yes
   * - 8
     - serious
     - With no signal a conversion read 45° with over = 0; 150° wrapped to 32.6°; a
       residue taken mod 256 turned 105° into 31.3°.
     - Signed per-period increments accumulated in 12 bits; over and no_signal as
       defined in the architecture; a missing hand-over sets no_signal.
     - Logic bench cases; transistor conversion with the filter's amplitude at 0
       (project row no_signal_flag).
     - yes
   * - 9
     - moderate
     - Sampling the running counter from the 75 MHz domain can read anything from 64 to
       127; with a synchronous reset and clk_cco stopped, freq_count stays unknown.
     - Sample on the clk_cco edge after the synchronized drive edge, hand over by toggle,
       asynchronously asserted resets, outputs registered in the 75 MHz domain.
     - Reset test in Icarus with clk_cco held still (locked row); the flow's crossing
       constraints.
     - reset test yes; flow no
   * - 10
     - moderate
     - log2_periods = 11 wraps or hangs; a start while busy leaves counts uncancelled; a
       cal_mode change mid-conversion stores a mixed θ_cal.
     - Inputs latched at start, bad_setting, start ignored while busy, a mode change
       aborts without done and keeps the old θ_cal.
     - Logic bench cases, one each.
     - yes
   * - 11
     - serious
     - Logic power on transistors is 9,000 devices and hours of simulation; the start-up
       run was 30 µs at five corners.
     - Logic power from OpenSTA on the synthesised netlist (a Liberty estimate); the
       start-up run ends 5 µs after settling.
     - power bench; start-up bench; the README records a 1 µs core run and a whole CI
       run.
     - yes
   * - 12
     - minor
     - About 115 flops at 75 MHz draw 0.38 mW, so the readout totals 0.67 to 0.76 mW.
     - Registers that change only at drive edges are clock-gated. The logic still takes
       0.40 mW (a Liberty estimate), and the readout 0.73 mW in all.
     - power bench (locked row).
     - yes
   * - 13
     - moderate
     - Resolution from typical G and a chord slope, over 64 conversions, can flip past
       0.6 °C.
     - Budget at 125 C with the local slope of 0.151 °/K, over 256 conversions.
     - Model bench (locked row resolution), 256 conversions at the law's local slope at
       each corner's temperature: 0.51 to 0.55 °C at typical and the cold corners, 0.675
       at fast_hot and 0.765 at slow_hot (CI runs of commits 3f4f9be and 845d0ae). The readout's 14.2
       nV/√Hz against the budget's 12.6, and G of 0.41 count/° at slow_hot against 0.68,
       take it past 0.6 (failure note "Resolution past 0.6 °C at the hot corners").
     - yes; missed at the hot corners
   * - 14
     - serious
     - A trim made at 25 C does not hold at another temperature. A -3 mV offset trimmed
       by 15 LSB at 25 C leaves the ring near 124 MHz at -40 C, where the signal stalls
       it every period; even 1 mV moves the frequency by more than 30 MHz. The trim rows
       search afresh at each corner and pass.
     - The trim search, followed by a calibration conversion, runs at start-up and after
       every 5 K change of the die temperature (datasheet, operation). Over 8 mismatch
       samples at typical, the code trimmed at 25 C held at 20 and 30 C reads 238.7 to
       260.9 MHz, inside 250 +/- 30 MHz (sweep of commit 591753d; "Sweeps outside the sign-off", Trim held over a 5 K change).
     - make trim-hold, a sweep outside the sign-off (typical only; the slow and fast
       corners not run).
     - yes, at typical
   * - 15
     - serious
     - In TRIM, freq_count must read up to 1.2 GHz while the clk_cco domain is timed at
       1.8 ns. Enabling the counter on every fourth edge leaves it 1.38 ns paths that can
       miscount with slack met, and the search then runs towards code 63. The trim bench
       never reaches freq_count.
     - A separate ÷4 of two flops counts clk_cco, the TRIM counter runs from its output,
       and the rest of the clk_cco logic is held in TRIM. The ÷4 is timed at 0.8 ns in
       the flow.
     - Logic bench case at 1 GHz; the flow bench: freq_count reads 255 at 1.2 GHz on the
       routed netlist (cells' functional models, no SDF), and OpenSTA's pulse width and
       period checks of the ÷4 at 1.2 GHz meet at both corners.
     - bench yes; routed netlist yes, without SDF timing (listed)
   * - 16
     - serious
     - The ring's current was the difference of the second stage's sink (63 to 72 µA) and a
       PMOS source biased from the reference (59 µA) at slow_cold: code 32 gave 102 MHz there,
       centring took codes 28 to 43, and a ±3σ input offset (about 1.2 mV σ from the kit's
       Pelgrom coefficients) stalled the ring or drove it past 470 MHz at the end of the range.
     - The PMOS source mirrors a replica of the second stage (an eighth of it, gate on the
       mirror's diode node), so the ring's DC current tracks the second stage's at every
       corner. At a ratio of 4 and a first-stage gain that the drains' output conductance
       held near 4, Kvco at the slow corners was about 40 MHz/mV and the 4-period conversion
       missed its limit at slow_hot (failure note "Kvco at the slow corners too low for the
       4-period conversion"). Now the mirror's shunt is 6% of its width, for a gain of about
       8, and the trim centre is the mirror's ratio (nine fingers to eight) in place of the trim
       DAC's sink at itrim, whose slow load had taken a degree of delay at fast_hot (failure
       note "Trim DAC's constant sink slowed itrim"); the ring is 10/0.13 and 6.8/0.13 µm at
       three tenths of the second stage's current. Single runs on the extracted core:
       65.7 MHz/mV at slow_hot, 108 at slow_cold and typical, 102 at fast_hot and 170 at
       fast_cold (trim search, then ±0.3 mV at the trimmed code). A ring at a sixth lost its
       gain to its wiring once drawn (failure note "The smaller ring lost its Kvco to its
       wiring"). The trim LSB is 0.2 µA, about 0.14 mV at the input, because at 0.29 µA the
       search's step from code 32 to 48 at slow_cold overshot past what the level shifter
       follows (failure note "Trim search past the level shifter at slow_cold"). The level
       shifter keeps clk_cco toggling at the highest ring frequency a search normally reaches,
       because a stopped clk_cco reads as a slow ring; at slow_cold the search's step to code
       48 now reads about 375 MHz, inside the level shifter's limit there (it follows 400 MHz and
       stops near 510 MHz), and a ±3σ offset is still not met (signoff/pending).
     - Offset bench (project rows offset_trimmed_low and _high, offset_clock_least and
       _greatest, with σ computed from the drawn sizes); trim rows; conversion rows.
     - yes (conversion rows met at every corner in the CI runs of aa27e05 and 74d3909; with
       the search that tells a ring past the level shifter from a stopped one, the offset rows
       miss only the range: -3σ at slow_cold reads 147.9 MHz at code 63, +3σ at fast_cold
       316.2 MHz at code 0)
   * - 17
     - serious
     - The second stage and its cascode needed 0.50 V under ccol at slow_cold, which had
       0.41 V; the long-diode cascode bias rose 119 mV from -40 to 125 C; the headroom bench
       read an operating point with the ring metastable and averaged 150 ns.
     - A wider ring (12/0.13 and 8/0.13 µm) leaves 0.45 to 0.55 V at the slow corners; the
       cascode runs in weak inversion; two PMOS diodes halve ccol and a follower lifts the half
       to the cascode's gate, so the split follows the room. A bias from vss rises with U_T
       and cannot serve both ends (failure note "Cascode bias that rises with U_T").
     - Headroom at the trimmed code over whole drive periods of a running ring, recorded in
       core_response's filter run (project rows headroom_*).
     - yes
   * - 18
     - moderate
     - The noise bench left code5 floating, so the row ran near code 0.
     - Connected; the bench trims first and runs .noise at the code found.
     - Noise bench at every corner (locked row input_noise).
     - yes
   * - 19
     - minor
     - The tpcm follower's drain sat 0.05 to 0.10 V above tpcm at 125 C, out of saturation.
     - A 1/8 µm shunt keeps 0.26 to 0.35 V; a loop-gain bench breaks the loop at the
       follower with the core and the 8 kΩ thermopiles as load.
     - Stability bench (locked row tpcm_stability).
     - yes
   * - 20
     - serious
     - The calibration current spanned 62 to 97 nA, outside 80 nA ± 15%, because its
       degeneration was tuned against an ideal bias that rose with temperature, while the
       real bias moves 2.3 times with process.
     - The source runs past the peak of I·exp(-IR/nU_T), so a stronger bias gives less
       current; 76.5 to 82.7 nA over the corners with the core's own bias (block bench
       cal_source_dc).
     - Block bench cal_source_dc; residual rows.
     - block bench yes; not a sign-off row
   * - 21
     - moderate
     - clk_cco's duty cycle was 0.28 to 0.31 at fast_hot.
     - The replica inverter has the ring stage's N:P ratio and the first inverter's threshold
       is raised. The duty cycle is 0.38 at fast_hot and 0.64 at slow_cold at the trimmed
       code on the extracted core, still outside 40 to 60%; raising the threshold further
       stops clk_cco above 700 MHz. The high pulse at fast_hot stays above 0.8 ns at 450 MHz.
     - The counter's minimum pulse width at the flow's fast corner (to come with the flow;
       listed in signoff/pending).
     - no
   * - 22
     - moderate
     - Extraction adds capacitance at the input, itrim, ccol and the ring (about 13 fF on each
       ring node, 41 fF on itrim and ccol).
     - Margins of 3.5° and 14 nV/√Hz before drawing. The drawn core reads up to 3.92° at
       slow_hot and 14.24 nV/√Hz (signoff run of commit aa27e05), 3.96° after the tail went
       to 100 µA (signoff sim), inside the limits but not the margins.
     - Phase delay and noise rows on the extracted core.
     - yes (margins listed as missed in signoff/pending)
   * - 23
     - serious
     - The sign-off cost about 68,000 transistor-microseconds and 54 minutes on 8 cores, too
       much for a 2-core machine and 120 minutes of CI.
     - The trim search runs in one ngspice run; only the logic's pins that drive analog nodes
       and clk_cco cross between the logic and the transistors, and a conversion stops when
       done rises (a d_cosim run costs 1.67 times a plain one, measured alone); records are
       as long as their measurement; the extracted core's parallel fingers are merged (156
       devices to 60); the analog blocks' gates moved into the logic and the clock load is a
       capacitor (136 to 100 MOS devices in every readout netlist). The count is printed by
       `make cost`: 49,220 for the run of commit aa27e05, 28,929 for that of commit 74d3909,
       inside the budget of 30,000 but not the 20,000 aimed at.
     - measure/cost.py over the sign-off's run folders, and the README's CI wall time.
     - yes

Review of the changed core
--------------------------

One reviewer who had no part in the change read the circuits of analog/ against the
specification and worked cases on the schematic (transients of 250 ns, operating points and
.ac runs at the slow and fast corners). The review was given the circuits, not a written plan.
What it found, and what became of it:

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Answer
     - Test or run
   * - R1
     - moderate
     - At fast_hot code 63 drives clk_cco to 1.34 GHz (0.745 ns), past the 1.2 GHz that
       freq_count reads and the 0.8 ns at which the ÷4 is to be timed; with +3.9 mV of offset
       a search starting at code 32 reads 859 MHz.
     - Open. A search reads freq_count, which saturates at 255, so a ring past 1.2 GHz still
       counts as fast, but only if the ÷4 toggles correctly there.
     - Flow bench: freq_count reads 255 at 1.34 GHz on the routed netlist (functional
       models, no SDF), and the ÷4's pulse width and period checks at 1.34 GHz and duty
       cycles of 0.36 and 0.64 meet at both corners (least slack 0.033 ns); a timed
       simulation is not run (listed, trim_count_timed_netlist).
   * - R2
     - moderate
     - The impedance at tpcm rises from 2.5 kΩ at 10 kHz to 25 kΩ near 14 MHz at slow_cold,
       which could mean a poorly damped loop.
     - The rise sits where the follower's loop gain falls through one (crossover 7.7 to
       16.7 MHz); the loop-gain bench with the loop broken at the follower reads a phase
       margin of 72.7 to 81.7° over the corners, and the residual rows, which see every
       calibration edge, are met.
     - Stability bench (locked row tpcm_stability); core_response residual.
   * - R3
     - minor
     - The trim DAC's sink cascode has 46 mV across it at slow_cold, in triode.
     - Closed: the sink is gone. The trim centre is the mirror's ratio, because the same
       sink, in triode at fast_hot, slowed itrim (failure note "Trim DAC's constant sink
       slowed itrim").
     - core_response phase delay at fast_hot on the extracted core.

Found sound in that review: the trim range against ±3.9 mV of offset at every corner on the
schematic, the trim resolution inside ±30 MHz, the level shifter following the ring up to
1.34 GHz at fast_hot, the headroom of tail, pair, second stage and cascode at slow_cold and
fast_hot, the phase delay on the schematic (1.95° at slow_cold, 2.81° at fast_hot), the bias
start-up, and 0.38 mW for the analog blocks at typical.

Review of the trim centre and the ring's share
----------------------------------------------

One reviewer who had no part in the change was given the specification, the circuits and a
written account of the change as it then stood: the trim DAC's sink replaced by a long PMOS
source into the mirror's diode, and the ring at a sixth of the second stage's current
(8/0.13 and 5.4/0.13 µm). It worked cases on the schematic at the slow and fast corners
(operating points, trim-mode transients of 0.3 to 0.4 µs, the project's core_response and
headroom benches on a copy of the cells, .noise). The core changed again after the review:
the centre moved into the mirror's ratio, because the source raised the power past its
limit, and the ring went to 10/0.13 and 6.8/0.13 µm at a quarter, because the smaller ring
lost its Kvco to its wiring once drawn. What it found, and what became of it:

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Answer
     - Test or run
   * - R4
     - serious
     - The figures given with the change (Kvco 85 MHz/mV at slow_hot, 2.91° at fast_hot)
       came from a schematic variant, not the committed cells (replica 1/10, ring NMOS
       5.4 µm); on the committed cells Kvco read 71 MHz/mV at slow_hot.
     - Held. Every figure now quoted for the core comes from the committed cells' extracted
       netlist, single runs named with their bench, or the sign-off run.
     - Sign-off rows on the extracted core.
   * - R5
     - moderate
     - The core's noise bench held ibias_dac at vdd - 0.41 V, where the readout has it 0.52 to
       0.60 V down, so the centre source ran at a quarter of its current.
     - Held. The bench now has the trim DAC's reference diode at ibias_dac, and a
       noiseless source into itrim set to 32 copied DAC units at that gate; the centre has
       no device of its own any more. The DAC's own noise stays in the readout's noise row.
     - core_noise (yamber_phase_core) and input_noise.
   * - R6
     - minor
     - The source's 8 µm fingers against the DAC's 1 µm made the centre 27 to 28 LSBs.
     - Moot: the centre is the mirror's ratio with equal fingers.
     - Trim rows.
   * - R7
     - minor
     - Code 32 runs far above the 450 MHz counter timing at the fast corners (763 MHz at
       fast_hot), and the level shifter's duty cycle degrades with frequency at slow_cold
       (77% at 713 MHz).
     - In TRIM the search reads freq_count through the ÷4, timed at 0.8 ns and saturating at
       1.2 GHz, not the 450 MHz counter (design review cases 15 and R1, listed with the
       flow). The level shifter's limit at slow_cold is the binding one (row 16).
     - freq_count on the timed netlist, with the flow (signoff/pending).
   * - R8
     - minor
     - After enable at slow_cold the ring slowed to 20 MHz from 0.4 to 0.6 µs, because the
       centre's gate came up before the DAC's cascode gate.
     - Open in kind: with the centre in the mirror's ratio, the mirror sinks it as soon as
       the pair runs, before the DAC's cascode gate is up. The start-up row times settling
       after enable on the whole readout.
     - Start-up row (locked row startup).

Found sound in that review, on the cells it was given: the trim range at ±3σ at code 0 and
63 at the fast and slow corners, a trim step under ±30 MHz, the peak clk_cco through the
signal at fast_cold (374 MHz, static estimate), the phase delay at fast_hot (2.72°), the
headroom at slow_cold, the noise of the full readout (14.48 nV/√Hz at slow_hot), the replica
mirror's mismatch (0.39 mV at the input, against 1.55 mV of offset σ), and the level
shifter's duty cycle at the trimmed codes (42.5 to 51.3%). Not checked there: the typical
corner, the 4-period conversion, the extracted netlist, power and the layout.

Review of the logic moved out of the analog blocks
--------------------------------------------------

The sign-off was over its simulation budget, and 32 of the 136 MOS devices in every readout
netlist were static gates: the trim DAC's six code inverters and the calibration source's
NAND, inverter and NOR gates. The logic block now drives the DAC's steering pairs with the
code and its complement (code, code_n), and the calibration source's three switch gates
directly from flops on one clock edge (cal_p, cal_n and a new cal_dump, high outside
CAL_MODE). The trim search also learned to tell a ring faster than the level shifter follows
from a stopped one (both read 0), and the bench's trim steps went from 0.15 to 0.1 µs.
With the same aim the headroom rows are read in core_response's filter run over its
periods, core_response reads two periods in place of three (within 0.023° of the delay and
0.027° of the residual over 22 earlier records), the start-up record ends at 4 µs, and the
counter's clock load is a capacitor (R11 below). The review was given the gate moves, the search
and the trim steps; the other record changes came after it.
One reviewer who had no part in the change was given the specification, a written account
of the change and the changed cells, and worked cases with transient runs of a few hundred
ns at ss, 1.08 V and ff, 1.32 V, at -40 and 125 C (thermopiles as 8 kΩ resistors, logic pins
as PWL sources with 100 ps edges through 200 Ω). What it found, and what became of it:

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Answer
     - Test or run
   * - R9
     - moderate
     - With no offset, code 16 stops the ring at three of four corners, and the search
       then measured code 0 as well. At ss, -40 C the readings after the stop came out high
       against settled runs (code 31: 241.6 against 229.9 MHz): the cascode gate's half node
       is left 58 mV high and recovers about 1.3 mV a 100 ns. With +30 µV of offset the
       search picked code 31 at a reported 247.35 MHz where code 32 (258.14 MHz) was
       nearer; the settled frequency was 235.3 MHz.
     - Partly held. A 0 below a code that ran is now taken as a stopped ring without
       measuring code 0 (tests/test_trim.py, stopped ring below a running code). The slow
       recovery of the half node after a stop is open: the product's search reads one
       drive period a step and sees the same tail. The result stays inside ±30 MHz.
     - Trim rows; listed in signoff/pending (trim_after_stall).
   * - R10
     - moderate
     - The bench drives cal_p and cal_n exactly complementary. With skew between the two
       flops' edges at the switches, both switches conduct for a moment and charge moves
       between tpp and tpn: 0.055 to 0.126° of calibration phase at ±40 ps, 0.27° at +80 ps
       (ss, -40 C) and 0.33° at -80 ps (ff, 125 C), against the 0.03° that the residual
       budget gives switch timing. A gap with both off moved at most the equivalent of
       0.09 ns. The gates that the block had before showed the same error at 40 ps.
     - Held at the logic's ports: the flow builds cal_p, cal_n and cal_dump as three
       copies of one register (sg13g2_dfrbpq_2), port buffer (sg13g2_buf_2) and port,
       side by side one register width apart on the bottom edge, the cell pair with the
       least rise/fall difference into the port's load (failure note "cal_p to cal_n skew
       19.8 ps at the slow corner"). The wires from the ports to the switches are not
       drawn yet.
     - Flow bench, cal_switch_skew_ps: 0.5 ps at the slow corner, 1.3 at the fast one, on
       the routed logic's ports (project row cal_switch_skew, at most 10 ps, the budget's
       share; 19.8 and 5.8 ps before).
   * - R11
     - low
     - The counter's clock-load buffer in the readout benches was wired backwards
       (sg13g2_buf_1's pins are X A VDD VSS): its output drove clk_cco and its input
       floated, 69 to 207 µA from its supply; the frequency did not change.
     - Held. The load is now the buffer's input capacitance, 2.3 fF from the kit's
       typical Liberty, beside the 10 fF wire; four MOS devices fewer in every readout
       netlist.
     - benches/readout.py; all readout rows.

Found sound in that review: the direct flop drive against a NOR-driven dump (entering and
leaving CAL_MODE moved at most 5 aC differentially; 75.1 to 79.8 nA of source current), the
trim DAC with a bit and its complement skewed by 60 ps (at most 0.05 MHz), the trim-search
rule (a wrong code needs fewer than 32 running codes with 0 at both ends, not seen at the
corners; at most 7 measurements), and the 40 ns reading window where no stop preceded it
(within 1.4 MHz of settled). Not checked there: the start-up bench's shorter record, the
budget, mismatch runs. It also measured an LSB of about 50 MHz at ff, -40 C near 250 MHz
(codes 20 to 22: 189.5, 240.5 and 290.6 MHz), so a reading error of 5 MHz there is a tenth
of the step.

Review of the three-level count
-------------------------------

The 4-period conversion read within 3 degrees only from the one starting point of the
conversion bench (R20 below). The counter now holds around each F_DEM edge, resolves each
window edge to half a ring cycle, takes the period's sample in the gap before the up span, and
chooses each period's code from the running count one period earlier; its synchronizers are
clocked only around the lines' changes. One reviewer who had no part in the change was given
the specification and the changed plan (the logic README's drive period, conversion and clock
domains, with the readout's figures), worked cases by hand and with a period-level model of
its own, and reported:

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Answer
     - Test or run
   * - R12
     - serious
     - At slow_hot with 125 C noise the probes' split averages 15.2 half counts with 2.55
       rms, so about 1 conversion in 80 ends no_signal below the 10-half-count threshold.
     - Not a fault of this change: the split against its threshold is the one of before
       (7.6 counts against 5), row conversions_flagged, pending. Probes three codes apart
       would answer it; not built.
     - Model bench, conversions_flagged.
   * - R13
     - serious
     - The plan's words move the half count with the count's sign at every window edge,
       which is wrong where the window opens (149 half counts for a true 147).
     - Held for the words: the logic moves it against the sign at an opening and with it
       at a closing; the README now says so.
     - Logic bench, code pairs (each increment within one half count).
   * - R14
     - moderate
     - Twice the count plus the 4-bit half count, formed for each sample, loses 16 half
       counts when the half count wraps.
     - Held for the words: each period's increment takes both differences modulo their
       widths; the README now says so.
     - Logic bench, decimation arithmetic.
   * - R15
     - serious
     - Period 0 has no earlier down span, so no gap opens to give its first sample.
     - Not held: a start sets both codes to the first probe and the lines run in ARM, so
       period 0 opens with that code's down span; the README now says so.
     - Logic bench, every conversion case.
   * - R16
     - moderate
     - Logic between a falling-edge and a rising-edge flop has 0.65 ns at 555 MHz and duty
       0.64, where a 50 % clock allows 0.90 ns.
     - Held as built: the falling-edge sample goes straight into a rising-edge flop; the
       flow times the counter domain at duty 0.36 and 0.64 (0.067 ns least slack; a reset
       release into the falling-edge flops taken out of the check).
     - Flow bench, counter_duty_setup_slack_ns (project row counter_duty_slack).
   * - R17
     - minor
     - "Five clocks after the window closes" for the direction cannot hold in a 4-clock
       gap.
     - Held for the words: the direction rises one clock before the up span, at least 3
       clocks into the gap, and falls at F_DEM's falling edge.
     - Logic bench, code pairs at 55 MHz.
   * - R18
     - minor
     - The preset could fall 4 codes below the last probe, leaving a 2-clock gap.
     - Held: the preset's code falls by 3 at most, like every loop step.
     - Logic bench; model bench, conversion_pairs_flagged.
   * - R19
     - minor
     - A refused start cannot both keep done low and change nothing else.
     - Held for the words: a refused start clears done, over and no_signal.
     - Logic bench, log2_periods cases.

Found sound in that review: the drive period's events and the gap of 10 + 2(k - k') clocks
with one code's 22 up and 22 down clocks between samples; the loop gain, at most 0.417 (the
calibration at 170 MHz/mV and +15 %), stable with the one period of delay; the widths (|R| at
most 756 half counts against 2047, D at most 53); the read 160 ns after the gap opens against
a hand-over of about 113 ns at 55 MHz; the unsynchronized sync_window, open 2.2 ring cycles
past a change at 55 MHz, while every gated flop holds its input; the conversion's 7.92, 18.16
and 878.3 µs. Not checked there: the harmonics' share on any filter but the bench model's,
the cells' timing and the synchronizers' MTBF, supply and ring phase noise.

Found after the landing of commit cb34fae:

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 34 20

   * - #
     - Severity
     - Failing case
     - Answer
     - Test or run
   * - R20
     - serious
     - 4-period pairs from other starting points: model, 200 pairs, up to 5.56 degrees off at
       slow_hot, 4.15 at typical and 60 degrees.
     - Three-level count, half-cycle window edges, sample in the gap: at most 2.27 degrees
       over 300 pairs (CI run of commit 8260032).
     - Model bench, conversion_pairs_35 and _60; make conversion-starts on transistors.
   * - R21
     - moderate
     - The datasheet gave the result as the filter's phase, omitting the count's harmonic
       share (1.27 degrees at 60), and no re-trim after a vdd change.
     - Datasheet and README: the share, now 0.32 and 0.45 degrees, and a re-trim and
       calibration after any change of vdd.
     - measure.etf.ideal_reading with the hold; none for the words.
   * - R22
     - serious
     - The power row took the logic from the synthesised netlist, with no clock tree or
       wires; routed with its parasitics it read 0.761 mW, the readout 1.149 mW.
     - Power bench on the routed netlist; small clock trees only where fanout needs them;
       gated synchronizers and registers: 0.745 mW.
     - Power bench, power and power_routed.
