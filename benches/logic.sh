#!/usr/bin/env bash
# Logic bench and reset test in Icarus
set -euo pipefail
build="$SIGNOFF_DIR/rtl"
log="$SIGNOFF_DIR/logic.log"

# run both; the bench's own messages stay in the log, so a failing case's FATAL line is
# not taken for a failed run (the Makefile passes it only as a listed miss)
echo "running the logic bench and the reset test, log in $log"
if ! make -s -C rtl sim reset BUILD="$build" > "$log" 2>&1; then
  tail -n 20 "$log"
  exit 1
fi
grep -E '^listed miss: ' "$log" || true

# report the closing figures
closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/sim.log")
echo "failures = $(echo "$closing" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
grep -E '^unknown_outputs = [0-9]+$' "$build/reset.log"
