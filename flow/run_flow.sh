#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh                          place, route and time the mode decoder
# ==============================================================================

set -euo pipefail

root=$(pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
cores=2

config=$root/flow/config.mk
logs=$work/logs/ihp-sg13g2/sapdet_mode/base
reports=$work/reports/ihp-sg13g2/sapdet_mode/base
results=$work/results/ihp-sg13g2/sapdet_mode/base

fail() {
  echo "run_flow: $1" >&2
  exit 1
}

orfs() {
  make --no-print-directory -C "$flow_home" DESIGN_CONFIG="$config" \
    WORK_HOME="$work" NUM_CORES=$cores "$@"
}

[[ -f $config ]] || fail "run from the project root, $config is missing"
command -v openroad > /dev/null || fail "openroad is not on the PATH"
start=$(date +%s)

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# Earlier results are removed because the flow's make rules do not follow
# changes to the design configuration.

rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

if ! orfs finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi

# ------------------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------------------

slack_reports=()
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  liberty=$(orfs "print-$variable" | sed -n "s/^$variable: //p")
  [[ -n $liberty ]] || fail "the flow names no $variable"

  report=$reports/6_slack_$corner.rpt
  if ! SLACK_CORNER=$corner SLACK_LIBERTY=$liberty SLACK_RESULTS=$results \
       SLACK_SDC=$root/flow/constraint.sdc \
       openroad -no_init -threads $cores -exit "$root/flow/report_slack.tcl" \
       > "$report" 2> "$logs/6_slack_$corner.log"; then
    cat "$logs/6_slack_$corner.log" >&2
    fail "timing at the $corner corner failed, see $report"
  fi
  slack_reports+=(--slack "$corner=$report")
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

python3 "$root/flow/read_reports.py" "${slack_reports[@]}" \
  --drc "$reports/5_route_drc.rpt" \
  --antennas "$reports/drt_antennas.log" \
  --route-log "$logs/5_2_route.log"

echo "run_flow: done in $(( $(date +%s) - start )) s, results in $results" >&2
