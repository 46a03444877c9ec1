# Ring nodes loaded unequally by their wiring

## Failure

The first extraction gave the ring nodes 16.0, 19.0 and 15.9 fF of wiring (ring1, ring2, ring3), most of it from one ring node to the next, against the schematic's estimate of 1 fF each.

## Cause

Each node ran on Metal3 tracks in two channels, one above the NMOS row and one above the PMOS row, joined by a Metal4 trunk across the whole PMOS row. The three tracks lay next to each other at minimum space, their Metal2 stubs ran the full height of the channel beside each other, and the trunks sat wherever the trunk order put them, so the nodes saw different lengths.

## Fix

The ring's PMOS row is drawn upside down over the NMOS row, slot by slot, so that both halves of each stage and the level shifter's loads meet in one shared channel. Ring tracks keep 1.2 um from their neighbours and lie nearest the devices, cells line up on the side that faces the gate channel, and each trunk sits at the middle of its net's stubs. The nodes now carry 10.9, 10.6 and 10.6 fF. That is still ten times the schematic's estimate: at code 32 and typical, with the trim DAC and calibration source as schematics, the ring ran at 139 MHz on the extracted core against 203 MHz on the schematic (6 us transients, ngspice, not the trim search).
