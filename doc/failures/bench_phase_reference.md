# Phase read against a time that was no drive edge

## Failure

The first core response run read -23.4 degrees for a filter phase of 35 degrees.

## Cause

The bench passed 1 us as the drive's reference edge to the demodulated-phase measurement. The drive's rising edges fall on whole periods of 853.3 ns from 0, so the reference was 61.9 degrees late.

## Fix

The bench now reads from a drive edge, after one whole drive period of settling (853.3 ns). The same record, fitted to a sinusoid outside the bench, had read 37.8 degrees for the fundamental, which agreed once the reference was right.
