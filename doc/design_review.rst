Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it, working
concrete cases through it by hand. A second review of the architecture added cases 14 and 15.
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
     - Model bench, kvco_mhz_per_mv at every corner (project row).
     - no: the model comes later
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
     - headroom bench (project rows headroom_pair, _tail, _stage2, _cascode).
     - yes
   * - 5
     - serious
     - Charge injection of the calibration switches, 0.08 to 0.16 fC per edge, makes
       θ_cal read 0.4 to 0.8° late.
     - The 80 nA is steered by NMOS switches into tpp, tpn or tpcm, with half-width
       antiphase dummies on tpp and tpn (the steering node stays within a millivolt of
       tpcm, so it needs no cascode). The block bench reads 0.017 to 0.019 fC per edge at
       typical and the slow corners, and 0.028 and 0.032 fC at the fast corners (listed
       in signoff/pending); the residual row is met at every corner.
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
     - Model bench (locked row resolution).
     - no: the model comes later
   * - 14
     - serious
     - A trim made at 25 C does not hold at another temperature. A -3 mV offset trimmed
       by 15 LSB at 25 C leaves the ring near 124 MHz at -40 C, where the signal stalls
       it every period; even 1 mV moves the frequency by more than 30 MHz. The trim rows
       search afresh at each corner and pass.
     - The trim search, followed by a calibration conversion, runs at start-up and after
       every 5 K change of the die temperature (datasheet, operation). A mismatch bench
       that holds one trim code over that change is still to be built.
     - Mismatch bench with the trim code held over 5 K (to come; listed in
       signoff/pending).
     - no
   * - 15
     - serious
     - In TRIM, freq_count must read up to 1.2 GHz while the clk_cco domain is timed at
       1.8 ns. Enabling the counter on every fourth edge leaves it 1.38 ns paths that can
       miscount with slack met, and the search then runs towards code 63. The trim bench
       never reaches freq_count.
     - A separate ÷4 of two flops counts clk_cco, the TRIM counter runs from its output,
       and the rest of the clk_cco logic is held in TRIM. The ÷4 is timed at 0.8 ns in
       the flow.
     - Logic bench case at 1 GHz; freq_count at 1.2 GHz on the timed netlist (to come
       with the flow; listed in signoff/pending).
     - bench yes; timed netlist no
