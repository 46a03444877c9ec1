# Ring frequency that hardly followed its current

## Failure

In the first ring sweep the frequency rose only as the 0.15 to 0.35 power of the ring current (815 MHz at 8 uA, 1.2 GHz at 25 uA), far too little gain for a current-controlled oscillator.

## Cause

The level shifter's input load was modelled by an NMOS whose drain sat on a ring node and whose source was on ground, so every node leaked to ground through a conducting device and the ring's own current barely mattered.

## Fix

The load is a gate only. The ring now runs as the 0.8 to 0.9 power of its current, about 22 MHz/uA near 250 MHz with the level shifter on ring1 and dummy gates on ring2 and ring3.
