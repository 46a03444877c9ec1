#!/usr/bin/env bash
# yamber_phase_ctrl from the RTL to a routed layout through the stock OpenROAD flow
#
#   bash flow/run.sh [BUILD]     default BUILD: build/flow
#
# 1. the project's synthesis (make -C rtl synth) to the SG13G2 cells
# 2. the stock flow in $FLOW_HOME, platform ihp-sg13g2, floorplan to final report,
#    with flow/config.mk and flow/constraint.sdc
# 3. flow/report.tcl: timing of the routed layout with its extracted parasitics,
#    one Liberty corner a session (slow, fast), into BUILD/orfs/reports/
# Wall times go to BUILD/flow_time.txt. Everything it writes is under BUILD.
set -euo pipefail
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)
cd "$root"

for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || { echo "missing stock flow: FLOW_HOME"; exit 1; }
[[ -n "${PDK_ROOT:-}" ]] || { echo "missing PDK_ROOT"; exit 1; }

orfs="$build/orfs"
times="$build/flow_time.txt"
: > "$times"

# a step's wall time in seconds
timed() {
  local name=$1; shift
  local t0 t1 status=0
  t0=$(date +%s.%N)
  "$@" || status=$?
  t1=$(date +%s.%N)
  printf '%s_seconds = %.1f\n' "$name" "$(echo "$t1 - $t0" | bc)" | tee -a "$times"
  return "$status"
}

# 1. synthesis
timed synth make -s -C rtl synth BUILD="$build/syn"
netlist="$build/syn/yamber_phase_ctrl.netlist.v"
[[ -f "$netlist" ]] || { echo "missing netlist: $netlist"; exit 1; }

# 2. the stock flow, from a clean work folder
rm -rf "$orfs"
mkdir -p "$orfs"
orfs_make() {
  make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$orfs" \
    YP_NETLIST="$netlist" \
    YP_FLOW_DIR="$root/flow" \
    "$@"
}
timed orfs orfs_make finish > "$build/orfs.log" 2>&1 || {
  tail -n 30 "$build/orfs.log"; echo "the stock flow failed, log in $build/orfs.log"; exit 1; }

results="$orfs/results/ihp-sg13g2/yamber_phase_ctrl/base"
reports="$orfs/reports/ihp-sg13g2/yamber_phase_ctrl/base"
for f in 6_final.odb 6_final.spef 6_final.v; do
  [[ -f "$results/$f" ]] || { echo "missing flow result: $results/$f"; exit 1; }
done

# 3. one corner a session
platform="$FLOW_HOME/platforms/ihp-sg13g2"
report_corner() {
  local corner=$1 lib=$2
  YP_CORNER=$corner YP_LIB="$lib" YP_ODB="$results/6_final.odb" YP_SPEF="$results/6_final.spef" \
  YP_SDC="$root/flow/constraint.sdc" YP_REPORT="$reports/yp_timing_$corner.rpt" \
    openroad -no_splash -no_init -threads 2 -exit "$root/flow/report.tcl" \
    > "$build/report_$corner.log" 2>&1 || {
      tail -n 20 "$build/report_$corner.log"; echo "timing report failed at $corner"; exit 1; }
}
timed report_slow report_corner slow "$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib"
timed report_fast report_corner fast "$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
echo "flow done: results in $results, reports in $reports"
