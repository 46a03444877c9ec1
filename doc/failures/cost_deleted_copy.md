# Transistor-microsecond count failed after a passing sign-off

## Failure

The CI run of commit 70727f3 ended its sign-off SIGNOFF OPEN, and `make cost` then failed: `missing netlist file /var/tmp/signoff-k4kcvgxn/main/benches/etf_model.spice`, so `.ci/run` exited with 2 before the tests. Earlier counts had been taken outside CI after failed sign-offs, with that path pointed at the clone.

## Cause

The sign-off runs each bench in a temporary copy of the project and deletes it afterwards. The benches write the filter model's include with the copy's absolute path, which is gone when the count reads the run folders.

## Fix

measure/cost.py reads an absolute include that no longer exists from the longest end of its path (a folder and a file at least) that is a file under the project, and still fails when there is none (tests/test_cost.py, cases cost_moved and cost_broken/moved_missing). The CI run of commit 74d3909 printed the count, 28,929.
