# Headroom rows ran core_response a second time at every corner

## Failure

When the headroom rows moved from their own bench into core_response's filter run, a CI run on commit 62bc5dc made five core_response runs more than the phase rows need (folders slow_cold, typical and so on, beside slow_cold_phase_35): about 2,500 transistor-microseconds. The run was stopped before its end.

## Cause

The headroom rows gave no phase, and the sign-off runs a bench once for each set of settings that its rows ask for, so rows without a phase made runs at the bench's default of their own.

## Fix

The headroom rows read at phase 35 (`at = {phase = 35}` in signoff/yamber_phase.toml), the setting of the phase rows' runs, which they now share; the CI run of commit 74d3909 made 14 core_response runs (ten of the phase rows, four mismatch samples).
