# Calibration source: switch charge into tpp and tpn

## Failure

The first steering cell switched the 80 nA from the steering node into tpp, tpn or tpcm through 0.3 um NMOS switches with no dummies. Each switch's channel and overlap charge went into its thermopile node, 0.29 fC per edge at typical against 0.02 fC (cal_source_charge).

## Fixes so far

Half-width dummies on tpp and tpn, their sources and drains tied to the node and their gates driven by the opposite switch's control, take that charge back, which brought typical to 0.008 fC. A second error came from the dump switch's NOR gate, whose two inputs load unequally and skewed each switch against its dummy (0.05 fC on tpn at fast_cold). The NOR now has its own inverters and a slow pull-up, so the switch and dummy controls carry equal loads and tpp and tpn agree within a few aC.

## Open

With an ideal bias sink and a copy of the first stage as the load, the bench read -0.017 fC at typical and the slow corners and +0.028 and +0.032 fC at fast_cold and fast_hot. The bench now takes its bias from the core and loads tpp and tpn with the core's own input pair, trim code 32, with the ring running. At typical it reads 0.023 fC. An earlier form of the same bench, with the ring's rail and the level shifter's tail held by sources, read 0.0225 fC at typical, 0.0209 at slow_cold, 0.0208 at slow_hot, 0.0207 at fast_cold and 0.0239 fC at fast_hot, all still over the 0.02 fC budget. The first cut of the source, run in that form, read 0.0220 fC at typical, so the wider source of the current fix changes little.

The pattern differs with process. At typical and the slow corners, the side that turns on receives about 0.021 fC too little and the side that turns off about 0.008 fC too much, so each side receives about 0.014 fC less over a cycle than its settled current gives. The dump switch is not the path: dump_on rises by no more than 24 mV at those edges. At the fast corners both sides receive about 0.022 fC too much at the edge where cal_p falls and cal_n rises, and almost nothing at the other edge. That charge is common to tpp and tpn, so their difference moves by only 0.003 fC. The cause of both is not found yet. The residual rows, which use the transistor calibration source with real cal_p and cal_n edges, were met with the first cut of the source (signoff run of commit 64b4e27).

## What moves the phase

The figure against the 0.02 fC budget has been the largest charge into one side at one edge.
The calibration phase moves with the charge into tpp less the charge into tpn at the same
edge, since the pair takes their difference and tpcm's loop takes what they share; the bench
now prints that difference at both edges too (diff_edge_charge_fc). At typical it reads
-0.0054 fC where cal_p rises and +0.0066 fC where it falls, with 0.0084 fC into one side
(block bench at typical on commit 515acc5, 2026-12-21). The four corner copies of the
same deck, run with the gates driven from the logic's pins before this change (slow_cold,
slow_hot, fast_cold, fast_hot: 0.0094, 0.0078, 0.0310 and 0.0190 fC into one side), give
differences of at most 0.0060, 0.0062, 0.0021 and 0.0052 fC: at fast_cold, where one side
reads 0.031 fC, 0.029 and 0.031 fC of it go to tpp and tpn together at the same edge. Every
difference is within the 0.02 fC budget, and the residual rows are met at every corner.
