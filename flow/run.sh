#!/usr/bin/env bash
# Gain-control flow run
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
start=$(date +%s)

# print the CPU time of this script and everything it ran, also when it stops early
report_cpu() {
  awk -v ticks="$(getconf CLK_TCK)" -v wall=$(( $(date +%s) - start )) '{ sub(/^.*\) /, "")
    printf "flow/run.sh: CPU time %.1f minutes, wall time %d s\n", ($12 + $13 + $14 + $15) / ticks / 60, wall }' "/proc/$$/stat" >&2
}
trap report_cpu EXIT

export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$run/results/ihp-sg13g2/gain_ctrl/base
mkdir -p "$run"
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/flow.log" "$run/report.log"

# run the stock flow one stage at a time, single-threaded
for stage in synth floorplan place cts route finish; do
  echo "flow/run.sh: $stage"
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=1 "$stage" \
    >> "$run/flow.log" 2>&1 || { tail -30 "$run/flow.log"; echo "flow/run.sh: $stage failed" >&2; exit 1; }
done

# time the routed block and count its violations
echo "flow/run.sh: timing the routed block"
RESULTS_DIR=$results GAIN_CTRL_SDC=$root/flow/gain_ctrl.sdc \
  openroad -no_init -threads 1 -exit flow/report.tcl > "$run/report.log" 2>&1 ||
  { tail -30 "$run/report.log"; echo "flow/run.sh: the timing report failed" >&2; exit 1; }
grep "^report.tcl:" "$run/report.log"

# print each figure once, as read
for figure in slack_slow_ns slack_fast_ns route_violations; do
  lines=$(grep -E "^$figure = -?[0-9]+(\.[0-9]+)?$" "$run/report.log" || true)
  if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
    echo "flow/run.sh: $figure was not read" >&2
    exit 1
  fi
  echo "$lines"
done
