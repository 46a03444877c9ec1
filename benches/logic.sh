#!/usr/bin/env bash
# Logic bench and reset test in Icarus
set -euo pipefail
build="$SIGNOFF_DIR/rtl"
log="$SIGNOFF_DIR/logic.log"
reset_log="$SIGNOFF_DIR/reset.log"

# Each runs on its own, so a failing bench still leaves the reset test's figure and the
# other way round; the bench's own messages stay in the log, so a failing case's FATAL
# line is not taken for a failed run (the Makefile passes it only as a listed miss).
echo "running the logic bench and the reset test, logs in $log and $reset_log"
sim_status=0
make -s -C rtl sim BUILD="$build" > "$log" 2>&1 || sim_status=$?
reset_status=0
make -s -C rtl reset BUILD="$build" > "$reset_log" 2>&1 || reset_status=$?
grep -E '^(listed miss|unlisted failure): ' "$log" || true
[[ $sim_status -eq 0 ]] || echo "the logic bench failed, see $log"
[[ $reset_status -eq 0 ]] || echo "the reset test failed, see $reset_log"

# report the closing figures; a missing one stops the bench
closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/sim.log") \
  || { echo "no closing line in $build/sim.log"; exit 1; }
echo "failures = $(echo "$closing" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
grep -E '^unknown_outputs = [0-9]+$' "$build/reset.log" \
  || { echo "no unknown_outputs line in $build/reset.log"; exit 1; }
