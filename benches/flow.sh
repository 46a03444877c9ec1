#!/usr/bin/env bash
# Logic through the stock OpenROAD flow, and the TRIM count on the routed netlist
#
# Runs flow/run.sh, then prints, each read from the flow's own reports:
#   setup_slack_ns, hold_slack_ns   worst after routing over the slow and fast Liberty
#                                   corners, one corner a session, 5% derate (flow/report.tcl)
#   route_violations                the detailed router's violation count
#   cal_switch_skew_<corner>_ps     cal_p against cal_n at the output ports (flow/report.tcl)
#   trim_pulse_slack_<f>_ns         pulse width and period checks of the TRIM divider
#   counter_duty_setup_slack_ns     setup slack with clk_cco's duty cycle at 0.36 and 0.64
#   trim_count_<f>                  freq_count of the routed netlist in TRIM (Icarus, no SDF)
# Any missing report or line that does not parse stops it with a non-zero exit.
set -euo pipefail
build="${SIGNOFF_DIR:?}/flow"
log="$SIGNOFF_DIR/flow.log"

fail() { echo "flow bench: $*"; exit 1; }

echo "running the stock flow, log in $log"
if ! bash flow/run.sh "$build" > "$log" 2>&1; then
  tail -n 30 "$log"
  fail "flow/run.sh failed"
fi

reports="$build/orfs/reports/ihp-sg13g2/yamber_phase_ctrl/base"
logs="$build/orfs/logs/ihp-sg13g2/yamber_phase_ctrl/base"
results="$build/orfs/results/ihp-sg13g2/yamber_phase_ctrl/base"

# the one number after "NAME = " in FILE, or a failure
figure() {
  local file=$1 name=$2 lines
  [[ -f "$file" ]] || fail "missing report $file"
  lines=$(grep -E "^$name = " "$file" || true)
  [[ $(printf '%s' "$lines" | grep -c .) -eq 1 ]] || fail "no single line '$name = ' in $file"
  [[ "$lines" =~ ^$name\ =\ (-?[0-9]+(\.[0-9]+)?)$ ]] || fail "unparsed line in $file: $lines"
  echo "${BASH_REMATCH[1]}"
}

smaller() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }
larger()  { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 > b + 0) ? a : b }'; }

slow="$reports/yp_timing_slow.rpt"
fast="$reports/yp_timing_fast.rpt"
for corner_report in "$slow" "$fast"; do
  [[ $(figure "$corner_report" check_setup_clean) == 1 ]] \
    || fail "check_setup finds unconstrained or unclocked items in $corner_report"
done

echo "setup_slack_ns = $(smaller "$(figure "$slow" setup_slack_ns)" "$(figure "$fast" setup_slack_ns)")"
echo "hold_slack_ns = $(smaller "$(figure "$slow" hold_slack_ns)" "$(figure "$fast" hold_slack_ns)")"

# the detailed router's own count, from its metrics
route_json="$logs/5_2_route.json"
[[ -f "$route_json" ]] || fail "missing router metrics $route_json"
violations=$(python3 - "$route_json" <<'EOF'
import json, sys
metrics = json.load(open(sys.argv[1]))
value = metrics.get("detailedroute__route__drc_errors")
if not isinstance(value, int):
    sys.exit("no detailedroute__route__drc_errors in " + sys.argv[1])
print(value)
EOF
) || fail "unreadable router metrics"
echo "route_violations = $violations"

# cal_p and cal_n: each corner's larger arrival difference at the ports
skew_slow=$(figure "$slow" cal_switch_skew_ps)
skew_fast=$(figure "$fast" cal_switch_skew_ps)
echo "cal_switch_skew_slow_ps = $skew_slow"
echo "cal_switch_skew_fast_ps = $skew_fast"
echo "cal_switch_skew_ps = $(larger "$skew_slow" "$skew_fast")"

# TRIM divider at 1.2 and 1.34 GHz: the worst pulse width or period slack over both corners
for f in 1200mhz 1340mhz; do
  echo "trim_pulse_slack_${f}_ns = $(smaller "$(figure "$slow" "trim_pulse_slack_${f}_ns")" "$(figure "$fast" "trim_pulse_slack_${f}_ns")")"
done

# the counter domain with the ring's duty cycle at 0.36 and 0.64, worst over both corners
echo "counter_duty_setup_slack_ns = $(smaller "$(figure "$slow" counter_duty_setup_slack_ns)" "$(figure "$fast" counter_duty_setup_slack_ns)")"

# freq_count of the routed netlist at 1.2 and 1.34 GHz, on the cells' functional models
gate="$build/gate"
mkdir -p "$gate"
final_v="$results/6_final.v"
[[ -f "$final_v" ]] || fail "missing routed netlist $final_v"
make -s -C rtl BUILD="$gate" "$gate/sg13g2_functional.v" >> "$log" 2>&1 || fail "functional cell models not built"
cells="${PDK_ROOT:?}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
for mhz in 1200 1340; do
  iverilog -g2012 -Wno-timescale -s yamber_phase_trim_gate_tb -P "yamber_phase_trim_gate_tb.CCO_MHZ=$mhz.0" \
    -o "$gate/trim_$mhz.vvp" tb/yamber_phase_trim_gate_tb.sv "$final_v" "$gate/sg13g2_functional.v" \
    "$cells/sg13g2_udp.v" >> "$log" 2>&1 || fail "routed netlist does not compile for the TRIM run"
  vvp -n "$gate/trim_$mhz.vvp" > "$gate/trim_$mhz.log" 2>&1 || { tail -n 5 "$gate/trim_$mhz.log"; fail "TRIM run at $mhz MHz failed"; }
  echo "trim_count_${mhz}mhz = $(figure "$gate/trim_$mhz.log" trim_count)"
done

# the flow's own wall time
times="$build/flow_time.txt"
echo "flow_seconds = $(awk -F' = ' '/_seconds = / { s += $2; n++ } END { if (n < 4) exit 1; printf "%.1f", s }' "$times")" \
  || fail "no step times in $times"
