# Planted model fault stopped the ring at the cold corners

## Failure

The planted circuit fault for the model's rows, the first stage's output-side shunt at a
tenth of its width, was first checked against the row model_phase_delay at every corner.
In the CI run of commit 3f4f9be the fault's model bench stopped at slow_cold and fast_cold:
the faulted first stage left the ring stopped at the code that its trim search kept, so the
input steps found no edges ("0 edges from 0.870 to 0.970 us"), and signoff counted the fault
as not caught, since a run that gives no value is no catch. At typical the same fault read a
model phase delay of 5.06 degrees (transistors 5.14), against 3.64 without it, while building
the bench.

## Cause

The shunt sets the first stage's gain and the trim centre together. At a tenth of its width
the gain and Kvco rise by about 1.6 times and the centre moves about 10 codes (code 17 at
typical); at the cold corners the search's codes no longer reach a running ring.

Other slips were tried for this row while building the bench: the shunt at a tenth with the
row at typical (caught, 5.06 degrees), the tail source at a tenth of its width (the ring
stopped at every code at typical, so the bench could not run), and, for the second circuit
fault, three slips in the calibration source's tpcm loop (the shunt at 1/0.8 um, the follower
at a tenth, the diode at 3/0.4 um), whose phase margin stayed at 64 degrees or more at every
corner tried, so that row could not catch them.

## Fix

The row model_phase_delay is held at typical, where the model bench runs with the fault and
reads past 4 degrees; the transistors' delay is held at every corner by phase_delay and the
model's to it by model_agreement. This also keeps the fault's rerun of the model bench to one
corner within the sign-off's count of 30,000 transistor-microseconds.
