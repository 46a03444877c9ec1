# Bias resistor extracted as one shorted device

## Failure

LVS found no rsil in the layout, and port vss lacked its resistor end. Magic extracted the bias resistor, drawn by the kit's generator as a snake of 21 segments, as one rsil with both ends on the same net, a width of -2 um and a length of 2.19 mm.

## Cause

Magic's extraction does not recognise the bends of its own snake resistor as a series device, so the whole snake came out as one device whose two terminals were the same end.

## Fix

The segments are drawn straight (`nx` of b + 1, no snake, `bar 0`, no vias) and joined end to end by Metal1 straps. The extraction now holds 21 rsil of 52 um in series, which LVS merges into the schematic's one. Their heads make the string 1.1% higher than the bent schematic device (15.08 kOhm against 14.91 kOhm at typical, 27 C, in ngspice), so the bias currents come out about 1% lower.
