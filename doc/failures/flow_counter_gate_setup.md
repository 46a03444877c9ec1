# Counter clock gate 69 ps short at the slow corner

## Failure

After routing, the slow corner (1.08 V, 125 C, 5% derate) timed one clock gate of the clk_cco counter, the sg13g2_lgcp_1 that yosys put in front of an upper 2-bit pair, 69 ps short of its 1.8 ns gating check: the pair's carry reached the gate's enable at 2.34 ns against 2.28 ns. Everything else met setup at both corners, and the fast corner left 0.46 ns.

## Cause

The clock tree counts the latency below each clock gate (insertion delay) and delays the ungated flops of the counter domain to match the gated ones: three delay buffers after the domain's gate. Every pair gate's clock pin therefore sat about 0.47 ns ahead of the flops that launch its carry (0.67 ns against 1.14 ns after the slow corner's edge), the flops of the lowest pair and the pair gates' flops alike, and the carry's five gate levels did not fit in what was left. The flow's repair resized the carry's gates and stopped at -64 ps after the tree.

## What was tried

Flow settings first, each screened by rebuilding the tree on the same placement and timing it with placement parasitics, one corner a session (slow -0.059 ns and fast hold 0.050 ns for the settings as they were):

| Setting | Slow setup | Fast hold | Result |
|---|---|---|---|
| `-balance_levels` | -0.059 ns | 0.050 ns | no change |
| sink cluster diameter 20 um; two sink clustering levels | -0.059 ns | 0.050 ns | no change |
| setup repair margin 0.1 ns | -0.130 ns | 0.050 ns | worse: the repair's moves on the TRIM half-rate flop's toggle path leave it -0.12 ns |
| repair after global routing (it runs to its end in this version) | | | stops at -0.072 ns on the same gate |
| `-no_insertion_delay` | -0.022 ns | 0.024 ns | the gate meets (+0.043 ns), but the tree now takes the TRIM half-rate flop's toggle path through a clock buffer, -0.022 ns at 0.8 ns |
| `-no_insertion_delay` and repair after global routing | | | the repair stops at -0.075 ns on the counter gate with global-routing parasitics: the upper pairs' flops still sit a gate and two buffers after the clock pins of the gates above them |

Placement density was not swept: the miss is in the clock tree's latencies, not in the carry's wires.

No setting put a pair gate's clock pin at the depth of the flops that launch its enable, so the counter was changed (rtl/yamber_phase_counter.sv, rtl/README.md section Clock domains). The pairs are chained: the lowest pair runs on the domain's clock, and each pair above it runs behind a clock gate that sits on the clock of the pair below and opens when that pair is at its end in the count's direction. A pair still steps exactly when every pair below it is at its end, so the count is that of a plain 8-bit up/down counter at every edge (a bench of the chained counter against the previous one read 0 differences in 400,000 clocks with F_DEM and the reference switching at random), and the sample reads it as before. Each gate's enable is two gates from the flops of one pair, and those flops sit on the gate's own clock net.

With the tree's default insertion delay the chain made things worse: the tree balanced the ungated flops against the third gate's flops with 13 delay buffers, and the first pair gate's enable then missed by 0.75 ns after the tree's repair. Without insertion delay each gate's clock pin arrives with the flops that launch its enable, and the tree after the repair met setup at the slow corner (+0.002 ns) but left a -0.016 ns hold miss at the fast corner in the quarter-rate TRIM domain, which the repair after the tree does not see (failure note "Timing repair stopped on the divided TRIM clocks"). The repair after global routing, which sees it, ran to its end with the divided clocks defined and took the fast corner's hold to 0.051 ns.

## Fix

The chained counter, the clock tree without insertion delay (`-no_insertion_delay` in CTS_ARGS) and the repair after global routing (SKIP_INCREMENTAL_REPAIR = 0).
