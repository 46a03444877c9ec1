# Logic power above its budget

## Failure

The architecture's Budgets table planned 0.25 mW for the logic, with registers that change only at drive edges clock-gated. OpenSTA on the synthesized netlist, with the activity of one 16-period conversion, gave 0.40 mW (typical Liberty, 1.2 V, 25 C; a Liberty estimate), and the readout's power row, which added that to the transistors' 0.388 mW, read 0.783 mW against 0.8.

That netlist had no clock tree and no wires. The same estimate on the routed logic, the flow's final netlist with its SPEF and the VCD's activity on every pin, the clock buffers included (the power bench as it now stands, signoff sim at typical on commit 15d45a4), read 0.761 mW, and the readout 1.149 mW: registers 0.320, the clk tree 0.183 (a sg13g2_buf_8 root, 8 buf_16 and 7 dummy loads), the counter's gated clock tree 0.083, clk_cco's 0.068, the other 24 trees 0.028, clock gates 0.050, other cells 0.029.

## Cause

An SG13G2 flip-flop (`sg13g2_dfrbpq_1`) draws about 15 uW at 250 MHz and about 4.5 uW at 75 MHz, almost all of it in its clock pin, and a clock gate's input about a third of that. The counter domain had 15 flops on clk_cco's every edge during a conversion, and about 30 more flops ran on the ungated 75 MHz clock. The stock flow's tree builder chose buf_8 and buf_16 with dummy loads, and put at least three buffers on every clock net, even on clk_cco with two sinks and on the counter domain's gated clocks with three.

## What was done

- Clock trees of sg13g2_buf_1 and buf_2 with no dummy loads (flow/config.mk). Settings tried on the logic of that time, each with every flow row met unless said: buf_2 and buf_4, 0.579 mW; no dummy loads alone, 0.719; both, 0.561; buf_1 and buf_2 with buf_4 roots and no dummy loads, 0.549; buf_1 and buf_2, no dummy loads, 0.515; buf_1 alone, 0.492 with hold missed by 7.8 ps and the TRIM divider's pulse width by 4.9 ps. The buf_4 roots later stopped the repair after global routing with OpenROAD's required-time assertion on the three-level counter's netlist, twice. Registers, gates and other cells alone took 0.393 of the 0.412 mW that the transistors leave, so the trees alone could not close it.
- The logic's clocks, with the three-level counter (synthesised estimate 0.454 mW with it, 0.259 after): the counter domain's synchronizers clocked only around the changes of their lines, the reset synchronizers of the clk and counter domains clocked only until released, the hand-over synchronizers clocked only while their domain runs, the drive pin and the counter domain's lines loaded only when they change, the state machine and the status loaded only on a change, the drive period counter's upper bits gated on their carry, and every enabled register gated, down to one flop. The routed logic read 0.431 mW and the readout 0.819 mW (signoff sim at typical on commit edfd1c4).
- Trees only on clock nets with more than 8 sinks, the TRIM clocks kept (flow/pre_cts.tcl): clk_cco's tree had taken 0.030 mW and the counter's gated clock's 0.028. The routed logic reads 0.357 mW and the readout 0.745 mW, with every flow row met (signoff sim at typical with that script on commit edfd1c4).

## Status

Met: 0.745 mW against 0.8, the logic's share a Liberty estimate on the routed netlist. The architecture's 0.25 mW for the logic is not reached; the clk tree (0.065 mW) and the clock gates' own inputs (about 0.08 mW) are what is left.
