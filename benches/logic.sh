#!/usr/bin/env bash
# Logic bench and reset test in Icarus
set -euo pipefail
build="$SIGNOFF_DIR/rtl"

# run both, keeping each log
make -s -C rtl sim reset BUILD="$build"

# report the closing figures
closing=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$build/sim.log")
echo "failures = $(echo "$closing" | sed -E 's/^[0-9]+ passed, ([0-9]+) failed$/\1/')"
grep -E '^unknown_outputs = [0-9]+$' "$build/reset.log"
