# cal_p to cal_n skew 19.8 ps at the slow corner

## Failure

The routed logic put 19.8 ps between cal_p's and cal_n's edges at the ports at the slow corner (1.08 V, 125 C, 5% derate) and 5.8 ps at the fast corner, against the 10 ps that design review case R10 leaves for switch timing (project row cal_switch_skew). The flow reported the skew but did nothing to hold it.

## Cause

Not the clock tree and not the ports' places. The two registers hung on two leaf buffers of the clk tree whose arrivals differed by 0.5 ps, and the placer had already put the three ports side by side on the bottom edge, 0.96 um apart. The 19.8 ps was cal_p falling against cal_n rising, and came from two things on the paths after the registers, each a sg13g2_dfrbpq_1 and the sg13g2_buf_1 that the flow's port buffering puts before every output:

- the rise/fall difference of that pair of cells into the port's 10 fF: cal_p rose 8 ps later than it fell, cal_n 9.5 ps, so one pair of edges (cal_p rising, cal_n falling) nearly cancels and the other (cal_p falling, cal_n rising) adds;
- the wires: cal_n's register and buffer sat a row further from their port, about 1 fF more on each of its two nets, 12 ps later on its rising edge.

## What was tried

Cells swapped on the routed layout of main, with its extracted parasitics, in a timing session at each corner (figure as the flow bench reads it, then the four differences cal_p minus cal_n in ps: rise/fall late, early; fall/rise late, early):

| Register | Port buffer | Slow | Fast |
|---|---|---|---|
| dfrbpq_1 | buf_1 (as routed) | 19.8 (-2.5 -2.3 -19.8 -18.0) | 5.8 |
| dfrbpq_1 | buf_2 | 12.5 | 2.8 |
| dfrbpq_1 | buf_4 | 38.1 | 13.0 |
| dfrbpq_1 | buf_8 | 14.5 | 3.2 |
| dfrbpq_2 | buf_1 | 14.6 | 3.5 |
| dfrbpq_2 | buf_2 | 6.7 (-6.1 -5.5 -6.7 -6.1) | 2.3 |
| dfrbpq_2 | buf_4 | 30.5 | 9.8 |
| dfrbpq_2 | buf_8 | 5.6 (-5.6 -5.1 -3.5 -3.1) | 2.4 |
| dfrbpq_2 | buf_16 | 9.1 | 0.9 |

dfrbpq_2 with buf_2 leaves almost no rise/fall difference (the two pairs of edges within 0.6 ps of each other at the slow corner); what is left, about 6 ps, is cal_n's longer wires. buf_4 is the worst of all: its fall into 10 fF is much faster than its rise.

Flow runs (flow/run.sh with flow/cal_switches.tcl, hooked before pin placement and after global placement):

| Run | What | Result |
|---|---|---|
| 1 | ports fixed one register width apart on the bottom edge; dfrbpq_2 and buf_2, each register in row 1 above its buffer in row 0 above its port, placed FIRM; register and buffer kept from the repair (dont_touch) | clock tree synthesis stopped: it may not connect the clock pin of a dont_touch instance (ODB-0370) |
| 2 | as 1, with only the buffers kept from the repair | slow 0.5 ps, fast 1.3 ps; setup 0.091 ns slow, 0.477 ns fast; hold 0.178 ns slow, 0.046 ns fast; 0 routing violations |

Output delays that leave a narrow window were not tried: the repair can add delay for a minimum but does not match two paths, and the figure is set by the cells and wires after the registers, which the layout now holds by construction.

## Fix

flow/cal_switches.tcl builds the three paths as copies of one another, one register width (13.44 um) apart: the port on the bottom edge, a sg13g2_buf_2 in the row above it, and the sg13g2_dfrbpq_2 register in the next row with its Q over the buffer's input. Each path is the one before it moved by a slot, so its wires and loads are the same, and the cell pair has the least rise/fall difference at both corners. The buffers are kept from the repair; the registers cannot be (the clock tree connects them), and have 8.8 ns of setup slack to the port. In the sign-off run the cal_p and cal_n registers share one leaf buffer of the clk tree; cal_dump's hangs on the next.
