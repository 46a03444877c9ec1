# Readout power over the limit after the level shifter's bias rose

## Failure

Raising the level shifter's tail from 20 to 30 uA, so that clk_cco kept toggling at slow_cold, took the power bench to 0.8027 mW at typical, over the specification's 0.8 mW.

## Cause

The logic's Liberty estimate (0.40 mW) leaves the analog blocks 0.40 mW, and the second stage with its replica was the largest share at about 115 uA.

## Fix

The second stage was narrowed from 72 to 64 um, about 95 uA at typical. The power bench read 0.788 mW, and the trim codes moved up by two to three.
