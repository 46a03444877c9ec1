# Counter clock gate 69 ps short at the slow corner

## Failure

After routing, the slow corner (1.08 V, 125 C, 5% derate) times one clock gate of the clk_cco counter, the sg13g2_lgcp_1 that yosys puts in front of an upper 2-bit pair, 69 ps short of its 1.8 ns gating check: the pair's carry reaches the gate's enable at 2.34 ns against 2.28 ns. Everything else meets setup at both corners, and the fast corner leaves 0.46 ns.

## Cause

The gate's clock pin sits two gates and two buffers nearer the ring than the flops that launch the carry (the domain's own gate, its buffers, the pair gate of the pair below, its buffers), so the check loses the 0.3 to 0.4 ns between those two clock arrivals on top of the carry's three levels. The flow's repair resized the carry's gates and stopped at -64 ps after the tree, and the repair after global routing is off (failure note "Timing repair stopped on the divided TRIM clocks").

## Fix

Not found yet. The candidates: the carry into each upper pair registered one clock ahead (the counter then counts with one clock of delay on each carry, which the sample's read must allow), the upper pairs' gates left out of yosys's clockgate pass (more power in the largest group, the counter domain's flops), or a tree that puts the pair gates at the leaves' depth. The row setup_slack stays pending with this figure.
