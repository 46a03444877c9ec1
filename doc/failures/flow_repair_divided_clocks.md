# Timing repair stopped on the divided TRIM clocks

## Failure

The first runs of the stock flow stopped in clock tree synthesis's timing repair with a failed assertion in OpenROAD's required-time search (`sta::RequiredCmp::requiredsSave`, signal 6), twice in the hold repair and, once the first cause was removed, in the setup repair. Without the divided TRIM clocks in the constraints the same repair ran to its end on the same database.

## Cause

Two things met there. With the divided clocks defined on the toggle flops' own outputs, each flop's toggle path (output, inverter, input) is a path whose data is the clock, and the hold repair stopped on it (the quarter flop's input, 3 ps short of its 50 ps margin). With the clocks moved to buffers after the flops, the repair still stopped whenever the divided clocks were defined at all, in setup and hold alike; the repair with them is not usable in this version of the tool. The input ports also showed 0.8 ns of false hold misses while their delays counted from clk's source rather than from the tree's leaves.

## Fix

After the tree is built the flow puts one root buffer after each toggle flop (`yp_trim_half_root`, `yp_trim_quarter_root`, kept from removal) and defines the divided clocks on them, so the toggle paths are ordinary data of the clock before them. The repair after the tree runs with the constraints read without the divided clocks and with them deleted from the session; the constraints are then read whole for routing and the final reports. The repair after global routing is off (SKIP_INCREMENTAL_REPAIR), since it would meet the same stop. The quarter-rate domain is thus left as the tree built it: the final reports time it at both corners with the divided clocks, and it meets setup and hold there.

Later the repair after global routing was tried with the whole constraints, divided clocks included, and it ran to its end (failure note "Counter clock gate 69 ps short at the slow corner"). It is now on (SKIP_INCREMENTAL_REPAIR = 0), and it is the one repair that sees the quarter-rate domain, which needs a few hold buffers at the fast corner once the tree is built without insertion delay. Its session holds both corners, where a divided clock's latency mixes them, so its own figures for the divided domains are not the flow's; the final reports, one corner a session, are. The port delays count from the clock's arrival at the cal_p register once the tree is built (`-reference_pin`), which took the ports' false hold misses away.
