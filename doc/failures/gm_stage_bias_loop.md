# Bias loop wired without its PMOS diode

## Failure

The first operating point of the gm stage had pbias at 45 uV and 51 uA in each bias branch, five times the design value, with every PMOS source fully on.

## Cause

The beta multiplier's PMOS mirror had no diode-connected side. An extra NMOS, meant as the mirror's diode, pulled pbias to vss instead, and the start-up device fed the degenerated branch rather than pbias.

## Fix

The PMOS on the degenerated branch is diode-connected (pbias), and the start-up device pulls pbias towards vss until nbias rises. The branch then runs at 10 uA with the rsil resistor of 21 segments of 52 um.
