# make demo followed no log

## Failure

The first `make demo` that followed the conversion bench's log printed nothing between the build and signoff's result. It waited for build/signoff/yamber_phase.sim.conversion/spec/conversion/typical_phase_35/command.log, which never appeared.

## Cause

`signoff sim` with `--at phase=35` names its run folder typical_phase_35.0, where `signoff run` names the same case typical_phase_35, and it runs the bench's amplitude 0 case, typical_amplitude_0_phase_35.0, beside it.

## Fix

The demo waits for any command.log under the conversion bench's folder of the `signoff sim` run and follows every one of them with tail, which prints each log's folder above its lines.
